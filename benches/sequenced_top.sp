* nunitsteer with its control logic sequencing the start: CLK runs at the DAC from the start of the
* run. The deck that includes this supplies vdd, iref, the clock source clks, the digital rst_n,
* trim_start, power_down and c7..c0, and pd and hold from the logic's bpd and bhold.
* vdac carries the DAC's own supply current, apart from the bench's buffers.

vss vss 0 0
vdac vdd vdd_dac 0
xvref vref vss reference_source
xclk clks clk vdd vss drive
xmacroclk clks macro_clk vdd vss drive
* the logic image with the waits of the product; the delay stands for the clock-to-output time of
* the register's kit flip-flops
.model nunitsteer_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nunitsteer_ctrl.vvp"] delay=300p
.include benches/control_logic.sp
