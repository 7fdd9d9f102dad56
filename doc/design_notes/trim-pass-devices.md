# Trim cells settling for microseconds at ss_cold

## What failed

In the first whole sign-off run, the trim bench at ss_cold chose codes 16, 28 and 30 in three of five mismatch samples where about 10 was right, leaving up to 15.8 % of full-scale error, and the function bench at ss_cold missed by 3.95 LSB. The untrimmed full scale read 0.39 V to 0.53 V across samples.

## Cause

The gate line of the trim sinks (NG) was fed from the IREF diode through an always-on nfet_01v8, and each switched cell's gate through another nfet_01v8 pass device, all with their gates at VDD. At ss_cold, 1.62 V and -40 C, these pass 0.67 V with about 0.1 V of overdrive after body effect, so their on-resistance is in the megohms. The sink gates (about 8 pF) then took several microseconds to follow, and ITRIM on the trim array alone moved from 20.6 uA to 30.1 uA over 5 us after a code change. A trial of the search waits 1.5 us, so the comparator judged a full scale that was still rising.

## Fix

- The fixed sinks (ITRIM's 55.5 steps, IBO and IBC) take their gates straight from the IREF diode. No current flows in a gate path, so the series device added nothing to matching.
- The cell pass devices are nfet_01v8_lvt, W=1 L=0.15.

ITRIM on the trim array alone at ss_cold then reaches 29.77 uA within 0.5 us of a code change and moves by 0.3 % more over the next 4.4 us.
