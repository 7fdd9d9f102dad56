# Confirming strobe at code 31 after the half step turns on

## What failed

With TRIAL in place of SEARCH on the half-step cell, the confirming strobe at code 31 runs with the half step on, as intended. It first kept the 12 cycles of settling that every later trial has. The trim bench at tt with IREF lowered to 7.86 uA, so that code 31 lies 0.25 step above the load, stored 31 with trim_saturated high. The trimmed full scale was 0.50155 V, above VREF, so the flag was wrong.

## Cause

The half-step cell is a stack of four W=4 L=4 fingers, so its gate area is that of eight single-step fingers. When TRIAL falls the cell takes its gate charge from the sink gate line, every sink dips, and IOUTP drops by about three steps before the IREF diode restores the line. This is the same effect that sets the first trial's 16 cycles (the 16-step cell turns on there). At the end of a search it costs nothing, because the full scale is read much later, but the confirming strobe at code 31 comes 12 cycles after TRIAL falls.

The IOUTP residual after the half step turns on was read from the trim bench's waveform after the last trial, where the same cell turns on (no mismatch, one run a corner, 2026-12-26). The residual is the level at the strobe time less the level 1.5 us after the turn-on.

| Run | Step | Residual after 12 cycles | after 16 | after 20 |
|---|---|---|---|---|
| tt, IREF 10 uA | 7.8 mV | -2.49 mV (0.32 step) | -0.85 mV (0.11 step) | -0.27 mV |
| ss_cold, IREF 10 uA | 8.3 mV | -2.42 mV (0.29 step) | -0.78 mV (0.09 step) | -0.23 mV |
| ff_hot, IREF 10 uA | 7.1 mV | -2.44 mV (0.34 step) | -0.85 mV (0.12 step) | -0.28 mV |
| tt, IREF 7.86 uA | 6.1 mV | -3.37 mV (0.55 step) | -1.17 mV (0.19 step) | -0.37 mV |

A residual of r steps moves the top flag's boundary from code 31.0 down to 31.0 - r. With 12 cycles a load a third of a step below code 31 was flagged at every corner, and at the lower IREF, where the sink gate line is slower, every load that stores 31 was.

## Fix

The logic gives the confirming strobe at code 31 the first trial's 16 cycles, so a search that ends there takes 92 cycles. The strobe at code 0 keeps its 12, because TRIAL stays high there and only the single-step cell turns off. No size changed. At IREF 10 uA the residual at the strobe is about 0.1 step, so on transistors the top flag starts near code 30.9. Twenty cycles would bring that to 0.04 step, but they would need a wider cycle counter and would end a code-31 search after the poweron bench's read.

The logic bench expects the 16 cycles at code 31 and fails the logic without them. The trim runs at the top end of the range with the final logic are in doc/records.md.
