# dc bench run time

## What failed

A dc run took about 5 minutes on one thread on the schematic, against 1.5 minutes in the CPU budget, and the dc rows take 30 runs (ten samples at three corners). With the extracted array the same deck would take longer still, because the extracted netlist holds every cascode unit and the 141 dummy devices (685 devices against 293 in the schematic).

## Cause

We profiled the deck with `rusage` after each step (tt, no mismatch, one thread). The trim search and the probe took 13 s. The code sweep took the rest, and its time points cluster on the code edges rather than on the settled tails. Each edge passes the input buffers, the decoder's delay gates, the decoder, the latch, the driver and the switch, and took about 55 time points when the bits came from a digital source through a dac_bridge.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | Windows of 12 ns in place of 20 ns, first 47 codes | 3,008 time points against 3,353, so 10 % fewer. The edges set the cost, not the tails |
| 2 | trtol 20 and 50, itl4 30 and 60, method gear | The same 3,008 time points and 13,446 iterations with trtol and itl4; gear took 4,704 points. No gain |
| 3 | The bits from plain PWL sources into the same kit buffers, in place of the digital source and bridge | 457 time points and 2,061 iterations against 1,188 and 5,236 over the same 13 codes. The event-driven bridge had forced extra points and rejected steps on every code step |
| 4 | Reference readings: every window 64 ns, and operating points at 18 codes (0 to 5, 12, 13, 127, 128, 200, 240 to 242, 248, 250, 254, 255) | The deck of attempt 3 reads within 0.022 LSB of the operating points at tt and 0.020 LSB at ss_cold. In the settled tails the output alternates by 0.02 LSB from one time point to the next (trapezoidal ringing), and at high codes a slow part leaves ioutp about 0.01 LSB low. The 64 ns windows still read within 0.014 LSB. This floor holds for every attempt below |
| 5 | `bypass=1`, first 64 codes | Transient 18.0 s against 27.7 s at tt, but on the full sweep INL 1.44 LSB at tt and 2.54 LSB at ss_cold, from levels that drift by LSBs. Rejected |
| 6 | One option at a time, first 64 codes at tt (transient 27.7 s) | `method=gear` 33.3 s, `trtol=20` 24.2 s, `xmu=0.4` 25.4 s, 1 ns bit edges 27.0 s, tmax 20 ns 26.1 s, `rshunt=1e12` 25.7 s (no fewer iterations) |
| 7 | `xmu=0.3 trtol=20 chgtol=1e-13`, 1 ns edges, tmax 20 ns | Transient 80.8 s at tt and 86.8 s at ss_cold against 123.3 s and 121.1 s, but INL 0.034 LSB at ss_cold and 0.042 LSB from the operating points, because the tails are read between points up to 16 ns apart. Rejected |
| 8 | `trtol=20 chgtol=1e-13` with plain trapezoidal integration, 1 ns edges | Up to 0.82 LSB from the operating points at tt (ioutn), from undamped ringing. Rejected |
| 9 | `trtol=20 xmu=0.4 chgtol=1e-13` for the sweep only, 1 ns edges | Transient 66.9 s at tt and 85.9 s at ss_cold, 3,378 and 3,625 time points against 6,601 and 7,105, no rejected steps at tt. Within 0.022 LSB (tt) and 0.017 LSB (ss_cold) of the operating points, the floor of attempt 4. Adopted |
| 10 | Attempt 9 with a breakpoint 1 ns before each window end (one backward-Euler step) and the level read at the window boundary | Transient 68 s at tt with 4,528 time points, and no closer to the operating points (0.019 LSB). Not adopted |
| 11 | Attempt 9 with `trtol=50` | No faster at ss_cold (25,685 iterations) and INL 0.049 LSB there. Rejected |
| 12 | Time stamps in the control block, extracted array, tt | The search's eight operating points took 36 s and sourcing the probe's 3,477 lines 60 s. The probe's device lookups slow down with every plot that is kept, and the search leaves seven. With one plot the same probe took 1.1 s. `destroy all` before the full-scale operating point. Adopted |
| 13 | A DC continuation of the code, with the HSPICE compatibility of `.dc` turned off for the sweep (dc-sweep-continuation.md) | Within 0.0002 LSB of the operating points at tt and ss_cold on the schematic, but the sweep took 278 s at tt (41 points solved as full operating points) against 99 s for the transient, and 79 s at ss_cold. Rejected |
| 14 | The transient in serpentine order (the binary bits in Gray order within each unary level, the unary levels in order) | The same 3,378 time points at tt on the schematic and 2 % fewer iterations. INL 0.014 LSB at tt and 0.082 LSB at ss_cold, because the 8 and 16 LSB steps do not settle in 16 ns. Rejected |
| 15 | Bit edges of 2 ns and 4 ns | 15 % and 23 % fewer time points at tt on the schematic (2,865 and 2,609 against 3,378), and INL within 0.001 LSB of the committed deck there. At ss_cold INL 0.029 and 0.046 LSB against 0.013, because the logic edge comes later in the window. Rejected |
| 16 | Bit sources as B-source tables of time, which set no breakpoints, and one breakpoint source at every window start | 21 % fewer iterations at tt on the schematic (14,860 against 18,865). ioutp reads up to 0.06 LSB high where bit 3 rises within a unary level (INL 0.063 LSB), because the edge is crossed in one 1 ns step. With smooth (tanh) edges and no breakpoint source the first 48 codes read up to 0.55 LSB off. Note that a B-source table extends its last segment past its last point, so each table must end on a flat segment. Rejected |
| 17 | The supply level for the trim bits read as `@vdd[dc]` in place of a first operating point, and `option noopiter` before the search, because every operating point fell back to gmin stepping after its direct Newton attempt failed | Paired runs at ss_cold on the extracted array, no mismatch, two at a time on a shared machine (2026-12-26, `signoff sim build/study/dc_pair.toml`): 234.5 s of user CPU against 243.4 s, 3.7 % less, with every printed figure the same to the last digit (post.log identical, trim code 9, INL 0.0521 LSB). Adopted |

The sweep now holds each code for 16 ns (24 ns where a unary segment turns on, 40 ns for code 0 after the full-scale step), which settles a one-LSB step to 0.01 LSB at ss_cold, and reads the raw time points rather than a 5 ns linearized grid. On the schematic a dc run at tt then took 2.1 minutes through `signoff sim` with INL 0.016 LSB and DNL 0.013 LSB (no mismatch), and 3.6 minutes with the extracted array, where the code sweep alone took 140 s for 33,868 iterations (4.1 ms each).

The sweep tran now runs with `trtol=20 xmu=0.4 chgtol=1e-13`, set in the control block after the operating points, and the bit sources ramp over 1 ns (attempt 9). Through `signoff sim` with `--samples 0` on one core of this machine:

| Corner | CPU before | CPU after | INL before / after (LSB) | DNL before / after (LSB) | Sat margin (mV) | Drain difference (mV) |
|---|---|---|---|---|---|---|
| tt | 136.2 s | 84.9 s | 0.0220 / 0.0154 | 0.0240 / 0.0256 | 178.53 / 178.53 | 0.102 / 0.102 |
| ss_cold | 152.5 s | 113.1 s | 0.0194 / 0.0265 | 0.0195 / 0.0242 | 144.73 / 144.73 | 0.073 / 0.073 |

INL moves by 0.0066 LSB at tt and 0.0071 LSB at ss_cold. Both decks read within about 0.02 LSB of the operating points (attempt 4), so these moves are inside the reading floor of the old deck, and neither deck is accurate to better than that. The sizing figures come from the same operating point and do not change.

Before the full-scale operating point the deck now drops the search's plots with `destroy all` (attempt 12). The search, the full-scale operating point and the sweep are unchanged. We ran the committed deck and the new one side by side on the deck that `signoff sim` wrote, with ngspice started by hand (the same init file, one thread each, two runs at a time, 2026-12-26). The machine was shared with other runs (load 3.5 to 5), so the sweep's transient, which takes the same iterations in both decks, varied by up to 10 s between the two. The mismatch rows are sample 1 of `--samples 2`.

| Run | User CPU before | User CPU after | Wall time outside the analyses before the sweep, before / after | INL / DNL (LSB) | Sat margin (mV) | Drain difference (mV) |
|---|---|---|---|---|---|---|
| tt, schematic | 99.0 s | 85.7 s | 8.7 / 4.2 s | 0.0041 / 0.0023 | 172.37 | 0.102 |
| ss_cold, schematic | 160.8 s | 159.4 s | 23.4 / 4.1 s | 0.0132 / 0.0189 | 139.79 | 0.368 |
| tt, extracted | 206.7 s | 180.2 s | 44.2 / 6.6 s | 0.0155 / 0.0256 | 172.92 | 0.102 |
| ss_cold, extracted | 239.2 s | 193.5 s | 46.0 / 5.2 s | 0.0281 / 0.0243 | 140.19 | 0.070 |
| tt, extracted, sample 1 | 221.6 s | 175.2 s | 45.7 / 6.3 s | 0.1332 / 0.0855 | 172.27 | 1.579 |
| ss_cold, extracted, sample 1 | 327.0 s | 283.1 s | 60.0 / 8.3 s | 0.1609 / 0.0981 | 139.70 | 1.533 |

The trim codes (13 at tt, 9 at ss_cold), the figures and every value of the probe are the same in both decks to the last digit, and no simulator option changed. Through `signoff sim signoff/nunitsteer.toml dc --corner tt --samples 0` the new deck took 195 s of user CPU with the extracted array.

## Open

A dc run on the extracted array still takes 180 s to 195 s of CPU on this machine at tt and ss_cold without mismatch, against 1.5 minutes, and the sweep's transient is now about three quarters of it. Scaled by the ratio of the paired runs on the extracted array (0.79 to 0.87), the 2.62 minutes of the last CI run become about 2.1 to 2.3 minutes. The item stays in `signoff/pending` until a CI run gives the new figure.

The cost of a window is set by the breakpoints of its bit edges. After each breakpoint the step starts again near a tenth of the last one and doubles, so a window takes 13 time points, 10 of them in its first 4 ns, and the truncation error does not limit it at `trtol=20`. Moving or removing those breakpoints (attempts 15 and 16) saves up to 21 % of the iterations but moves the readings beyond the floor at ss_cold or at the bit-3 edges. The trim search's eight operating points, each with gmin stepping (about 4 s each on the extracted array), are kept as they are because they decide the trim code.

The reading floor of 0.02 LSB comes from trapezoidal ringing and from a slow part at high codes that 16 ns windows do not settle. The continuation (attempt 13) shows the schematic DAC linear to 0.0002 LSB without mismatch, so the transient's INL of 0.004 LSB (tt) and 0.013 LSB (ss_cold) on the schematic is reading error.
