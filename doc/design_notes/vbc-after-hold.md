# VBC disturbed when the array turns on after HOLD

## What failed

While HOLD is high the start path of trim_array brings VBC within 10 mV of its final level in under 1 us, and it leaves VBC within 1 mV when HOLD falls. In a longer copy of the trim_array bench with the regulating OTA closing the loop and ITRIM on the array's VBP (code 31, HOLD falling at 4 us, 2026-12-26), VBC was still knocked away once VBP came down and the array started to conduct:

| Corner | Largest excursion of VBC after HOLD falls | Back within 10 mV | Back within 1 mV |
|---|---|---|---|
| tt | 85 mV | 2.9 us | 4.6 us |
| ss_cold | 46 mV | 2.4 us | 3.9 us |
| ff_hot | 125 mV | 3.5 us | 5.3 us |

## Cause

While the units are off, the cascode nodes (X) of the segments sag toward their CD lines (XA from 1.66 V to 1.08 V at tt over the hold). When VBP comes down they rise again by a few hundred millivolts and couple into VBC through the gate capacitance of the 272 cascode units. After HOLD falls only the VBC diode, at 4 uA, restores VBC, so it recovers slowly.

## Fix

None in trim_array, because the start path must draw nothing once HOLD falls. The DAC's start-up run will show whether the recovery fits the 10 us start-up row. If it does not, the start path can be given its own control that stays high for about 3 us after HOLD falls, since its current density equals that of the VBC diode and it does not move VBC's level.

## Outcome on the whole DAC

In the two-core CI run of commit f2d768c (2026-12-26, 05:35 to 07:06 UTC, array extracted) the startup bench had both outputs settled within 1.95 us (tt), 2.04 us (ss_cold) and 2.80 us (ff_hot) of HOLD falling, and start-up took at most 5.28 us against the 10 us row, with the largest output overshoot at 1.21 % of full scale. The ready wait of 64 cycles (3.2 us) covers that recovery, so the start path keeps HOLD as its only control.
