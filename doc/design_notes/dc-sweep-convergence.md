# DC code sweep on operating points

## What failed

The dc bench first swept the code with one `.dc` analysis whose bit sources fed the input buffers. Every step of the sweep fell back to dynamic gmin stepping, about 4 s a point, so the 256 codes would have taken over 15 minutes a run.

## Cause

Each code step flips rail-to-rail logic (input buffers, decoder, the latch and the cross-coupled NOR driver of each switched segment) in a single Newton solve from the previous point, which does not converge without stepping.

## Fix

The trim search and the full-scale point for the sizing rules stay operating points. The sweep is one transient with CLK held low, so the latches are transparent. Each code is held for 20 ns (nine output time constants, 100 ns for code 0 after the full-scale step) and read at the end of its window, where the circuit is at that code's operating point. A dc run then takes about 5 minutes on one thread.
