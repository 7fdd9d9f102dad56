# strongarm_comparator layout

The comparator is drawn by layout/strongarm_comparator.py (`make layout`). The script places the kit's device cells from Magic's generator (guard ring off, one finger each) in two rows and joins them through a channel of metal 3 tracks between the rows. The PMOS row has its gate contacts on top and the NMOS row has them at the bottom, so the source and drain strips of both rows face the channel. Each strip has a metal 1 jog to a via, and every terminal drops on metal 2 to the track of its net, with one via 2 onto it. The two MIM plates on INN sit to the right of the channel. The script draws in build/layout/strongarm_comparator/ and copies the GDS to build/layout/strongarm_comparator.gds. `make layout-png` draws doc/strongarm_comparator_layout.png.

![layout](strongarm_comparator_layout.png)

The schematic was changed to match the drawn devices. Each input transistor is now four single-finger devices (M1A to M1D, M2A to M2D, pfet_01v8_lvt W=8 L=2), so the fingers can be interleaved. The 2 pF on INN is now two plates of 30 um x 16.5 um (C2A, C2B), because the kit's MIM cell stops at 30 um a side. The clkb wire estimate (C1) is gone, because the extracted netlist now carries that wiring. No route of the comparator had an estimate at the top level, so spice/nunitsteer.spice is unchanged.

## Placement

The map runs from left to right, with positions of the device centres in um. The pair's axis is at x = 42.70, and nt and pt are n-taps and p-taps.

| Row | Left of the axis | On the axis | Right of the axis |
|---|---|---|---|
| PMOS | MCP 0.00, MT 2.87, MOP 5.73, nt 7.88, MQP1 10.02, MQP2 12.71, M3 15.83, nt 18.40, DL 21.47, M1A 26.01, M2A 30.55, M2B 35.09, M1B 39.63 | nt 42.70 | M2C 45.77, M1C 50.31, M1D 54.85, M2D 59.39, DR 63.93, nt 67.00, M4 69.57, MBP2 72.68, MBP1 75.37, nt 77.52 |
| NMOS | MCN -1.74, pt 0.86, MON 3.00, pt 18.55, MQN1 20.69, MQN2 23.38, pt 29.33, MR1 31.47, MR3 36.01, M5 41.18 | | M6 44.22, MR4 49.38, MR2 53.92, pt 56.07, MBN2 62.01, MBN1 64.70, pt 66.85 |

DL and DR are dummy fingers of the pair's size with every terminal on VDD. MCP, MT, MOP and MCN, MON belong to neither side and sit at the left end. The NMOS devices are moved out from the axis until none of their drops runs beside a PMOS drop of another net, which leaves the gaps in the NMOS row.

## Matching

- Input pair: ABBA BAAB in one row (A is M1, B is M2), with a dummy at each end and a well tap on the axis. Both sides have their centroid on the axis, and each finger of one side has a finger of the other side as its mirror image.
- Latch pairs and reset switches: M3 and M4, M5 and M6, MR1 and MR2, MR3 and MR4, and the two NOR gates (MQP1, MQP2, MQN1, MQN2 against MBP1, MBP2, MBN1, MBN2) are mirror images about the pair's axis. Their strips are exchanged in the mirror, and so are their jogs.
- Tracks: each net of one side runs next to its mirror net, and every such pair has a supply track above and below it, so both nets of a pair see the same neighbours (doc/design_notes/strongarm_comparator-track-coupling.md).

| Track, top to bottom | Nets |
|---|---|
| shared | tail, CLK, clkb, OUT |
| supply | VDD |
| pairs, each followed by a VSS shield | q_mid and qb_mid, q and qb, dec_n and dec_p, drain_p and drain_n, INP and INN |

The last VSS track is the VSS port. The tracks are 0.4 um wide at a 1.2 um pitch, and the shields are tied at the left edge. Every port is labelled on the left end of its metal 3 track.

## Figures

From `signoff run signoff/strongarm_comparator.toml` on 2026-12-26, 19:26 UTC (SIGNOFF PASS). DRC found no errors in either deck, and LVS matched 31 devices and 6 ports. The run took 163 CPU-seconds, about 5 CPU-seconds for each of the 30 comparator runs.

| Figure | Value |
|---|---|
| area (strongarm_comparator.area_um2) | 118.3 um x 40.3 um, 4,768 um2 |
| wiring (strongarm_comparator.wiring_fF) | 402 fF |
| offset, tt, 10 samples | -2.68 mV to +0.61 mV (mean -0.98, sigma 1.15) |
| offset, ss_cold, 10 samples | -2.56 mV to +1.27 mV (mean -0.66, sigma 1.25) |
| offset, ff_hot, 10 samples | -3.03 mV to +0.25 mV (mean -1.47, sigma 1.07) |
| offset row (magnitude, at most 5 mV) | worst 3.03 mV, ff_hot sample 1 |

The column of MIM plates takes about a quarter of the area. The wiring that Magic extracted on each net, summed over every capacitor on it in build/signoff/strongarm_comparator/netlists/strongarm_comparator.spice, is listed below in fF.

| Net | fF | Net | fF | Net | fF |
|---|---|---|---|---|---|
| drain_p | 27.9 | drain_n | 28.1 | tail | 23.0 |
| dec_n | 28.5 | dec_p | 28.3 | clkb | 27.1 |
| q | 20.6 | qb | 26.2 | CLK | 5.0 |
| q_mid | 3.1 | qb_mid | 3.1 | OUT | 6.4 |
| INP | 29.3 | INN | 125.8 | VDD | 133.7 |

INN carries 96 fF more to VSS than INP, from the routing to the MIM plates. That is 5 % of the plates' 2 pF. qb carries 5.6 fF more than q, because it alone drives the output inverter and its track runs beside OUT.

The same bench on the schematic at tt (`--schematic`, 10 samples) gave -2.52 mV to +3.07 mV, with sigma 1.48 mV. The samples do not pair up one to one with the extracted ones, because the extracted devices come in another order and so take other mismatch draws. With no mismatch, the offset is -0.33 mV at tt, -0.06 mV at ss_cold and -0.84 mV at ff_hot extracted, against +0.02, -0.02 and -0.06 mV on the schematic.

## Comparator bench

benches/strongarm_comparator.sp serves both signoff/strongarm_comparator.toml (the offset row) and signoff/nunitsteer.toml (comparator_held_decision). The inputs sit at 0.5 V, each behind 1 kohm, with 2 pF on INP, and OUT drives a kit buffer. The trip point is found by ten halvings of the input difference over +-20 mV. Each step is one transient of 60 ns from the operating point: a single strobe, with OUT read from the set-reset latch after reset. The result resolves to 0.04 mV, and an offset outside the range prints as 20 mV. A second transient of 500 ns strobes -20, +20, -2 and +2 mV in turn, so the latch turns over at every strobe, and reads each decision after reset for wrong_decisions. A run takes about 5 CPU-seconds, or 6.5 CPU-seconds as one `signoff sim` command at tt. The slow-ramp deck that it replaced took 18 CPU-seconds as the same command.

## DAC benches with the extracted comparator

The table gives the DAC benches that use the comparator, from `signoff sim signoff/nunitsteer.toml BENCH --corner tt --samples 0` on 2026-12-26. The first column was run with the comparator's schematic as it was before the layout (one input device of four fingers a side, C1 on clkb) and the slow-ramp comparator deck. The second was run with the extracted comparator and the bisection deck.

| Bench | Before (schematic) | After (extracted) | CPU-seconds, before and after |
|---|---|---|---|
| comparator | offset_mv 0.030, wrong_decisions 0 | offset_mv -0.332, wrong_decisions 0 | 17.9, 6.5 |
| decision | wrong_decisions 0, input_error_mv 0.0002 | wrong_decisions 0, input_error_mv 0.0002 | 76.5, 86.5 |
| trim | fs_error_pct 0.459, fs_error_untrimmed_pct -0.448, trim_code 13, search_finished 1, unguarded_strobes 0 | fs_error_pct 0.459, fs_error_untrimmed_pct -0.448, trim_code 13, search_finished 1, unguarded_strobes 0 | 178.5, 188.2 |

The bisection deck gave +0.02 mV on the changed schematic, so the shift in the comparator bench comes from the layout (doc/design_notes/strongarm_comparator-track-coupling.md). The decision and trim figures did not move. Both runs took about 10 CPU-seconds more with the extracted comparator. Two simulations ran at a time for both columns, so part of that difference may be load on the machine.
