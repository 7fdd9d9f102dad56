# Figures of the extracted regulating_ota

## What moved

We ran the DAC benches with `signoff sim signoff/nunitsteer.toml BENCH --corner tt --samples 0` on 2026-12-26, first with the OTA's schematic (its four wire estimates in, the unit array extracted) and then with the extracted OTA of layout/regulating_ota.py. The phase margin dropped by 2.4 degrees, and the regulating_ota bench's segment overshoot at HOLD release grew from 0.11 % to 0.90 %.

| Bench | Figure | Schematic | Extracted |
|---|---|---|---|
| loop | phase_margin_deg | 65.28 | 62.87 |
| loop | ugf_hz | 2.749 MHz | 2.575 MHz |
| loop | xr_minus_xa_mv | -0.029 | -0.028 |
| regulating_ota | phase_margin_deg | 64.05 | 61.66 |
| regulating_ota | ugf_mhz | 2.782 | 2.605 |
| regulating_ota | sink_vds_v | 0.2577 | 0.2503 |
| regulating_ota | out_room_low_v | 0.5406 | 0.5481 |
| regulating_ota | release_segment_overshoot_pct | 0.112 | 0.901 |
| regulating_ota | release_overshoot_mv | 82.7 | 84.3 |
| regulating_ota | pd_supply_na | 0.059 | 0.375 |
| dc | drain_difference_mv | 0.102 | 0.101 |
| dc | inl_lsb | 0.0150 | 0.0149 |

The startup bench at tt, run on the first cut of the layout (the capacitor south of the output rows, otherwise the same), gave overshoot_pct 0.65 % and drain_difference_mv 0.101 mV, against 0.65 % and 0.102 mV on the schematic.

## Cause

FOLDP and FOLDN each carry about 75 fF of wiring and MIRROR 40 fF, against the 10 fF that the schematic estimated, because each folding node reaches five channels through its trunk. That load lowers the folding pole. With the schematic's estimates set to the extracted values (78, 72 and 40 fF), the schematic gave 62.86 degrees in the loop bench, so these three nets account for the whole drop. The lower UGF comes from the output, where 176 fF of extracted wiring and the slightly larger C_COMP (four 20 um cells) add to the 3.2 pF.

The HOLD release overshoot of one segment is small and sensitive to the loop's poles: the same schematic with the extracted values on its three estimates gave 0.54 %. The DC shifts (sink_vds_v 7 mV lower, out_room_low_v 7 mV higher) do not appear with the estimates alone, so they come from the split fingers, the folding sinks at 3 x 9 um and the NMOS cascodes at 1 x 1 um, half the schematic's widths, which the quad and the interdigitation need. We did not trace the rest of the overshoot's growth further. The power-down leakage grows with the layout's n-well and junction area, and stays below 1 nA.

## Fix

None needed yet. The phase_margin row holds at every corner (62.9, 65.3 and 60.7 degrees at tt, ss_cold and ff_hot), and the DAC's startup overshoot did not move. If the margin must grow, the folding nodes can be kept out of the trunks by putting the top-source rows next to the input quad.
