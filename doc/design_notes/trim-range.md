# Trim range short of the slow, cold, low-resistor crossing

## What failed

With ITRIM at 31.4 uA x (56 + code) / 70 the range ran from 0.80 to 1.24 of nominal. At ss, -40 C, 1.62 V with low resistors and capacitors, the dc bench's operating-point search ended at code 31, and full scale stayed 1.25 % below 0.5 V before any mismatch.

## Cause

The range was centred on the typical corner, with 14 codes below nominal and 17 above. The load resistor alone spans about -17 % to +19 % over its corners and temperature, and the current side adds to the low end: the slow process at -40 C and the low supply gives about 4 % less full scale than the fast process at high supply. Full scale at the reset code, from operating points at every code on the old array, was:

| Crossing | Full scale at code 14 | Needed ITRIM against nominal |
|---|---|---|
| ss, -40 C, 1.62 V, res/cap low | 0.399 V | 1.253 |
| ff, 105 C, 1.62 V, res/cap low | 0.445 V | 1.125 |
| ff_hot | 0.454 V | 1.102 |
| tt | 0.497 V | 1.006 |
| ss_cold | 0.532 V | 0.940 |
| ff, -40 C, 1.98 V, res/cap high | 0.555 V | 0.901 |

The range needed is therefore 0.90 to 1.25 of nominal before mismatch, while the old range ended at 1.24 (code 31) and had six codes to spare at the bottom. Five mismatch samples at the slow, cold, low-resistor crossing put the sigma of full scale at 0.32 %, so mismatch moves a crossing by about 0.6 of a step at three sigma.

## Fix

The nominal code moved down to 10 and the step grew to 1/64 of nominal ITRIM (0.490 uA, 1.56 % of full scale). ITRIM is now 31.4 uA x (54 + code) / 64, and codes 0 to 31 span 0.84 to 1.33 of nominal. The fixed part is 53.5 steps. The sinks keep their current density (W=2 L=4 a step), so the headroom they need on VBP is unchanged.

The half step grew from 0.71 % to 0.78 % of full scale, so the trimmed budget is 0.78 % + 1.2 % (comparator offset) + 0.1 % (settling) = 2.1 % against the 3 % limit.

The dc bench's operating-point search on the new array (`signoff sim` of the dc bench at each crossing, schematic netlists, no mismatch) found:

| Crossing | trim_code |
|---|---|
| ss, -40 C, 1.62 V, res/cap low | 26 |
| ff, 105 C, 1.62 V, res/cap low | 18 |
| ff_hot | 17 |
| tt | 10 |
| ss_cold | 6 |
| ff, -40 C, 1.98 V, res/cap high | 4 |

Every crossing lies at least three codes inside codes 1 to 30, several times the three-sigma mismatch spread.

The trim bench with mismatch (fixed seeds, with the 74-cycle search) found these codes and full-scale errors:

| Corner | Samples | trim_code | fs_error_pct | fs_error_untrimmed_pct |
|---|---|---|---|---|
| ss_cold | 5 | 5 to 6 | 0.27 to 1.45 | +6.2 to +7.2 |
| ss, -40 C, 1.62 V, res/cap low | 4 | 26 to 27 | 0.31 to 0.69 | -20.3 to -19.5 |
| ff, -40 C, 1.98 V, res/cap high | 2 | 4 | 0.26 to 0.28 | +10.7 to +10.9 |

Every search finished (search_finished = 1).
