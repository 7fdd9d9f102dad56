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

`make crossings` runs the shortest bench of each block once at the crossings that the sign-off corners leave out, and the dc and trim benches with five mismatch samples where the trim range and the headroom are tightest. The configurations are written from signoff/nunitsteer.toml and signoff/unit_array.toml by scripts/study_config.py, so the benches, the cells and the extracted array are the ones CI signs off. The last two crossings are the hot end of the trim range, where the untrimmed full scale is highest.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_res_low | ss | 1.62 V | -40 C | low |
| ff_hot_low_supply | ff | 1.62 V | 105 C | low |
| ff_cold_res_high | ff | 1.98 V | -40 C | high |
| fs_hot_res_high | fs | 1.98 V | 105 C | high |
| ss_hot_res_high_low_supply | ss | 1.62 V | 105 C | high |

The crossings of this record, with the decision and startup benches also at sf_cold_low_supply (sf, 1.62 V, -40 C, typical resistors):

Run of 2026-12-26 from 22:15 to 23:11 UTC on commit c9d0844 (the circuits of 0281ca6), with the four drawn blocks extracted (unit_array, regulating_ota, strongarm_comparator, trim_array), in two lanes of benches side by side on six cores, the first 18 minutes beside the end of a CI run, and beside `make dynamic`. No run failed (0 runs failed in build/study/crossings.log), and every figure below meets the limit of its row where the row has one. The startup bench is the merged supply-ramp run: its start-up figures are taken at the reset code before ready and its search after ready. A range is over the five mismatch samples.

| Bench (block) | Figure | ss_cold_res_low | ff_hot_low_supply | ff_cold_res_high |
|---|---|---|---|---|
| array (unit_array, no mismatch) | inl_lsb / dnl_lsb | 0.0001 / 0.0001 | 0.0000 / 0.0000 | 0.0000 / 0.0001 |
| loop (regulating_ota) | phase margin (deg) | 60.0 | 61.4 | 64.3 |
| comparator (strongarm_comparator) | offset (mV) / wrong held decisions | -0.02 / 0 | -0.41 / 0 | -0.45 / 0 |
| startup (whole DAC with the control logic) | settled_us / overshoot_pct / bias_up_us | 4.56 / 0.71 / 0.58 | 4.48 / 0.97 / 0.31 | 5.01 / 1.12 / 0.28 |
| startup | drain_difference_mv / VREG at the end (V) | 0.236 / 0.505 | 0.246 / 0.764 | 0.137 / 1.002 |
| startup, power-on search | trim_code / fs_error_pct | 29 / 0.14 | 21 / 0.20 | 7 / 0.68 |
| settle (whole DAC) | settling_ns | 12.78 | 15.75 | 19.05 |

| Bench | Figure | ss_cold_res_low | ff_hot_low_supply | ff_cold_res_high | sf_cold_low_supply | fs_hot_res_high | ss_hot_res_high_low_supply |
|---|---|---|---|---|---|---|---|
| dc | trim_code | 28 to 29 | 21 | 7 | not run | 2 | 3 to 4 |
| dc | inl_lsb | 0.073 to 0.120 | 0.066 | 0.017 | not run | 0.142 to 0.174 | 0.094 to 0.119 |
| dc | dnl_lsb | 0.055 to 0.086 | 0.075 | 0.013 | not run | 0.147 to 0.170 | 0.085 to 0.097 |
| dc | sat_margin_mv | 85.2 to 100.4 | 189.1 | 170.3 | not run | 262.5 to 275.8 | 144.9 to 159.5 |
| dc | drain_difference_mv | 0.86 to 3.32 | 0.11 | 0.13 | not run | 0.79 to 3.21 | 0.99 to 3.31 |
| trim | trim_code | 29 to 30 | not run | 7 | 17 to 18 | 2 to 3 | 3 to 4 |
| trim | fs_error_pct | 0.02 to 0.55 | not run | 0.71 | 0.09 to 0.47 | 0.00 to 0.71 | 0.29 to 0.78 |
| trim | fs_error_untrimmed_pct | -20.7 to -19.6 | not run | 11.1 | -7.0 to -5.7 | 19.2 to 20.6 | 16.5 to 17.8 |
| decision | wrong_decisions | not run | not run | not run | 0 | not run | not run |
| startup | trim_code / fs_error_pct / settled_us | 29 / 0.14 / 4.56 | 21 / 0.20 / 4.48 | 7 / 0.68 / 5.01 | 17 / 0.19 / 4.58 | not run / not run / not run | not run / not run / not run |

The stored codes run from 2 (fs_hot_res_high) to 30 (ss_cold_res_low, trim sample), so one sample at ss_cold_res_low stores one code from the top end, and trim_saturated stayed low in every trim run. The least saturation margin is 85.2 mV at ss_cold_res_low (against 50 mV), where the trim raises the current to 1.25 of nominal. The tables below are the earlier run with only the unit array drawn.

Run of 2026-12-26, 05:35 to 06:27 UTC, on commit f2d768c (trim range 31.4 uA x (51 + code) / 64, power sequencing in the logic), extracted array, on six cores beside a CI run. No run failed, and every figure below meets the limit of its row where the row has one.

| Bench (block) | Figure | ss_cold_res_low | ff_hot_low_supply | ff_cold_res_high |
|---|---|---|---|---|
| array (unit_array, no mismatch) | inl_lsb / dnl_lsb | 0.0001 / 0.0001 | 0.0000 / 0.0000 | 0.0000 / 0.0001 |
| loop (regulating_ota) | phase margin (deg) | 62.1 | 64.1 | 67.2 |
| loop | unity-gain frequency (MHz), DC loop gain (dB) | 3.52, 73.0 | 2.49, 65.9 | 2.99, 76.8 |
| comparator (strongarm_comparator) | wrong held decisions at +-20 mV and +-2 mV | 0 | 0 | 0 |
| latch_driver, weight 16 | settled to 0.5 LSB (ns), CD (V) | 6.45, 0.996 | 6.75, 0.697 | 10.34, 0.884 |
| startup (whole DAC with the control logic) | settled_us / overshoot_pct / bias_up_us | 4.53 / 0.74 / 0.58 | 4.46 / 0.92 / 0.33 | 5.01 / 1.16 / 0.26 |
| startup | drain_difference_mv / VREG at the end (V) | 0.068 / 0.506 | 0.125 / 0.762 | 0.127 / 0.998 |
| settle (whole DAC, thermometer_decoder) | settling_ns | 12.48 | 14.95 | 18.55 |
| dc (whole DAC, trim_array search) | trim_code | 28 to 29 (5 samples) | 21 | 7 |
| dc | inl_lsb / dnl_lsb | 0.073 to 0.147 / 0.054 to 0.092 | 0.050 / 0.056 | 0.017 / 0.013 |
| dc | sat_margin_mv | 90.8 to 99.3 | 189.1 | 170.3 |
| dc | drain_difference_mv | 1.19 to 2.99 | 0.111 | 0.134 |
| trim (whole DAC with the control logic) | trim_code | 29 (5 samples) | not run | 7 |
| trim | fs_error_pct / fs_error_untrimmed_pct | 0.11 to 0.79 / -20.0 to -19.0 | not run | 0.71 / +11.1 |

| Bench (block) | Figure | fs_hot_res_high | ss_hot_res_high_low_supply |
|---|---|---|---|
| dc (whole DAC, trim_array search) | trim_code | 2 (5 samples) | 3 (5 samples) |
| dc | inl_lsb / dnl_lsb | 0.112 to 0.141 / 0.102 to 0.116 | 0.078 to 0.138 / 0.067 to 0.080 |
| dc | sat_margin_mv | 268.1 to 275.0 | 147.6 to 158.4 |
| dc | drain_difference_mv | 1.40 to 2.84 | 1.24 to 2.80 |
| trim (whole DAC with the control logic) | trim_code | 2 (5 samples) | 3 (5 samples) |
| trim | fs_error_pct / fs_error_untrimmed_pct | 0.16 to 0.75 / +20.2 to +21.3 | 0.19 to 0.94 / +17.4 to +18.5 |

With the range recentred the found codes run from 2 (fs_hot_res_high) to 29 (ss_cold_res_low) over every crossing and sample, two codes inside either end of the range and none at an end, so trim_saturated stayed low in every trim run. Two margins are tighter here than at the sign-off corners:

- At ss_cold_res_low the trim raises the current to 1.25 of nominal, and the least saturation margin (at a unit source) falls to 90.8 mV, against 50 mV.
- At ff_cold_res_high the trim lowers the current, and the least mirror overdrive is 205.1 mV against the measurement's 200 mV rule. No row holds the overdrive, and the sizing rules reported no violation.

## Power-down current by corner

The powerdown bench reads pd_current_ua as the DAC's average VDD current from 350 ns to 550 ns, with the DAC started from its power-down operating point, CLK running at 20 MHz and IREF on its own source. `make powerdown_records` runs it at the slow hot crossing. At every sign-off corner and crossing it also runs the power-down probe (measure/powerdown_probe.py) and the hold margin bench (measure/hold_margin.py), on the configuration that scripts/study_config.py writes with `--corners all`. The probe holds the DAC as the bench does (PD and HOLD high, code 255, trim code 13), strobes the comparator once, keeps CLK low, feeds each block's VDD through its own zero-volt source and averages from 400 ns to 600 ns, so it gives the DC current of each block and device. Commit c6ea1ef replaced the decoder's input delay cells, dlygate4sd3_1, by clkdlybuf4s50_1 (doc/design_notes/thermometer_decoder-delay-cells.md). The figures before it come from the same benches with `--delay-cell dlygate4sd3_1` or from commit f123aee.

| Corner | pd_current_ua with dlygate4sd3_1 | pd_current_ua with clkdlybuf4s50_1 |
|---|---|---|
| tt | 0.006 (1) | 0.0062 (3) |
| ss_cold | 0.1437 (2) | below 0.0001 (4) |
| ff_hot | 1.741 (1) | 1.743 (5) |
| ss_hot_res_high_low_supply (ss, 105 C, 1.62 V, high R and C) | 4.0672 (6) | 0.0175 (7) |

1. The CI run of f2d768c named in the README.
2. `signoff sim signoff/nunitsteer.toml powerdown --corner ss_cold` on commit f123aee, 2026-12-26, 13:29 to 13:37 UTC, 478 CPU-s.
3. The same with `--corner tt` and the decoder of c6ea1ef, 15:11 to 15:19 UTC, 450 CPU-s.
4. The same with `--corner ss_cold`, 14:50 to 14:59 UTC, 525 CPU-s.
5. The same with `--corner ff_hot`, 15:00 to 15:08 UTC, 453 CPU-s.
6. `signoff sim build/study/pd_cross.toml powerdown --corner ss_hot_res_high_low_supply` on commit f123aee, the configuration written by `python3 scripts/study_config.py signoff/nunitsteer.toml build/study/pd_cross.toml --corners crossings`, 14:27 to 14:35 UTC, 493 CPU-s.
7. `bash scripts/records.sh powerdown` on commit 1faa211, its last run, 16:26 to 16:34 UTC (the whole record took 1674 CPU-s).

The wake figures did not move (doc/design_notes/thermometer_decoder-delay-cells.md, Other rows). Averaged over the two halves of the window in the wake.raw of runs 2, 6 and 7, i(vdac) read 143.69 and 143.69 nA at ss_cold before the change, and at the slow hot crossing 4028 and 4105 nA, so the old current was DC. After the change the halves at the slow hot crossing read -10 and +44 nA: below some 50 nA the window resolves the charge of the clock edges, not the DC current.

The probe by block, in nA (dlygate4sd3_1 / clkdlybuf4s50_1 where the two differ), on commit 8141cc1 with the configuration of the record above: `signoff sim build/study/powerdown.toml powerdown_probe --corner CORNER` for each corner (2026-12-26, 16:35 to 16:43 UTC, 481 CPU-s for the eight), and the same on build/study/powerdown_before.toml, written with `--command "powerdown_probe=powerdown:python3 -m measure.powerdown_probe --delay-cell dlygate4sd3_1"` (16:35 to 16:43 UTC, 459 CPU-s):

| Corner | VDD | decoder | latches | comparator | other blocks |
|---|---|---|---|---|---|
| tt | 8.82 / 8.74 | 0.44 / 0.43 | 5.02 | 2.46 / 2.44 | 0.9 |
| ss_cold | 146.39 / 2.66 | 144.00 / 0.31 | 0.33 | 1.36 / 1.34 | 0.7 |
| ff_hot | 1935.8 / 1937.4 | 7.7 / 9.3 | 1522.0 | 389.6 | 16.5 |
| ss_cold_res_low | 146.35 / 2.55 | 144.00 / 0.31 | 0.33 | 1.34 / 1.31 | 0.6 |
| ff_hot_low_supply | 972.6 / 973.4 | 5.4 / 6.3 | 854.7 | 98.3 | 14.2 |
| ff_cold_res_high | 4.74 / 4.75 | 0.66 | 1.34 | 1.66 / 1.67 | 1.1 |
| fs_hot_res_high | 1108.5 / 1186.1 | 7.1 | 1001.8 | 78.7 / 156.0 | 21.0 |
| ss_hot_res_high_low_supply | 4113.7 / 50.1 | 4061.5 / 0.54 | 38.7 | 7.4 / 4.8 | 6.1 |

The devices that carry these currents, from the probe's device table (devices_table.txt in each run folder):

- With dlygate4sd3_1 the decoder's current is device X6 of each of the eight delay cells (pfet_01v8_hvt W=0.42 L=0.5, gate at VDD, drain at VSS): 17.96 nA at ss_cold and ss_cold_res_low, 507.61 nA at ss_hot_res_high_low_supply, and below 0.1 pA at tt and at the fast corners.
- With clkdlybuf4s50_1 no decoder device carries more than 0.27 nA at any corner.
- The latches' current is device XMI1P of each of the 19 latch drivers (pfet_01v8 W=0.84 L=0.15, gate at VDD at code 255): 75.11 nA at ff_hot, 40.54 nA at ff_hot_low_supply, 48.52 nA at fs_hot_res_high and 1.80 nA at ss_hot_res_high_low_supply.
- The comparator's share depends on the decision that its set-reset latch holds, so the probe, which strobes it once, and the bench, which does not, differ by some 0.2 uA at ff_hot.

The trim array, the OTA, the unit array, the kit cells of the latch clock and the comparator's clock buffer draw at most 21.2 nA together at any corner. IREF's own source is not part of these figures, and its 10 uA flows through the IREF diode to VSS.

The hold margin bench at the same corners is in doc/design_notes/thermometer_decoder-delay-cells.md (Fix).

## Power with the control logic in kit cells

`make power_cells` runs benches/power_cells.sp at tt. It is the power bench with the routed control logic in place of d_cosim: the 291 cells of the flow's 6_final.v, converted by scripts/netlist_to_spice.py, with the same 64 seeded random codes at 20 MS/s as PWL sources (build/power_pwl.sp) through kit buffers. The cells drive the DAC's D, TRIM, SEARCH, TRIAL and CMP_CLK inputs directly, each with 20 fF for the route, and CMP_OUT returns to the logic. PD and HOLD are held low at the DAC, as in the power bench. The DAC, the logic and the bench's buffers have their own supplies, averaged from 2.1 us to 5.3 us.

Run of 2026-12-26, 14:17 to 14:31 UTC, on commit f59826f (the logic with its trial flip-flop), extracted array, beside one other simulation:

| Supply | Power |
|---|---|
| DAC, with the 10 uA reference | 1.0366 mW |
| control logic | 0.0536 mW |
| bench buffers on the clock and the logic inputs | 0.0022 mW |
| total | 1.0924 mW |

No operating point fell back to a transient one. The flow's typical figure for the same logic (OpenROAD, activity 0.5 on the code inputs) was 0.0855 mW in the flow that the same make run built, so the figure that CI's power bench adds is 0.032 mW above the transistors. The run before the trial flip-flop (commit ce70549, 279 cells) gave 0.0531 mW for the logic and 1.0918 mW in all.

## Model over 100 mismatch samples

`make model_mismatch` ran once on 2026-12-25 from 22:40 to 23:03 UTC at tt (three cores), on the sources of commit 60d10b5. The model, its bench and its block decks have since changed only in the control that takes the half step off (TRIAL in place of SEARCH), which these static and clocked code runs leave low. Each sample runs the model bench's block runs on the extracted array with its own mismatch seed, writes the model's parameters, and runs the model in Icarus at all 256 codes (static, each output single-ended, endpoint fit) and at eight coherent tones of 4096 samples at 20 MS/s. No run failed.

| Figure | Mean | Sigma | Least | Largest |
|---|---|---|---|---|
| INL, worse output (LSB) | 0.116 | 0.035 | 0.044 | 0.211 |
| DNL, worse output (LSB) | 0.082 | 0.025 | 0.035 | 0.186 |
| SFDR at 1.00098 MHz, worse output (dBc) | 67.26 | 0.46 | 64.68 | 67.50 |

The SFDR at 13, 51, 411, 821, 1229, 1637 and 2047 cycles (0.06 to 10 MHz) is the same to 0.06 dB, with 64.68 dBc the least at any tone. The model is static with a first-order output, sampled 25 ns after each latch edge, so its spectrum holds the static nonlinearity and the 8-bit quantization and no dynamic error. Without mismatch (tt) it gives 67.4 dBc, the quantization's own spurs.

## Trim search at the top end of the range

`make trim_top_end` runs the trim bench (benches/trim.sp) at tt without mismatch, with IREF lowered so that the search ends at code 31. The full scale follows IREF, so the untrimmed level falls by about 22 % and code 31 lands just above or below the 0.5 V target. scripts/trim_iref_deck.py writes each copy of the deck with its IREF into build/study, and scripts/study_config.py writes a configuration with the cells and the extracted array of signoff/nunitsteer.toml. The step s of a run is 1/64 of its untrimmed full scale, and the target lies (0.5 V - full scale at code 31) / s from code 31.

Run of 2026-12-26, 14:03 to 14:10 UTC, on commit f59826f, extracted array, beside one other simulation:

| IREF | Untrimmed error | Stored code | trim_saturated | Trimmed error | Target against code 31 |
|---|---|---|---|---|---|
| 7.86 uA | -21.55 % | 31 | low | +0.31 % | 0.25 step below (code 30.75) |
| 7.74 uA | -22.73 % | 31 | high | -1.20 % | 1.00 step above (code 32.0) |

At 7.86 uA the target lies between codes 30.5 and 31.0, where code 31 is the nearest code and is not flagged. The bit-0 trial at code 31 read IOUTP at 0.49688 V, 3.1 mV below VREF, and the confirming strobe, 16 cycles after the half step turned on, at 0.50038 V, 0.38 mV above it. IOUTP settled to 0.50155 V, so the rest of the half step's turn-on took 1.17 mV of the 1.55 mV margin at this IREF (doc/design_notes/trim-top-end-confirm.md). At 7.74 uA the target lies half a step beyond the end of the range (code 31.5), and the flag is high.

The two ngspice runs took 190 s and 199 s on one thread each, and the make target 402 CPU-seconds in all with the extraction of the array, so they stay outside CI.

The target was run again from 14:57 to 15:05 UTC on commit 23802b9 (the trim deck at xtrtol 7 and the breakpoints after every strobe, doc/design_notes/search-decision-step-control.md). Both runs gave the same stored codes, flags and errors to the digits above (+0.310 % unflagged at 7.86 uA, -1.204 % flagged at 7.74 uA), with six strobes each and every one inside its window.

## Search decisions at sf, -40 C, 1.62 V

`make crossings` now also runs the decision, poweron and trim benches at sf, -40 C, 1.62 V (typical resistors), where the comparator decides slowest. These lines were run alone through `signoff sim` on the crossings configuration of scripts/study_config.py, on commit 558021d from 15:27 to 15:47 UTC on 2026-12-26, the unit array extracted and the other blocks on schematics, beside two other simulations.

| Bench | Samples | Result |
|---|---|---|
| decision | none | 0 wrong decisions at +-2 mV, the input within 0.0003 mV of +-2 mV |
| poweron | none | code 17, 0.194 % after trim, 5 strobes, none early and none outside its window |
| trim | 1 to 5 | codes 17, 17, 17, 17, 16; untrimmed -5.51, -5.03, -5.40, -6.32, -5.13 %; trimmed 0.306, 0.679, 0.162, 0.555, 0.656 %; every strobe inside its window |

The power-on search at this corner stores the code of the trim bench without mismatch (17), where the deck at xtrtol 7 without the breakpoints stored 18 with 1.29 % (doc/design_notes/search-decision-step-control.md).

## Dynamic figures at tt

`make dynamic` runs the whole DAC at tt with the four drawn blocks extracted (unit_array, regulating_ota, strongarm_comparator, trim_array) and two mismatch samples. The codes come from PWL sources through the kit buffers straight to the D pins, 5 ns after each rising CLK edge as from the input register, at the untrimmed code 13 and 20 MS/s. Run of 2026-12-26 from 22:15 UTC on commit c9d0844 (the circuits of 0281ca6), on six cores beside the end of a CI run and the crossings record. A tone run took 24 to 25 minutes of wall time, and a glitch run 4.3 to 4.5 minutes.

The tone (benches/tone.sp, measure/tone_post.py) is 1.015625 MHz, bin 13 of 256 samples, at full-scale amplitude, started from its own last code so that the run is periodic. SFDR and SINAD come from the output waveform on a uniform grid of 16 points a period over the 256 periods, from bin 1 to Nyquist, so they hold the steps, the glitches and the settling. The DAC's own error is each code's level just before the next falling edge minus the least-squares line through the codes, and its largest spur is given against the tone.

| Figure | IOUTP | IOUTN | differential |
|---|---|---|---|
| SFDR (dB), samples 1 and 2 | 61.54, 59.28 | 61.47, 59.45 | 61.52, 59.37 |
| SINAD (dB) | 50.47, 50.20 | 50.51, 50.16 | 50.63, 50.33 |
| largest spur of the own error (dBc) | -71.95, -71.75 | -84.36, -72.07 | -77.89, -72.10 |
| largest own error (LSB) | 0.090, 0.095 | 0.058, 0.108 | 0.071, 0.097 |

The glitch run (benches/glitch.sp, measure/glitch_post.py) steps 0, 255, 127, 128, 127, 15, 16, 111, 112, one code a period. The time constant and delay of an ideal single-pole step are fitted to the 10 % and 90 % crossings of the 0 to 255 step in the same run (tau 2.41 ns on IOUTP, 2.19 ns on IOUTN), and the glitch impulse is the area of the output minus that ideal step between the same levels over the period after each falling edge.

| Transition | IOUTP (pV*s) | IOUTN (pV*s) | differential (pV*s) |
|---|---|---|---|
| 127 to 128 | 2.78, 2.32 | -0.86, -1.00 | 3.56, 3.24 |
| 128 to 127 | -6.97, -8.04 | 6.38, 8.12 | -13.26, -16.08 |
| 15 to 16 | 3.23, 5.67 | -5.41, -4.70 | 8.56, 10.29 |
| 111 to 112 | 1.67, 1.69 | -1.24, -1.01 | 2.83, 2.62 |

The glitch budget of 2 pV*s on either output at 127 to 128 and back is not met by the switches as built: 128 to 127 gives 7 to 8 pV*s on each output, the net switch charge at the major carry that the design review foresaw (R24). The glitch row and the switch_skew row come with the drawn segment row (segment_row_block in signoff/pending).
