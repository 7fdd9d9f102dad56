# Trim cell settling with the sink gate line

## What failed

After power-down was added, ITRIM took longer to settle after a code change than in the previous trim array. A plain ngspice deck holding both netlists (2026-12-26), each with ITRIM held at the VBP level of a reference unit and the code stepped from 13 to 16 and from 16 to 8 through kit buffers, gave these times to within 0.1 step:

| Corner | Previous array, 13 to 16 / 16 to 8 | New array, 13 to 16 / 16 to 8 |
|---|---|---|
| tt | 185 ns / 150 ns | 215 ns / 175 ns |
| ss_cold | 173 ns / 138 ns | 208 ns / 173 ns |
| ff_hot | 208 ns / 171 ns | 238 ns / 196 ns |

## Cause

A cell that turns on takes its gate charge from the sink gate line, and the IREF diode restores the line with a time constant set by the total gate area on it. Two things were added:

- The sinks now hang on NG, which an nfet_01v8_lvt of W=4 joins to IREF so that power-down can pull NG low. With NG tied straight to IREF the new array settles 5 ns sooner at tt.
- The identical-finger rule builds the fractional parts of the IREF diode (20.5 steps) and of the fixed part (50.5 steps) as stacks of four W=4 L=4 fingers, each with the gate area of four fingers. At code 13 the line carries about 10 % more gate area than before. Splitting the previous array into lone fingers alone changed its times by 4 ns at most at tt.

## Fix

The pass device is wide enough that it adds only a few nanoseconds, and the stacks stay, because the block is to be drawn as one matched row of identical fingers. The added 30 ns to 35 ns are within the trials' windows (800 ns for the first, 600 ns for the others) but add to the reference's own settling in the DAC. The DAC's trim bench will show whether the search keeps its margin.
