# Trim cell settling with the extracted trim array

## What failed

With the drawn trim array in place of its schematic, the trim_array bench's trim_settle_ns rose by a fifth at tt, and the trim bench at tt stored code 14 where the schematic stored 13. Every run below is `signoff sim signoff/nunitsteer.toml BENCH --corner C --samples 0` on 2026-12-26, with unit_array extracted in both. The schematic figures at ss_cold and ff_hot come from a copy of the configuration without the trim array's layout key (build/study/nunitsteer_trim_schematic.toml).

| Bench, corner | Figure | Schematic | Extracted |
|---|---|---|---|
| trim_array, tt | trim_settle_ns | 205.5 | 231.6 |
| trim_array, tt | vbp_hold_mv | 2.79 | 3.04 |
| trim_array, tt | vbc_step_mv | -0.77 | -0.11 |
| trim_array, tt | bias_up_us | 0.966 | 1.012 |
| trim_array, tt | itrim_ua, dnl_steps, half_step_steps | 30.998, 0.0436, 0.474 | 30.998, 0.0437, 0.474 |
| trim_array, ss_cold | trim_settle_ns | 206.5 | 222.8 |
| trim_array, ss_cold | vbp_hold_mv | 3.62 | 3.88 |
| trim, tt | trim_code | 13 | 14 |
| trim, tt | fs_error_pct | 0.459 | 1.155 |
| trim, tt | fs_error_untrimmed_pct | -0.448 | -0.445 |
| trim, ss_cold | trim_code, fs_error_pct | 9, 0.251 | 9, 0.253 |
| trim, ff_hot | trim_code, fs_error_pct | 20, 0.494 | 20, 0.495 |
| dc, tt | trim_code, inl_lsb, dnl_lsb | 13, 0.0150, 0.0256 | 13, 0.0149, 0.0256 |

The other figures of these benches did not move.

## Cause

A cell that turns on takes its gate charge from the sink gate line NG, so every sink dips until the IREF diode restores the line. The charge that ITRIM loses grows with the capacitance of the cell's gate line, and the recovery slows with the capacitance on IREF and NG. The extracted wiring adds to both. Removing capacitors from a copy of the extracted netlist (an early matrix with every trunk at the left edge) gave these times in the trim_array bench at tt:

| Netlist | trim_settle_ns |
|---|---|
| extracted | 249.8 |
| without the capacitors on IREF and NG | 229.3 |
| without the capacitors on G0 to G4 and GH | 228.6 |
| without any trim_array capacitor | 208.5 |

In the trim bench the deeper dip leaves more residual at each strobe. At the bit 1 trial (code 14, settled level 501.6 mV) IOUTP read 500.83 mV at the strobe with the schematic and 500.00 mV with the layout, and the comparator kept the bit. The search then stored 14, 0.6 step from the load.

vbp_hold_mv moved because the hold switch is drawn as eight lone W=9 fingers, which the kit model gives a different current from the schematic's one nf=8 device. It stays at 3.04 mV with every capacitor removed.

## Fix

- The trunks of IREF and NG sit next to the rows with VSS beside them, and IREF takes the outer track of each channel. This removed 6.5 fF from IREF to TRIM0 and 17 fF from IREF to GH, but moved trim_settle_ns by only 2 ns (251.9 ns to 249.8 ns).
- The cell gate lines come up over the matrix centre to a switch row centred under it, in place of running to trunks at the left edge. This halved their wiring (G4 from 109 fF to 51 fF, G1 from 36 fF to 16 fF) and brought trim_settle_ns to 241.6 ns. Moving the odd fingers of the fixed part and IBO next to the half step, for their centroids, gave 231.6 ns in the final layout.
- A gate channel pitch of 1.2 um in place of 0.6 um was tried and dropped. It took G4 from 109 fF to 90 fF and trim_settle_ns by 2 ns, for 30 % more area.

The rest comes from the gate and track wiring that every sink needs. The trim bench at tt still stores 14 with these changes, while ss_cold and ff_hot store the same codes as the schematic. Its fs_error_pct of 1.16 % is within the 3 % row and within the budget's rounding of 1.0 step, but the 12-cycle trials now leave about 0.2 step at the bit 1 strobe at tt.
