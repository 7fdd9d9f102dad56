# Ringing current in the trim_array bench

## What failed

In the first transient of the trim_array bench, the current through the source that holds ITRIM at the VBP level alternated between 31.2 uA and 33.8 uA on every time step at tt with a settled code, and the settling time of the trim cells read as the whole 1 us window.

## Cause

ITRIM is held by an ideal voltage source, so the current through it is the difference of the charges that the trapezoidal rule puts on the capacitance at the node. The rule leaves that difference undamped, and it rings from step to step.

## Fix

The bench sets `.option method=gear`. The same run then settles to within 0.1 step in about 200 ns at tt and stays flat to the read time.
