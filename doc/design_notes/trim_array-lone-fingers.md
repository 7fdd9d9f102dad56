# Multi-finger devices in the trim array

## What failed

The first VBC start path used one pfet_01v8_lvt of W=12 with nf=8 as its eight copies of the VBC diode, and one nfet_01v8 of 32 fingers as their sink. With HOLD high VBC settled 11 mV below its level with HOLD low (operating points at ff_hot), and the trim_array bench read a VBC step of +5.6 mV at ff_hot and -1.9 mV at ss_cold when HOLD fell.

## Cause

The kit model does not give a finger of an nf > 1 device the current of a lone finger of the same width. Operating points of single devices, with the gate and drain held, gave these per-finger ratios against a lone finger:

| Device | Against | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| nfet_01v8 W=8 L=4 nf=2, VGS 0.6 V | W=4 L=4 nf=1 | 1.062 | 1.113 | |
| nfet_01v8 W=100 L=4 nf=25, VGS 0.6 V | W=4 L=4 nf=1 | 1.062 | 1.126 | 1.022 |
| pfet_01v8_lvt W=12 L=4 nf=8, VSG 0.8 V | W=1.5 L=4 nf=1 | 0.879 | 0.719 | 0.936 |

The VBC diode inside unit_array is a lone finger, so the copies ran at a different current density from it and pulled VBC away from its final level. The previous trim array mixed both kinds: bit 1 and the stacks of bit 0 and the half step were lone fingers, and the other sinks were multi-finger devices.

## Fix

Every sink finger, every finger of the series stacks and every copy of the VBC diode is now an instance of its own with nf=1, so all of them are the same device. The trim_array bench (`signoff sim signoff/nunitsteer.toml trim_array`, 2026-12-26) then reads a VBC step of -0.77 mV at tt, -0.69 mV at ss_cold and -0.88 mV at ff_hot. The nominal full scale did not move. A plain ngspice deck holding both netlists, with ITRIM at the VBP level of a reference unit (2026-12-26), put ITRIM at code 13 within 0.3 % of the previous array's current at its reset code 10 at all three corners. The price is about 130 more instances, which costs parse time in every bench that holds the block.
