# Model bench: full scale at every trim code

## What failed

The first model bench swept the trim code in one DC sweep of the block run, with the 19 switch pairs into the loads. Every point of the sweep fell back to dynamic gmin stepping, 1.4 s a point, and the sweep took 46 s of a 77 s run at tt.

## Cause

We cut the block run down one part at a time. The array, trim_array and regulating_ota alone swept without stepping as long as no trim bit changed. With a single latch driver added, even a sweep that changed nothing fell back to gmin stepping at every point, while the same driver alone on an ideal current source converged at once. A step that flips a trim cell's gate logic also needs stepping, in Gray order too, so the sweep cannot be made cheap with the latches in it.

## Fix

The operating points that need the switch pairs (both output levels, the N-side level and the admittances) stay in the block run. The trim sweep and the half step run in a second deck without the switch pairs, each CD line held at the level the switch pairs gave it at the untrimmed code. That sweep took 18 s, and a model run about 45 s at tt. The model's agreement with the top was 0.050 LSB at tt before and after the change.
