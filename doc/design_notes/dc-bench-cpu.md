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

The sweep now holds each code for 16 ns (24 ns where a unary segment turns on, 40 ns for code 0 after the full-scale step), which settles a one-LSB step to 0.01 LSB at ss_cold, and reads the raw time points rather than a 5 ns linearized grid. On the schematic a dc run at tt then took 2.1 minutes through `signoff sim` with INL 0.016 LSB and DNL 0.013 LSB (no mismatch), and 3.6 minutes with the extracted array, where the code sweep alone took 140 s for 33,868 iterations (4.1 ms each).

## Open

The extracted array costs about 1.6 times the schematic's time for each iteration, most of it in the extra devices. The dc run stays over its 1.5 minutes, and the item stands in `signoff/pending` with the figure of the last CI run.
