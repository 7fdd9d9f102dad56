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

The power-on run passes through the whole start-up before its search, so we looked at printing the
startup figures from it. The search starts on the edge that raises ready, 5.68 us after the supply
reaches 99 % at every corner, because the waits are counted in clock cycles. The startup runs of the
README's two-core CI run settled at 4.43, 4.51 and 5.28 us (tt, ss_cold, ff_hot), so at ff_hot the
reset code's level would be seen for only 0.40 us before the search moves the output. In such a run
a loop that settles later than the ready wait, or never, would print a settled time before ready and
pass the 10 us row, while the startup bench prints it as the time to the end of its run, 10.5 us
after the supply. The rows would keep their bench and figure names but not their meaning, so the two
benches stay apart and the run time is taken from the dc bench instead.
