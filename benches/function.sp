* nunitsteer function: 32 clocked codes through the control logic
.include spice/nunitsteer.spice
.include benches/fixtures.sp
.include benches/clocked_top.sp

astim [rst_n trim_start power_down c7 c6 c5 c4 c3 c2 c1 c0] codes
xmacroclk clks macro_clk vdd vss drive
xclk clks clk vdd vss drive

* CLOCK: held low until 1970 ns, so the reference settles from the operating point to the reset
* trim code at little cost
vclk clks 0 pulse(0 {vdd} 1970n 100p 100p 24.9n 50n)
* the logic image with the waits of the product; the delay stands for the clock-to-output time of
* the register's kit flip-flops
.model nunitsteer_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nunitsteer_ctrl.vvp"] delay=300p
.model codes d_source(input_file="$ROOT/build/function.stim")

.control
* XSPICE sets trtol to 1 in any deck with A devices; xtrtol gives back the analog default of 7,
* which left the startup, poweron and function figures as they were and halved the run time
* (doc/design_notes/sequence-bench-cpu.md).
set xtrtol=7
tran 5n 3.7u
linearize v(ioutp) v(ioutn)
write wave.raw v(ioutp) v(ioutn)
.endc
.end
