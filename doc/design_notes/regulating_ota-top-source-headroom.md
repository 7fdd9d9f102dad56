# regulating_ota: top sources starved of headroom

## What failed

In the first cut the IBO diode and the two top sources were pfet_01v8_lvt W=4 L=20. At tt the diode needed a VSG of 1.39 V for 5 uA (Vdsat 0.73 V), so IBO sat at 0.41 V, and at ss_cold it would have left the trim-array sink almost no VDS. The top sources had 0.7 V of VDS, which pushed the folding nodes down to 1.10 V.

## Cause

We sized the devices from a square-law estimate of the LVT PMOS transconductance factor that was about three times the simulated one.

## Fix

The diode and the top sources are now W=30 L=20 (nf=5), with a Vdsat of 0.24 to 0.38 V over the corners. IBO sits at 0.63 / 0.95 / 1.28 V at ss_cold / tt / ff_hot. The 600 um2 of gate keeps their share of the input offset near 0.3 mV at one sigma. The VCP diode was widened to W=3 L=1, so the top sources keep 70 to 90 mV above Vdsat and the output cascode still has 0.115 V to spare at ff_hot, where VREG is highest (1.24 V).
