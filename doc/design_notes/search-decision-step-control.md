# Search decisions and the time step

## What failed

The power-on search at sf, -40 C, 1.62 V (no mismatch) stored code 18 with 1.29 % full-scale error,
while the trim bench at the same corner stored code 17 with 0.17 %. Its fourth trial (code 18) had
IOUTP 3.1 mV above VREF 1 ns before the strobe, and the comparator read it as below. The poweron deck
ran with `set xtrtol=7`, the trim deck with the trtol of 1 that XSPICE imposes.

## Cause

At sf and -40 C the StrongARM decides slowly. With a 2 mV input the tail node takes about 2 ns to
rise, and drain_p and drain_n reach the latch about 5 ns after the CLK edge. dec_p and dec_n then
separate between 5 and 10 ns after it. With trtol at 7 ngspice took 21 time points over the 20 ns
after a strobe, against 57 with trtol at 1, and the regeneration turned the wrong way. In the
decision case below, 5 ns after the first strobe both runs had dec_p 27 mV above dec_n, and 5 ns
later the run at xtrtol 7 had flipped (dec_p 0.003 V, dec_n 1.164 V) while the run at trtol 1 held
(dec_p 1.182 V). The comparator is right and the step control is wrong, so the fix is in the benches.

## Decision case

benches/decision.sp holds the whole DAC at code 255 with SEARCH high and CLK running at the DAC, as in
the power-on search. It reads IOUTP's operating point, moves VREF (1 kohm and its pin capacitance, as
reference_source) to 2 mV below, above, below and above that level, and strobes the comparator four
times through the bridge and kit buffer that the logic's cmp_clk takes. Each decision is read from
CMP_OUT two cycles after its strobe. Runs through `signoff sim` on 2026-12-26, no mismatch, several
runs sharing the machine:

| Deck setting | sf, -40 C, 1.62 V | ss, -40 C, 1.62 V, low R | CPU |
|---|---|---|---|
| trtol 1 (XSPICE's) | 0 wrong | 0 wrong | 91 s |
| xtrtol 7 | 2 wrong (both +2 mV inputs read low) | 0 wrong | 73 s |
| xtrtol 7, breakpoints every 25 ps for 1.5 ns after each edge | 2 wrong | not run | 89 s |
| xtrtol 7, breakpoints every 0.25 ns for 15 ns after each edge | 0 wrong | not run | 86 s |

The 1.5 ns windows end before the latch forms its decision, which is why they did not help.

## Fix

- measure/stimulus.py writes a breakpoint source (build/poweron_steps.sp, build/trim_steps.sp), not
  joined to the DAC, with a breakpoint every 0.25 ns for 15 ns after each CLK edge on which the logic
  can raise cmp_clk. The edges follow the logic's count: the search starts on the edge that raises
  ready (112 cycles after rst_n) or on the trim_start edge, strobes after 16 cycles and then every 14
  for the five trials, and confirms 14 cycles later at code 0 or 18 cycles later at code 31.
- The poweron and trim decks both run at `xtrtol=7` with these breakpoints.
- poweron_post and trim_post print unguarded_strobes, the strobes that rise more than 2 ns after a
  window's edge or outside every window. A changed schedule in the logic fails its row, so the
  windows cannot silently miss the strobes.
- The decision bench runs the case above at the same setting, with the rows search_decision (no
  wrong decision) and search_decision_input (the input within 0.2 mV of +-2 mV) at every corner.

## Results

| Run (signoff sim, 2026-12-26, no mismatch) | Stored code | Full-scale error | CPU |
|---|---|---|---|
| poweron at sf, -40 C, 1.62 V, xtrtol 7 | 18 | 1.288 % | 549 s |
| poweron at sf, -40 C, 1.62 V, trtol 1 | 17 | 0.195 % | 677 s |
| poweron at sf, -40 C, 1.62 V, xtrtol 7 and breakpoints | 17 | 0.194 % | 626 s |
| trim at sf, -40 C, 1.62 V, trtol 1 (the old deck) | 17 | 0.1686 % | 206 s |
| trim at sf, -40 C, 1.62 V, xtrtol 7 and breakpoints | 17 | 0.1686 % | 201 s |
| trim at tt, trtol 1 (the old deck) | 13 | 0.4592 % | 197 s |
| trim at tt, xtrtol 7 and breakpoints | 13 | 0.4593 % | 194 s |

The decision bench with the breakpoints decided every input right at tt, ss_cold, ff_hot and sf,
-40 C, 1.62 V (65 s to 86 s a run). The power-on search at sf, -40 C, 1.62 V now stores the code that
the trim bench stores. The trim bench gains no time from xtrtol, because its CLK is held low at the
DAC, so its clock buffers do not set the step. It takes the same setting so that one case covers
both benches.
