# Trim run over its CPU budget

## What failed

A trim run took 3.4 minutes on one thread in the CI run, and about 4 minutes for one ss_cold sample on a shared machine, against a budget of 2 minutes.

## Cause

The bench simulated 12.5 us, 10.5 us of them with the 20 MHz clock running, and kept every node. The clock edges set the time step. At ss_cold the whole DAC takes about 65 time points per clock cycle during the search, which costs close to a second of CPU per cycle. The preamble before the first clock edge (1.97 us) costs only a few seconds. Each trial waited 30 cycles (1.5 us), the search started 0.9 us after code 255 reached the outputs, and the full scale was read 1.45 us after the search.

## Measured settling

A trial code change disturbs VBP twice. The step itself settles with the reference's time constant, which a fit to the ss_cold waveform puts at 170 ns to 185 ns. Each cell that turns on also takes its gate charge from the IREF line, so every sink dips for some 100 ns before the diode restores the line. The first trial is the worst, because the 16-step cell turns on there.

The first trial settles for 16 cycles (0.8 us) before the comparator clock and the later trials for 12 (0.6 us). The ss_cold run (no mismatch, found code 6, a copy of the trim deck run on to 9 us) left these residuals at the strobe, from an exponential fit to the last 0.4 us before it:

| Trial | Code | Settling | Residual at the strobe |
|---|---|---|---|
| 1 | 16 | 16 cycles | -0.20 step |
| 2 | 8 | 12 cycles | +0.10 step |
| 3 | 4 | 12 cycles | +0.07 step |
| 4 | 6 | 12 cycles | -0.13 step |
| 5 | 7 | 12 cycles | -0.16 step |

Every trial is within a quarter step. At the end of the search the half-step cell turns on and pulls the output down by about three steps for a moment. Full scale at the read time, 0.8 us after trim_done, was 0.44 mV (0.05 step, 0.09 % of full scale) below its value at 9 us on the same code.

## Fix

- The search takes 74 cycles (3.7 us): 18 for the first bit and 14 for each later one, with the decision read two cycles after the comparator clock.
- trim_start rises at 2.16 us, one period after code 255 reaches the outputs, and the untrimmed full scale is read just before it.
- The trimmed full scale is read at 6.67 us, 0.8 us after trim_done.
- The deck saves only the output, trim_done and the five trim bits.

A run without mismatch on one thread (`time signoff sim ... trim --corner X`, two runs side by side, load average 2 to 4) then took 107 s at tt, 95 s at ss_cold and 94 s at ff_hot. The five ss_cold mismatch samples took 84 s to 106 s each. At ff, -40 C, 1.98 V with high resistors a run took 114 s, the slowest seen.

## In CI

In the eight-core CI run named in the README, with eight runs sharing the eight cores, the 15 trim runs took 2.98 minutes on average (3.28 at most), against 1.6 to 1.8 minutes for a run alone. The three steps above were the attempts:

| Attempt | Change | Run alone, one thread |
|---|---|---|
| 1 | 18-cycle trials in place of 32, the read 0.8 us after trim_done | 98 s at ss_cold |
| 2 | shorter preamble and only seven saved nodes | included in the figure above |
| 3 | 12-cycle later trials, 74 cycles in all | 94 s to 107 s at the three corners |
| 4 | `option trtol=20 xmu=0.4 chgtol=1e-13` before the transient, as in the dc sweep | 84 s against 120 s at tt without mismatch, with the same code (11) and full scale to 0.002 %. In the two-core CI run of b8a53da the 15 trim runs took 1.24 minutes on average, but three of them (tt samples 3 and 5, ff_hot sample 3) ended one code lower than in the CI run of f9b21b7, and tt sample 5 rose from 0.42 % to 1.02 % error. Rerun side by side, tt sample 5 had IOUTP within 0.02 mV in both decks at every trial's end, 2.2 mV below VREF before the last strobe, and the comparator's own kickback (about 8 mV on IOUTP) differed by 0.5 mV between the decks at the strobe, which was enough to turn the decision. Rejected, because a comparator decision near its threshold must not hang on the step control |

The clock edges still set the cost, at about a second of CPU a cycle, so the next step would be a slower clock edge in the bench or fewer cycles between trim_start and the read. The budget item stands in `signoff/pending`.

## The logic's clock

In the trim bench the DAC's CLK pin is held low, so the 20 MHz clock reaches only the logic's bridge. Its pulse source set four breakpoints a cycle, and after each one ngspice starts the time step again at a tenth of the last, so a run at tt took about 35 time points a cycle and 6,011 in all (`rusage` on the signoff run folder, 2026-12-26). The bench now drives the bridge from a sine through VDD/2 with one breakpoint 5 ps after each rising crossing, where the bridge fires, and no kit buffer, because the logic acts on rising edges only. A digital clock source straight into d_cosim took 2,987 time points, but ngspice backed up over events that Icarus had already taken ("time reversal" errors), so it was not kept.

We ran the deck before and after side by side at the three corners and the crossings of `scripts/study_config.py --corners all`, without mismatch, sixteen runs sharing the eight cores (`signoff sim build/study/trim_pair.toml`, 2026-12-26 from 20:01 UTC, all four drawn blocks extracted). Every run stored the same code, and the trimmed and untrimmed errors agree within 0.0002 %:

| Corner | Code | fs_error_pct before / after | Wall time of the run before / after |
|---|---|---|---|
| tt | 13 | 0.45836 / 0.45836 | 317 s / 210 s |
| ss_cold | 9 | 0.25300 / 0.25300 | 323 s / 217 s |
| ff_hot | 20 | 0.49454 / 0.49454 | 317 s / 214 s |
| ss_cold_res_low | 29 | 0.12708 / 0.12708 | |
| ff_hot_low_supply | 21 | 0.14516 / 0.14516 | |
| ff_cold_res_high | 7 | 0.71228 / 0.71226 | |
| fs_hot_res_high | 2 | 0.12770 / 0.12768 | |
| ss_hot_res_high_low_supply | 3 | 0.65608 / 0.65606 | |
| sf_cold_low_supply | 17 | 0.16628 / 0.16626 | |

The nine runs of each deck took 2,737 s before and 1,851 s after in wall time, 32 % less. Every strobe still fell inside its window of held time steps (unguarded_strobes 0 at every corner).

