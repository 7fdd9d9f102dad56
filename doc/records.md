# Records outside CI

These runs are too long for CI and are made by make targets. Each section names the run that made its figures. Every figure comes from the whole DAC with the extracted unit array, except where a section says otherwise.

## Drain difference over 200 mismatch samples

`make mismatch_200` runs the full-scale bench (benches/full_scale.sp: code 255, CLK low, the untrimmed trim code) at tt over 200 fixed-seed mismatch samples, and the sizing-rule measurement reads each operating point. The drain difference is the largest difference between XR and any of the 19 segment cascode nodes in that sample.

Run of 2026-12-25, 17:57 to 18:04 UTC, on commit a9bad46:

| Figure | Mean | Sigma | Least | Largest | Limit |
|---|---|---|---|---|---|
| drain difference (mV) | 1.864 | 0.751 | 0.645 | 5.090 | at most 10 |
| least saturation margin (mV) | 180.5 | 2.88 | 169.9 | 187.9 | at least 50 |

No sample had a sizing-rule violation. The largest drain difference is about 4.3 sigma of the samples above their mean, and the sample at 5.09 mV keeps 4.9 mV to the limit. The budget allowed 8 mV of cascode spread at 3.5 sigma and 2 mV of OTA offset.

## Crossings of the specification's ranges

`make crossings` runs the shortest bench of each block once at the three crossings that the sign-off corners leave out, and the dc and trim benches with five mismatch samples where the trim range and the headroom are tightest. The configurations are written from signoff/nunitsteer.toml and signoff/unit_array.toml by scripts/study_config.py, so the benches, the cells and the extracted array are the ones CI signs off.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_res_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 105 C | low |
| ff_cold_res_high | ff | 1.98 V | -40 C | high |

Run of 2026-12-25, 18:55 to 19:16 UTC, on commit caad207, extracted array. No run failed, and every figure below meets the limit of its row where the row has one.

| Bench (block) | Figure | ss_cold_res_low | ff_hot_low_supply | ff_cold_res_high |
|---|---|---|---|---|
| array (unit_array, no mismatch) | inl_lsb / dnl_lsb | 0.0001 / 0.0001 | 0.0000 / 0.0000 | 0.0000 / 0.0001 |
| loop (regulating_ota) | phase margin (deg) | 61.9 | 63.9 | 67.0 |
| loop | unity-gain frequency (MHz), DC loop gain (dB) | 3.59, 72.8 | 2.55, 65.6 | 3.05, 76.8 |
| comparator (strongarm_comparator) | wrong held decisions at +-20 mV and +-2 mV | 0 | 0 | 0 |
| latch_driver, weight 16 | settled to 0.5 LSB (ns), CD (V) | 6.45, 0.996 | 6.75, 0.697 | 10.34, 0.884 |
| startup (whole DAC) | settled_us / drain_difference_mv / VREG at the end (V) | 4.49 / 0.070 / 0.502 | 3.57 / 0.127 / 0.756 | 3.67 / 0.127 / 0.992 |
| settle (whole DAC, thermometer_decoder) | settling_ns | 12.27 | 14.85 | 18.55 |
| dc (whole DAC, trim_array search) | trim_code | 26 to 27 (5 samples) | 18 | 4 |
| dc | inl_lsb / dnl_lsb | 0.108 to 0.155 / 0.075 to 0.132 | 0.059 / 0.059 | 0.025 / 0.017 |
| dc | sat_margin_mv | 87.0 to 108.5 | 195.8 | 175.9 |
| dc | drain_difference_mv | 0.97 to 3.54 | 0.111 | 0.134 |
| trim (whole DAC with the control logic) | trim_code | 26 to 27 (5 samples) | not run | 4 |
| trim | fs_error_pct / fs_error_untrimmed_pct | 0.13 to 1.00 / -20.4 to -19.8 | not run | 0.41 / +10.9 |

The found codes lie inside codes 1 to 30 at every crossing, with three codes to spare at the top (ss_cold_res_low) and four at the bottom (ff_cold_res_high). Two margins are tighter here than at the sign-off corners:

- At ss_cold_res_low the trim raises the current to 1.25 of nominal, and the least saturation margin (at a unit source) falls to 87 mV, against 50 mV.
- At ff_cold_res_high the trim lowers the current to 0.90 of nominal, and the least mirror overdrive is 204.9 mV against the measurement's 200 mV rule. No row holds the overdrive, and the sizing rules reported no violation in this run, which had no mismatch.

## Power with the control logic in kit cells

`make power_cells` runs benches/power_cells.sp at tt. It is the power bench with the routed control logic in place of d_cosim: the 153 cells of the flow's 6_final.v (1740 transistors), converted by scripts/netlist_to_spice.py, with the same 64 seeded random codes at 20 MS/s as PWL sources (build/power_pwl.sp) through kit buffers. The cells drive the DAC's D, TRIM, SEARCH and CMP_CLK inputs directly, each with 20 fF for the route, and CMP_OUT returns to the logic. The DAC, the logic and the bench's buffers have their own supplies, averaged from 2.1 us to 5.3 us.

Run of 2026-12-25, 22:42 to 22:48 UTC, on commit 91cca29, extracted array:

| Supply | Power |
|---|---|
| DAC, with the 10 uA reference | 1.0362 mW |
| control logic | 0.0239 mW |
| bench buffers on the clock and the logic inputs | 0.0018 mW |
| total | 1.0619 mW |

The run took 5.5 minutes on one thread, and no operating point fell back to a transient one. A copy of the deck that saved the codes and the outputs showed D following the code one period later and TRIM holding the reset code 10. The flow's typical figure for the same logic (OpenROAD, activity 0.5 on the code inputs, extracted parasitics) is 0.0427 mW, so the figure that CI's power bench adds is 0.019 mW above the transistors.

## Model over 100 mismatch samples

`make model_mismatch` ran once on 2026-12-25 from 22:40 to 23:03 UTC at tt (three cores), on the sources of commit 60d10b5, whose model bench, block decks and model are unchanged since. Each sample runs the model bench's block runs on the extracted array with its own mismatch seed, writes the model's parameters, and runs the model in Icarus at all 256 codes (static, each output single-ended, endpoint fit) and at eight coherent tones of 4096 samples at 20 MS/s. No run failed.

| Figure | Mean | Sigma | Least | Largest |
|---|---|---|---|---|
| INL, worse output (LSB) | 0.116 | 0.035 | 0.044 | 0.211 |
| DNL, worse output (LSB) | 0.082 | 0.025 | 0.035 | 0.186 |
| SFDR at 1.00098 MHz, worse output (dBc) | 67.26 | 0.46 | 64.68 | 67.50 |

The SFDR at 13, 51, 411, 821, 1229, 1637 and 2047 cycles (0.06 to 10 MHz) is the same to 0.06 dB, with 64.68 dBc the least at any tone. The model is static with a first-order output, sampled 25 ns after each latch edge, so its spectrum holds the static nonlinearity and the 8-bit quantization and no dynamic error. Without mismatch (tt) it gives 67.4 dBc, the quantization's own spurs.
