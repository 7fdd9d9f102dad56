# Latch driver: CD headroom across corners

## What failed

CD should stay at or below about 1.05 V at ss_cold and at least 0.45 V above the 0.5 V full-scale output. The switch size is set by the first limit, and the second then holds at ss_cold only:

| corner | CD, weight 16 (V) | CD, weight 1 (V) | CD at 1.24x trim, weight 1 (V) | least CD − 0.5 V (V) |
| --- | --- | --- | --- | --- |
| tt | 0.872 | 0.889 | 0.914 | 0.37 |
| ss_cold | 0.996 | 1.004 | 1.025 | 0.50 |
| ff_hot | 0.738 | 0.759 | 0.788 | 0.24 |

## Cause

With the gate at 0 V, CD equals the VSG of the on switch, so it follows the LVT threshold, which moves from 0.20 V to 0.67 V across the corners. No single size meets both limits at every corner.

## What we did

The switch n-well is tied to VDD rather than CD. The body effect raises CD by 0.10 V to 0.13 V (a weight-1 check at W 2 um, L 2.5 um gave 0.92 V against 0.79 V at tt) and costs nothing at ss_cold, where the size is set.

## Open

If the 0.45 V margin is needed at tt and ff_hot, the switch gate low level must track the threshold, for example a driver low rail set by a replica switch. That is outside this block.
