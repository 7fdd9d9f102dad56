# Latch driver: switch pair sizing

## What failed

The first sizing made each switch weight copies of a unit switch at a fixed length, with 16 − weight dummy units on every driver. The mismatch rule for bits 0 to 2 sets the unit gate area at 5 um2, so every driver then carries 80 um2 of gate, about 0.6 pF. By hand estimate that is about 2 pJ for each segment toggle at 1.8 V, and about 0.28 mW at 20 MS/s with random codes (about seven segment toggles a sample). The budget for latches, decoder and clock together is 0.2 mW. This sizing was not simulated.

## Cause

The mismatch rule only asks for area on the small bits, but unit scaling carries that area up to weight 16 and the dummies carry it onto every segment.

## Fix

Every switch has the same gate area, 5.1 um2, and its W/L grows with weight:

| weight | W (um) | L (um) |
| --- | --- | --- |
| 16 | 8.14 | 0.626 |
| 8 | 5.91 | 0.863 |
| 4 | 4.29 | 1.19 |
| 2 | 3.11 | 1.64 |
| 1 | 2.26 | 2.26 |

Both are ngspice expressions of `weight` on the device lines. W/L follows weight to the power 0.925 rather than weight, which makes up for the lower VSG of the short weight-16 device and keeps CD within 25 mV across weights at every corner.

Because the load is the same at every weight, no dummy gate is needed. In the bench the CLK-to-gate-crossing delay of weight 1 and weight 16 differs by less than 2 ps at tt, ss_cold and ff_hot. One segment toggling every cycle draws 1.16 uA at tt, so 19 segments stay near 40 uW even at full activity.
