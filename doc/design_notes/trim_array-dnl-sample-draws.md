# Trim DNL of the drawn array moving between layouts

## What failed

The trim_dnl row (trim_sweep.dnl_steps, at most 0.5 step, 10 samples at tt, ss_cold and ff_hot) passed on every layout drawn, but its worst value moved from one layout to the next while the matching stayed the same or improved. Each figure is from `signoff run signoff/trim_array.toml -j 1` on 2026-12-26.

| Layout | Worst dnl_steps | Where |
|---|---|---|
| one row of 77 cells, first cut | 0.190 | ss_cold sample 5 |
| 3 x 25 matrix, trunks at the left edge | 0.287 | ss_cold sample 6 |
| final matrix (gate trunks at the centre, odd pair next to the half step) | 0.494 | ss_cold sample 9 |

## Cause

The mismatch draws of a sample follow the order of the devices in the netlist, and Magic numbers the extracted devices by their place in the layout. Every layout therefore deals each finger a new draw, and the operating points carry no gradient, so the spread is the random spread of the fingers alone. In the final layout one draw (sample 9) gives 0.443, 0.494 and 0.385 step at the three corners, each at code 16. Thirty samples at tt (`signoff sim signoff/trim_array.toml trim_sweep -j 2 --corner tt --samples 30`) gave a mean of 0.15 step and a sigma of 0.07 step, with sample 9 the largest. The schematic's own draws gave at most 0.358 step over its 30 runs of the row.

At the major carry, bit 4 (eight fingers) replaces bits 0 to 3 (seven fingers, bit 0 being a stack of two), so the step at code 16 carries the random spread of fifteen fingers. Ten samples of that spread reach the 0.5 step limit now and then, whatever the placement.

## Fix

None in the layout. The placement was not changed to move the draws, because that would choose a sample rather than a design. The row passes at 0.494 step. A larger margin needs less spread per finger (a larger sink finger), which is a change to the schematic and to the trim cell sizing, and is left open.
