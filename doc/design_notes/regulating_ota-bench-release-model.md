# regulating_ota: false VREG overshoot in the block bench

## What failed

The first HOLD release in benches/regulating_ota.sp sent VREG 0.24 V above its level at tt before the loop took it back, and XR went 150 mV above XA. In the array the same release peaks about 80 mV above the level.

## Cause

The bench still modelled the reference from before it was doubled to sixteen units: eight units, a W=80 cascode, half of ITRIM and 0.5 pF on XR. XA was an ideal source at VDD - 0.35 V, ready from the first nanosecond. In the array XA sits near 0.9 V while the units are off, so the OTA only starts to raise VREG once VBP has come down far enough for the units to conduct. With XA already at its level, the OTA raised VREG while VBP was still near VDD. The reference cascode cut off, XR floated below XA, and the OTA kept VREG rising until the units came on.

## Fix

The bench now models the array around the OTA at full size:

- sixteen reference units and the W=160 reference cascode, with ITRIM at 31.4 uA
- the centre segment (sixteen units, its W=160 cascode on VBC, and a 28 kohm load as seen from CD), so that XA comes from transistors
- the VBC diode on 4 uA
- the gate loads of the other 240 units on VBP and of the other cascodes on VBC
- the extracted wiring capacitance of XR, XA and VBP (245 fF, 157 fF and 1.65 pF)

The operating point and loop gain now agree with the loop bench on the extracted array. Figures from `signoff sim signoff/nunitsteer.toml regulating_ota` and `... loop`, 2026-12-26:

| Corner | VREG, block bench (V) | VREG, loop bench (V) | Phase margin, block bench (deg) | Phase margin, loop bench (deg) |
|---|---|---|---|---|
| tt | 0.798 | 0.797 | 64.0 | 65.1 |
| ss_cold | 0.496 | 0.502 | 66.0 | 66.9 |
| ff_hot | 1.116 | 1.109 | 62.1 | 63.4 |

The centre segment's current through vsegment stands in for the DAC output during the release.
