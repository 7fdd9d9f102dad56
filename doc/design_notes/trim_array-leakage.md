# Leakage of the hold switch and control gates at ff_hot

## What failed

In the first cut of power-down and hold, the trim_array bench at ff_hot read 0.38 uA from the block's VDD in power-down (1.3 nA at tt). With HOLD low the hold switch also took 0.41 uA of ITRIM from VDD, 0.84 of a trim step, so the array saw less current than the sinks drew.

## Cause

The hold switch was a pfet_01v8 of W=24 at L=0.15, and the control inverters were minimum length. At ff, 105 C, short-channel leakage dominates. An operating point of single devices at ff_hot gave these off currents per micron of width with 1.19 V across the device, next to the on resistance at ss_cold with the full gate drive:

| pfet_01v8 | Off current at ff_hot | On resistance at ss_cold |
|---|---|---|
| L=0.15 | 25.8 nA/um | 4.7 kohm um |
| L=0.25 | 6.0 pA/um | 7.2 kohm um |
| L=0.35 | 0.36 pA/um | 9.3 kohm um |

Each control inverter with its input high leaked 76 nA, and five of them were in that state in that run (PD, HOLD and code 13).

## Fix

- The hold switch is a pfet_01v8 of W=72 at L=0.25 in eight fingers. It holds VBP 3.6 mV below VDD against ITRIM at code 31 at ss_cold and leaks about 0.4 nA at ff_hot.
- The inverters and the NOR gate run at L=0.35.
- The pfet of the start path's transmission gate is a standard pfet_01v8 at L=0.35. An LVT one leaked 46 nA from the start node into VBC at ff_hot.

The trim_array bench (2026-12-26) then reads 0.17 nA at tt, 0.13 nA at ss_cold and 2.3 nA at ff_hot in power-down.
