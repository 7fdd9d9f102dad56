* nunitsteer driven by its control logic: the DAC, the logic in d_cosim, bridges, buffers and loads
* The deck that includes this supplies rst_n, trim_start and c7..c0 as digital nodes.

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xvref vref vss reference_source

* CLOCK: 20 MHz, rising edges at 20 ns + k 50 ns from 1970 ns on (measure/stimulus.py), held low
* before that, so the reference settles to the reset trim code at little cost
vclk clks 0 pulse(0 {vdd} 1970n 100p 100p 24.9n 50n)
xclk clks clk vdd vss drive

* CONTROL LOGIC
aclk [clk] [clk_d] logic_in
acmp [cmp_load] [cmp_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [clk_d rst_n c7 c6 c5 c4 c3 c2 c1 c0 trim_start cmp_d] [q7 q6 q5 q4 q3 q2 q1 q0 qt4 qt3 qt2 qt1 qt0 qsearch qlatch qcmpclk qdone] null nunitsteer_ctrl
* the delay stands for the clock-to-output time of the register's kit flip-flops
.model nunitsteer_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nunitsteer_ctrl.vvp"] delay=300p
aout [q7 q6 q5 q4 q3 q2 q1 q0 qt4 qt3 qt2 qt1 qt0 qsearch qcmpclk qdone] [b7 b6 b5 b4 b3 b2 b1 b0 bt4 bt3 bt2 bt1 bt0 bsearch bcmpclk trim_done] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* kit buffers give the analog blocks real edges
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

* DAC AND LOADS
xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search cmp_clk cmp_out
+ iref vref ioutp ioutn nunitsteer
xloadp ioutp vss output_load
xloadn ioutn vss output_load
