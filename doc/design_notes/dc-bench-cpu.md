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

The sweep now holds each code for 16 ns (24 ns where a unary segment turns on, 40 ns for code 0 after the full-scale step), which settles a one-LSB step to 0.01 LSB at ss_cold, and reads the raw time points rather than a 5 ns linearized grid. On the schematic a dc run at tt then took 2.1 minutes through `signoff sim` with INL 0.016 LSB and DNL 0.013 LSB (no mismatch), and 3.6 minutes with the extracted array, where the code sweep alone took 140 s for 33,868 iterations (4.1 ms each).

The sweep tran now runs with `trtol=20 xmu=0.4 chgtol=1e-13`, set in the control block after the operating points, and the bit sources ramp over 1 ns (attempt 9). Through `signoff sim` with `--samples 0` on one core of this machine:

| Corner | CPU before | CPU after | INL before / after (LSB) | DNL before / after (LSB) | Sat margin (mV) | Drain difference (mV) |
|---|---|---|---|---|---|---|
| tt | 136.2 s | 84.9 s | 0.0220 / 0.0154 | 0.0240 / 0.0256 | 178.53 / 178.53 | 0.102 / 0.102 |
| ss_cold | 152.5 s | 113.1 s | 0.0194 / 0.0265 | 0.0195 / 0.0242 | 144.73 / 144.73 | 0.073 / 0.073 |

INL moves by 0.0066 LSB at tt and 0.0071 LSB at ss_cold. Both decks read within about 0.02 LSB of the operating points (attempt 4), so these moves are inside the reading floor of the old deck, and neither deck is accurate to better than that. The sizing figures come from the same operating point and do not change.

## Open

The extracted array costs about 1.6 times the schematic's time for each iteration, most of it in the extra devices. A dc run takes 38 % less CPU at tt and 26 % less at ss_cold, which scales the 3.6 minutes of a CI run at tt to about 2.2 minutes, still over its 1.5 minutes. The item stays in `signoff/pending` until a CI run gives the new figure. The reading floor of 0.02 LSB comes from trapezoidal ringing and from a slow part at high codes that 16 ns windows do not settle. Code orders that flip fewer segments per step were not measured.
