# regulating_ota: VREG overshoot after HOLD

## What we see

When HOLD falls, VBP comes down from VDD on ITRIM and the units start to conduct 0.8 to 1 us later. Until then XR sits above XA, so the OTA sinks its output current and VREG dips about 0.1 V below VSS. VREG then slews up at 1.1 to 1.4 V/us and overshoots its level before the loop settles. In the block bench (`signoff sim signoff/nunitsteer.toml regulating_ota`, 2026-12-26):

| Corner | VREG level (V) | VREG overshoot (mV) | VREG within 10 mV (us after HOLD) | XR within 10 mV of XA (us) | centre segment overshoot (% of its current) |
|---|---|---|---|---|---|
| tt | 0.798 | 83 | 2.96 | 1.94 | 0.11 |
| ss_cold | 0.496 | 68 | 2.51 | 1.49 | 0.13 |
| ff_hot | 1.116 | 85 | 3.41 | 2.45 | 1.49 |

The output stays within the 2 % overshoot budget at every corner, with the least margin at ff_hot.

## Cause

The tail (6 uA) is larger than a top source (5 uA). While the OTA slews up, M_INP takes the whole tail and pulls FOLDP down to the tail node, so M_CASP turns off and MIRROR falls 0.15 to 0.28 V below its level, which nearly turns the output sink off. Once XR reaches XA, FOLDP and then the 0.6 pF of mirror gates must charge again before the sink takes over, and for 60 to 80 ns VREG keeps rising at the slew rate.

## Open

Clamping FOLDP or MIRROR would need a level within about 50 mV of its normal value at every corner, so it would load the folding nodes in normal operation. A top current above the tail would remove the collapse but changes the bias, gain and offset of the regulation loop. We leave the OTA as it is and check the output overshoot on the whole DAC once trim_array drives HOLD.

On the whole DAC, in the two-core CI run of commit f2d768c (2026-12-26, 05:35 to 07:06 UTC), the largest output overshoot after the supply ramp was 0.65 % (tt), 0.74 % (ss_cold) and 1.21 % (ff_hot) of full scale, and after a wake from power-down 0.15 %, 0.10 % and 1.08 %, all within the 2 % rows.
