# Latch clock against the code register: hold race

## What failed

The first clocked run of the whole DAC (function bench, tt) showed the three binary segments of weight 2, 4 and 8 moving about 14 LSB while CLK was still high, before the falling edge that should open the latches. The error against the end-point line reached 61 LSB.

## Cause

The code register and the latch clock share the rising CLK edge. The code left the register, passed the input buffers and reached the latch inputs about 0.4 ns after the edge, while the latch clock, through the input clock buffer, the clock-gate cell and the clock tree, crossed mid-supply only 0.5 ns after it. The latches were still transparent when the new code arrived. The bench also modelled the register with a clock-to-output delay of 10 ps, which hid nothing but made the race certain.

## Fix

- Every decoder input passes a kit delay gate (dlygate4sd3_1) before any logic, so the code reaches the latches well after they have closed. The decoder still settles within the 25 ns of CLK high.
- The benches give the register a clock-to-output delay of 300 ps. That is slower than the kit flip-flop of the control logic at the fast corners, where the hold margin is therefore less than these benches show (doc/datasheet.md, Timing).

The function bench then measured 0.0005 LSB at tt.

The delay gates were later replaced by clkdlybuf4s50_1, because the ss model of dlygate4sd3_1 made it conduct in power-down and run faster at ss_cold than at tt (doc/design_notes/thermometer_decoder-delay-cells.md).
