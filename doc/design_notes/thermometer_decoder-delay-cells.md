# Decoder delay cells in power-down at the slow corners

## What failed

On commit f123aee the powerdown bench read the DAC's VDD current in power-down as 0.006 uA at tt, 0.144 uA at ss_cold and 4.07 uA at ss, 105 C, 1.62 V with high resistors, against 1.74 uA at ff_hot (doc/records.md, Power-down current by corner). Leakage should be lowest at ss_cold, not many times the tt figure. The two halves of the bench's window (350 to 450 ns and 450 to 550 ns) read 143.7 and 143.7 nA at ss_cold and 4028 and 4105 nA at the slow hot crossing, so the current is DC and not settling.

## Cause

The power-down probe (measure/powerdown_probe.py) feeds each block's VDD through its own zero-volt source and lists every device with a channel terminal on it. At the slow corners almost all of the current is in the decoder, and there in one device of each of the eight dlygate4sd3_1 cells on its inputs: 17.96 nA each at ss_cold and 507.6 nA each at the slow hot crossing.

The cell's middle stages are two inverters of W=0.42 L=0.5 pfet_01v8_hvt and nfet_01v8. Whatever the input, one of the two PMOS has its gate at VDD and the whole supply from source to drain (X6 with the input high, as in power-down at code 255, and X1 with it low). The kit's ss models give this one size a threshold that collapses at full VDS. benches/hvt_pfet_off.sp holds each size off with its drain at VSS (`signoff sim` on `python3 scripts/study_config.py signoff/nunitsteer.toml build/study/hvt.toml --corners all --bench hvt_pfet_off=benches/hvt_pfet_off.sp`, 2026-12-26, 16:02 UTC, a few CPU-seconds a corner):

| pfet_01v8_hvt, gate at VDD | tt | ss_cold | ss_hot_res_high_low_supply | ff_hot |
|---|---|---|---|---|
| W=0.42 L=0.5 | 0.0024 nA | 17.98 nA | 520.7 nA | 0.0055 nA |
| W=0.42 L=0.5, drain 0.1 V below VDD | 0.0001 nA | 0.0001 nA | 0.0017 nA | 0.0017 nA |
| W=0.42 L=0.45 | 0.0026 nA | 2857 nA | 5315 nA | 0.0059 nA |
| W=0.42 L=0.35 | 0.0029 nA | 0.0020 nA | 0.0039 nA | 0.0069 nA |
| W=0.42 L=0.6 | 0.0024 nA | 0.0018 nA | 0.0035 nA | 0.0056 nA |
| W=0.5 L=0.5 | 0.0025 nA | 0.0018 nA | 0.0036 nA | 0.0058 nA |
| W=0.82 L=0.5 | 0.0023 nA | 0.0018 nA | 0.0041 nA | 0.0055 nA |

Every neighbouring size stays at picoamperes, and the same device leaks picoamperes at tt and ff, so we read this as a fault of the ss model at this size, not as silicon behaviour. ngspice's BSIM4 parameter check is off in every bench (ng_nomodcheck), so nothing warns about it. The sign-off runs on these models, and the design must not rest on them.

The same fault made dlygate4sd3_1 faster at ss_cold than at tt and used up the hold margin that the cell is there for (doc/design_notes/latch-clock-hold-race.md). measure/hold_margin.py runs the whole DAC at 10 ns periods, steps the code from 0 to 255 and back 0.3 ns after the rising CLK edges, and reads the time from the latch clock's rising edge (LCLK at mid-supply) to the first latch input that moves. With dlygate4sd3_1 the first line moved 25.7 ps after LCLK at ss_cold.

The 1.5 uA left at ff_hot is ordinary leakage. In each of the 19 latch drivers the off PMOS of the first latch inverter (pfet_01v8 W=0.84 L=0.15) carries 75.1 nA of the segment's 80 nA. It stays, because the latch needs minimum-length devices for its speed and the limit applies at tt.

## Fix

The eight delay cells are now clkdlybuf4s50_1 (scripts/gen_thermometer_decoder.py, schematic regenerated). Its long devices are a W=0.82 L=0.5 HVT PMOS and a W=0.65 L=0.5 NMOS, which leak picoamperes at every corner. Its delay at ff_hot is close to that of dlygate4sd3_1, and it is longer at the slow corners. The kit's dlygate4sd2_1 avoids the device too, but the first line then moves only 111.9 ps after LCLK at ff_hot and 130.7 ps at ff_cold_res_high (the hold margin bench with `--delay-cell dlygate4sd2_1`, 2026-12-26, 16:45 to 16:48 UTC, 176 CPU-s).

Hold margin and decoder delay from LCLK rising, from `bash scripts/records.sh powerdown` on commit 1faa211 (2026-12-26, 16:05 to 16:34 UTC) and the same bench with `--delay-cell dlygate4sd3_1` (16:05 to 16:26 UTC), old cell to new:

| Corner | First line, code up | First line, code down | Last line |
|---|---|---|---|
| tt | 339.8 to 333.4 ps | 413.0 to 346.2 ps | 752.6 to 681.5 ps |
| ss_cold | 25.7 to 349.8 ps | 146.8 to 350.4 ps | 819.8 to 1005.2 ps |
| ff_hot | 300.5 to 300.7 ps | 345.4 to 317.0 ps | 560.0 to 528.2 ps |
| ff_hot_low_supply | 352.1 to 355.4 ps | 405.3 to 351.8 ps | 713.2 to 656.3 ps |
| ff_cold_res_high | 294.0 to 304.2 ps | 346.2 to 318.9 ps | 565.4 to 534.6 ps |
| fs_hot_res_high | 316.4 to 312.8 ps | 353.8 to 319.2 ps | 604.7 to 565.2 ps |
| ss_hot_res_high_low_supply | 89.7 to 312.9 ps | 212.9 to 329.1 ps | 792.7 to 899.4 ps |

The least margin over the corners rises from 25.7 ps to 300.7 ps. The code-down margin at the fast corners is up to 67 ps shorter than before, and at least 317 ps. The decoder still settles within 1.01 ns of LCLK, far inside the 25 ns of CLK high. The power-down current then falls below 0.0001 uA at ss_cold and to 0.018 uA at the slow hot crossing, and the other corners do not move (doc/records.md).

## Other rows

We reran the benches that hold the decoder at the sign-off corners, without mismatch, with the new cell:

| Bench | Figure | tt | ss_cold | ff_hot | Before |
|---|---|---|---|---|---|
| powerdown | wake_us | 4.296 | 4.526 | 5.207 | 4.30, 4.53, 5.21 (CI run) |
| powerdown | wake_error_lsb | 0.0002 | 0.0001 | 0.0003 | 0.0002, 0.0001, 0.0003 (CI run) |
| powerdown | overshoot_pct | 0.148 | 0.102 | 1.083 | 0.15, 0.10, 1.08 (CI run) |
| settle | settling_ns | 15.751 | 19.475 | 13.75 | 15.75, 19.48, 13.75 (CI run) |
| function | error_lsb | 0.0627 | 0.0614 | 0.0873 | 0.0622, 0.0608, 0.0859 |
| power | power_mw | 1.1237 | | | 1.123 (CI run) |

The function error is worse by 0.0005 to 0.0014 LSB against its 1 LSB limit. Its before figures come from the same bench on the netlists of f123aee, run the same afternoon (`signoff sim` on a configuration whose library points at them, 15:18 to 15:25 UTC, 403 CPU-s). The after figures are `signoff sim signoff/nunitsteer.toml function settle --corner tt,ss_cold,ff_hot` (15:06 to 15:16 UTC, 564 CPU-s for both benches) and `signoff sim signoff/nunitsteer.toml power --corner tt` (16:27 to 16:32 UTC, 246 CPU-s). The latches open on the same falling edge with either cell, and we have not traced the difference further. The powerdown runs are listed in doc/records.md. The dc bench at ff_hot without mismatch (15:00 to 15:04 UTC, 230 CPU-s) converged at every operating point and read an INL of 0.038 LSB and a drain difference of 0.203 mV.
