# Start of the sequence benches

## What failed

- The first startup run at ff_hot (2026-12-26) stopped 5 ns into the supply ramp with "Error: time reversal (4.999e-09->4.899457995e-09) in Icarus Shim VPI", and printed no figure.
- The first powerdown runs printed a power-down current of -0.0086 uA at tt and -1.74 uA at ff_hot.

## Cause

- The stimulus raised rst_n at the start and pulled it low at 5 ns, so that the logic would see the edge of its asynchronous reset. At 5 ns the supply ramp and the uic start move every node, ngspice rejected a time step after d_cosim had already advanced Icarus to the event, and d_cosim cannot take a step back.
- The bench reads the DAC's supply current through vdac, a zero-volt source from the supply node to the DAC's VDD. ngspice counts a source's current positive into its first node, so the DAC's draw is +i(vdac), and the post had turned its sign.

## Fix

- The startup, poweron and powerdown stimuli hold rst_n low from the start of the run. Icarus applies the asynchronous reset on that first value, and every output of the logic was known from the first clock edge in the runs since.
- The powerdown bench reads +i(vdac). At tt the DAC then draws 0.006 uA in power-down, and 1.74 uA at ff_hot, where the limit does not apply.
