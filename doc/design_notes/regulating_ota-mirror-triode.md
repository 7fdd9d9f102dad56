# regulating_ota: folded mirror in triode

## What failed

With the folded-cascode mirror at W=2 L=10 and 2 uA, its Vdsat was 0.30 V at tt and 0.38 V at ff_hot, while VCN gave it only 0.15 V of VDS. The mirror ran in triode, the loop gain fell to 52 dB at ff_hot, and the mirror pole (about 4 MHz, from 8.7 uS into two 0.14 pF gates) cut the phase margin to 55 degrees at tt.

## Fix

- The mirror devices are W=6 L=9, with a Vdsat of 0.12 to 0.18 V. Their 54 um2 keeps their offset share near 0.23 mV at one sigma.
- The VCN diode is nfet_01v8 W=1 L=12 at 0.83 uA. Its high current density gives the mirror about twice its overdrive as VDS, 0.23 to 0.29 V over the corners.

Loop gain is now 60 to 73 dB and the phase margin 66 to 69 degrees at the three corners. The output floor is about 0.31 V at ss_cold, 0.18 V below VREG.
