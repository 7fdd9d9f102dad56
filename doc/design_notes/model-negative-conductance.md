# Model parameters: negative output conductance

## What failed

The first model bench run at tt stopped in Icarus. The model refused the parameter line `seg 15 1.93e-06 -7.76e-12`, because its reader required every output conductance to be zero or positive.

## Cause

The block run gives g_k from each segment's current at two output levels, I_k(V) = I_k - g_k V. With every segment on IOUTP the four binary segments came out between -31 pS and -8 pS, so their currents fall slightly as the output falls, and the unary segments came out near +2.3 pS.

The regulation sets the sign. It holds XR at XA, the cascode node of segment 7. With segment 7 on IOUTP, a lower output moves XA, and with it every unit's bias, in the direction that cancels the array's own output conductance, and slightly overcancels it for the small binary segments. The model bench now measures g_k both ways: with segment 7 steered to IOUTN, so that the regulation no longer follows a node that moves with IOUTP, the unary segments show +178.5 pS and the binary segments +2.9 pS to +57.9 pS (model bench at tt, `signoff sim signoff/nunitsteer.toml model --corner tt`, 2026-12-26, figures g_unary_all_p_ps, g_binary_min_all_p_ps, g_unary_centre_n_ps and so on).

## Size of the effect

An output level moves by R_L times the sum of g_k, relative to the full scale. For the larger of the two sets that is 0.00066 LSB at full scale into 1 kohm (conductance_effect_lsb in the same run), against the 0.25 LSB of model_agreement, so which set the model takes does not matter for the row. The model keeps the set measured with every segment on IOUTP, which is the state of its full-scale parameters.

## Fix

The reader accepts a conductance of either sign and stops only on a missing or non-numeric one (doc/model.md).
