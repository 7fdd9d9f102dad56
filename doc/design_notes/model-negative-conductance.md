# Model parameters: negative output conductance

## What failed

The first model bench run at tt stopped in Icarus. The model refused the parameter line `seg 15 1.93e-06 -7.76e-12`, because its reader required every output conductance to be zero or positive.

## Cause

The block run gives g_k from each segment's current at two output levels. The unary segments came out near +2.2 pS, but the four binary segments came out between -8 pS and -29 pS, so their currents rose slightly as the output fell. We did not trace the sign further. A likely path is the regulation, which follows the centre unary segment's cascode node, so a change of output level can move every unit's bias a little. At 1 kohm these conductances change a level by a few parts in 10^8, far below the figures the model is judged on.

## Fix

The reader accepts a conductance of either sign and stops only on a missing or non-numeric one (doc/model.md). With the measured values the model agreed with the top to 0.050 LSB at tt.
