# VBP settling with eight reference units

## What failed

With eight reference units the full scale drifted by 0.3 % over the 1.6 us of the function bench after the reset trim code was loaded, and the error against the end-point line grew with time to 0.79 LSB at tt. The start-up bench also needed 3 us after the supply ramp.

## Cause

VBP is the gate line of all 271 unit sources, about 60 pF with overlap, and only the reference mirror's transconductance charges it. With eight units at 1.96 uA and 0.24 V of overdrive that is about 130 uS, a time constant near 0.5 us, twice the value the trim sequence assumes. A trial of the SAR search waits 30 cycles (1.5 us), which left up to a fifth of a trim step unsettled after a large trial.

## Fix

The reference mirror has sixteen units, and ITRIM, the trim steps and the reference cascode are doubled with it (31.4 uA at code 14, one step 0.448 uA). The time constant halves and the added power is 28 uW. The OTA loop kept its phase margin (65.9 degrees at tt in the loop bench).
