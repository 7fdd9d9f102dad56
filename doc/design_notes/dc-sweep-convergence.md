# DC code sweep on operating points

## What failed

The dc bench first swept the code with one `.dc` analysis whose bit sources fed the input buffers. Every step of the sweep fell back to dynamic gmin stepping, about 4 s a point, so the 256 codes would have taken over 15 minutes a run.

## Cause

The sign-off run starts ngspice with HSPICE compatibility (`ngbehavior=hsa`), and in that mode `.dc` solves a full operating point at every point instead of starting from the last solution. A full operating point of the whole DAC needs gmin stepping, so every point paid for it, also where no bit moved. We first blamed the rail-to-rail logic that each step flips in one solve. With the compatibility flags cleared the sweep does continue from the last point, but at tt about one step in seven still falls back to a full operating point, most of them at high codes (dc-sweep-continuation.md).

## Fix

The trim search and the full-scale point for the sizing rules stay operating points. The sweep is one transient with CLK held low, so the latches are transparent. Each code is held for 20 ns (nine output time constants, 100 ns for code 0 after the full-scale step) and read at the end of its window, where the circuit is at that code's operating point. A dc run then takes about 5 minutes on one thread.
