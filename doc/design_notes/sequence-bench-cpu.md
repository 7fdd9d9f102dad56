# Run time of the start-up, power-on and power-down benches

## What failed

The three benches that run the logic's start sequence must run past their limits (10 us after the supply for startup_time, 10 us after power_down falls for wake_time), because an output that never settles reads as the time to the end of the run. With CLK running at the DAC from the start, the first runs took about 10 CPU-minutes each, against the 3 minutes a run that the budget allows. Nine such runs (three benches at three corners) would have added about 90 CPU-minutes to a run of 132.

## Cause

ngspice sets trtol to 1 in any deck that holds XSPICE A devices (the log says "Reducing trtol to 1 for xspice 'A' devices"), whatever `.option trtol` says, so every d_cosim bench takes its time steps with seven times the analog default's strictness. Every clock edge then costs several dozen time points. The powerdown run at tt took 19,295 points for 11.1 us.

## Attempts

Each run is `signoff sim signoff/nunitsteer.toml BENCH --corner C --samples 0` on 2026-12-26, with six to eight runs sharing the eight cores, so the times are slower than a run alone.

| # | Change | Result |
|---|---|---|
| 1 | none (startup at ff_hot) | 612 s; settled_us 5.279, overshoot_pct 1.236, drain_difference_mv 0.213 |
| 2 | `option trtol=20` | 587 s and the same figures, because XSPICE resets trtol to 1 |
| 3 | maximum step 50 ns | 590 s and the same figures: the clock edges, not the maximum step, set the time points |
| 4 | `set xtrtol=7`, the control variable that XSPICE reads in place of its 1 | 325 s; settled_us 5.276, overshoot_pct 1.205, drain_difference_mv 0.213 |
| 5 | attempt 4 on poweron at ss_cold | 341 s against 534 s for poweron at tt without it; the same stored code (9) and full-scale error (0.214 %) as the run without it at ss_cold |
| 6 | attempt 4 on the trim bench, five samples at each corner | about 95 s a run against about 125 s in the CI run beside it; the same codes and errors at ss_cold and ff_hot, but at tt sample 5 stored a code one higher (1.01 % against 0.67 %), so a decision near the threshold turned |

## Fix

The startup, poweron, powerdown, function and power decks set `xtrtol=7`. The trim bench keeps XSPICE's 1, because a looser step control there turns decisions near the threshold (attempt 6 here, and doc/design_notes/trim-run-time.md, attempt 4, where the comparator's kickback moved by 0.5 mV). The poweron bench also searches, with xtrtol at 7: a turned decision there moves the stored code by one step, which its row (3 %) absorbs, while the locked full-scale row is judged by the trim bench. The trim bench runs the logic with both waits at 2 cycles, because PD and HOLD are held low at the DAC there and its reference settles from the operating point before the trim_start edge, so its run is as long as before the sequencer. The ota_polarity fault is caught by the loop bench (15 s a corner) instead of the startup bench.

## One run for the start-up and power-on figures

The power-on run passes through the whole start-up before its search, so the startup bench now is
that run (benches/startup.sp, trim_start held high) and its post prints both sets of figures. The
search starts on the edge that raises ready, 5.68 us after the supply reaches 99 % at every corner,
because the waits are counted in clock cycles. The start-up is judged up to ready, against the
output's level there: the loop (XR within 10 mV of XA) and IOUTP (within 0.5 LSB) must lie inside
their bands for the last 0.25 us before ready, or settled_us reads as the time to the end of the
run, 10.4 us after the supply, which fails the 10 us row. A loop that settles later than the ready
wait, or never, therefore fails the row, where the first version of this idea would have printed a
settled time before ready. The overshoot is taken between the supply and ready against the level
at ready, and the drain difference at the end of the run at the stored code. The post also prints
dwell_drift_lsb, the span of IOUTP over those 0.25 us, and the drain difference at ready.

The separate startup run (no search, 10.5 us after the supply) settled at 4.43, 4.51 and 5.28 us
(tt, ss_cold, ff_hot) in the two-core CI run of 78ac3f6 (5.276 us at ff_hot in its table of values), judged against its level at the end of the
run. The merged run at ff_hot (`signoff sim signoff/nunitsteer.toml startup --corner ff_hot
--samples 0`, 2026-12-26, schematic OTA, comparator and trim array) printed:

| Figure | Separate runs (78ac3f6 CI) | Merged run |
|---|---|---|
| settled_us | 5.276 | 5.107 |
| overshoot_pct | 1.205 | 1.204 |
| drain_difference_mv | 0.213 (code 13) | 0.032 (stored code 20) |
| ready_drain_difference_mv | | 0.906 |
| dwell_drift_lsb | | 0.137 |
| trim_code, fs_error_pct | 20, 0.448 % | 20, 0.448 % |

The output still creeps by 0.14 LSB over the last 0.25 us before ready at ff_hot, so the settled
time against the level at ready reads 0.17 us earlier than against the level 5 us later. The
merged run saves the three startup runs, 20.8 CPU-minutes in the two-core CI run of 78ac3f6.
