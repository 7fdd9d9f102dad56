# Narrow trim fingers carrying less than their share

## What failed

On operating points at ss, -40 C, 1.62 V with low resistors, the bit 0 cell moved full scale by 0.84 of a step and the half-step cell by 0.34 of a step. At tt the half step was 0.38 of a step. The search therefore rounded well off the midpoint, and a trimmed full scale could sit up to two thirds of a step from 0.5 V instead of half a step.

## Cause

The sinks were drawn with fingers near 4 um wide, except the bit 0 cell (one finger, W=2) and the half step (one finger, W=1). The narrow-width effect of nfet_01v8 at L=4 lowers the current per micron of a narrow finger. A device bench against a W=4 L=4 finger gave these ratios, where the ideal is the width ratio:

| Device | Ideal | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| W=2 L=4 | 0.5 | 0.443 | 0.426 | 0.459 |
| W=4 L=8 | 0.5 | 0.597 | 0.615 | 0.579 |
| two W=4 L=4 in series | 0.5 | 0.481 | 0.487 | 0.479 |
| four W=4 L=4 in series | 0.25 | 0.238 | 0.243 | 0.237 |

A longer channel does not help either, because the kit's length bins change the current by 20 %.

## Fix

Every sink is built of 4 um fingers. The bit 0 cell is two W=4 L=4 fingers in series and the half step four in series. On the new array at the same crossing, bit 0 moves full scale by 0.96 of a step and the half step by 0.48 of a step.
