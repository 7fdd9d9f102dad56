# StrongARM comparator: offset from the track channel

## What failed

The first extracted layout passed DRC and LVS but had an offset of +18.6 mV at tt with no mismatch, and it decided +2 mV wrong. With 10 mismatch samples, `signoff run signoff/strongarm_comparator.toml` (2026-12-26) gave offsets from 6.4 mV to 20 mV at tt, ss_cold and ff_hot, so all 30 were outside the 5 mV row. The schematic gives 0.02 mV at tt.

## Cause

Every route runs on one metal 3 track per net in the channel between the two rows. The tracks were in a plain order, so each net had a neighbour that its mirror net did not have. The extracted coupling (fF) showed it:

| Net pair | Side p | Side n |
|---|---|---|
| pair drain to the other side's latch output | drain_p to dec_p 0.87 | drain_n to dec_n 4.23 |
| latch output to the other side's NOR output | dec_n to qb 0.65 | dec_p to q 5.2 |
| input to tail | INP 3.14 | INN 8.05 |

The drain nodes integrate the input for a few nanoseconds, so a few femtofarads of one-sided coupling to a node that moves the other way is worth millivolts. We first put the nets in an order that was a mirror image about the INP and INN tracks, at a 1.2 um pitch. That left 1.46 mV at tt, because the nets at both ends of the mirrored group still had different neighbours.

## Fix

- Each net of one side runs on the track next to its mirror net (q_mid and qb_mid, q and qb, dec_n and dec_p, drain_p and drain_n, INP and INN). Each such pair has a supply track (VDD or a VSS shield) above and below it, so both nets of a pair see the same neighbours. The shields are tied together at the left edge.
- The nets that both sides share (tail, CLK, clkb, OUT) run above VDD.
- The pair row is ABBA BAAB, and the jogs of each device right of the axis are mirrored, so the two rows are mirror images with the nets exchanged, the taps included.

The offset with no mismatch, from `signoff sim signoff/strongarm_comparator.toml comparator --corner C --samples 0` (2026-12-26, with `--schematic` for the first row):

| Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic | +0.02 mV | -0.02 mV | -0.06 mV |
| extracted, plain track order | +18.6 mV | not run | not run |
| extracted, mirrored pairs between shields | -0.33 mV | -0.06 mV | -0.84 mV |

The figures resolve to 0.04 mV, which is the last step of the bisection. The remaining shift is within the row's margin. The largest capacitance differences left are on q and qb (20.6 fF against 26.2 fF), because qb alone drives the output inverter and its track runs beside OUT, and on INN, which carries 96 fF more to VSS than INP from the routing to the MIM plates. We tried two changes and kept neither:

- 96 fF more on INP in the testbench moved tt only to -0.25 mV and ff_hot to -0.61 mV.
- Side-net drops of equal length (each drop taken on to the far track of its pair) balanced drain_p and drain_n to 0.1 fF, but moved tt to -0.64 mV and ff_hot to -1.04 mV, so that change was reverted.
