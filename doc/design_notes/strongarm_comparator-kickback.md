# StrongARM comparator: kickback on VREF

## What failed

The first netlist decided 0 for every input at tt, including +20 mV. At the rising
clock edge the tail node of the PMOS input pair jumps from about 0.8 V to 1.4 V, and the
pair's channels form. The gate charge that this takes flows through the source impedance
of each input. INP sits on the DAC output (1 kohm || 2 pF) and moved by about 30 mV. INN
had only the 1 kohm from the reference and moved by about 140 mV, so INN looked far above
INP for the whole integration phase.

## Cause

The input pair is large (it sets the offset), so its gate charge at the edge is a few
hundred fC. The kickback itself is common mode. It turns into a differential error only
because the two inputs have different source impedances.

## Fix

We placed a 2 pF MIM (W=30 L=33) from INN to VSS inside the comparator, which gives INN the
same 1 kohm || 2 pF as INP. The kickback is then common mode and the nominal offset at the
three corners is below 0.1 mV.

The fix holds only while the reference path is about 1 kohm, like the DAC load. A much
stiffer or much softer VREF source brings the offset back, so the top level must keep the
two source impedances matched.
