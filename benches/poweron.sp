* nunitsteer poweron: supply ramp, reset released 0.1 us after it with trim_start high, the search
.include spice/nunitsteer.spice
.include benches/fixtures.sp

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
iref vdd iref 10u
xvref vref vss reference_source

* CLOCK: 20 MHz from the start of the ramp, its buffer on the ramping supply
vclk clks 0 pulse(0 {vdd} 20n 100p 100p 24.9n 50n)
xclk clks clk vdd vss drive

* CONTROL LOGIC
astim [rst_n trim_start c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source(input_file="$ROOT/build/poweron.stim")
aclk [clk] [clk_d] logic_in
acmp [cmp_load] [cmp_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [clk_d rst_n c7 c6 c5 c4 c3 c2 c1 c0 trim_start cmp_d] [q7 q6 q5 q4 q3 q2 q1 q0 qt4 qt3 qt2 qt1 qt0 qsearch qlatch qcmpclk qdone] null nunitsteer_ctrl
.model nunitsteer_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nunitsteer_ctrl.vvp"] delay=300p
aout [q7 q6 q5 q4 q3 q2 q1 q0 qt4 qt3 qt2 qt1 qt0 qsearch qcmpclk qdone] [b7 b6 b5 b4 b3 b2 b1 b0 bt4 bt3 bt2 bt1 bt0 bsearch bcmpclk trim_done] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

xd0 b0 d0 vdd vss drive
xd1 b1 d1 vdd vss drive
xd2 b2 d2 vdd vss drive
xd3 b3 d3 vdd vss drive
xd4 b4 d4 vdd vss drive
xd5 b5 d5 vdd vss drive
xd6 b6 d6 vdd vss drive
xd7 b7 d7 vdd vss drive
xt0 bt0 trim0 vdd vss drive
xt1 bt1 trim1 vdd vss drive
xt2 bt2 trim2 vdd vss drive
xt3 bt3 trim3 vdd vss drive
xt4 bt4 trim4 vdd vss drive
xsearch bsearch search vdd vss drive
xcmpclk bcmpclk cmp_clk vdd vss drive
xcmpout cmp_out cmp_load vdd vss drive

xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search cmp_clk cmp_out
+ iref vref ioutp ioutn nunitsteer
xloadp ioutp vss output_load
xloadn ioutn vss output_load

.control
save v(ioutp) v(trim_done) v(bt4) v(bt3) v(bt2) v(bt1) v(bt0) v(xdut.vbc) v(xdut.vbp) v(xdut.xa) v(xdut.xr) v(xdut.vreg)
tran 10n 5.8u uic
write wave.raw
meas tran full_scale_v find v(ioutp) at=5.8u
meas tran peak_v max v(ioutp)
meas tran trim_done_v find v(trim_done) at=5.8u
let code = 16*(v(bt4) gt 0.9) + 8*(v(bt3) gt 0.9) + 4*(v(bt2) gt 0.9) + 2*(v(bt1) gt 0.9) + (v(bt0) gt 0.9)
meas tran trim_code find code at=5.8u
let error = 100 * abs(full_scale_v / 0.5 - 1)
echo "fs_error_pct = $&error"
echo "trim_code = $&trim_code"
echo "trim_done_v = $&trim_done_v"
echo "peak_v = $&peak_v"
.endc
.end
