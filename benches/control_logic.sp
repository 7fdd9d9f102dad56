* nunitsteer_ctrl in d_cosim, its bridges, and kit buffers that give the DAC real edges
* The deck that includes this supplies the analog clk and the digital rst_n, trim_start, power_down
* and c7..c0 and the logic's .model, joins pd and hold to the DAC or holds them low, and feeds the
* DAC's supply vdd_dac.

aclk [clk] [clk_d] logic_in
acmp [cmp_load] [cmp_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
actrl [clk_d rst_n c7 c6 c5 c4 c3 c2 c1 c0 trim_start power_down cmp_d]
+ [q7 q6 q5 q4 q3 q2 q1 q0 qt4 qt3 qt2 qt1 qt0 qsearch qtrial qpd qhold qlatch qcmpclk qdone qsaturated qready]
+ null nunitsteer_ctrl
aout [q7 q6 q5 q4 q3 q2 q1 q0 qt4 qt3 qt2 qt1 qt0 qsearch qtrial qpd qhold qcmpclk qdone qsaturated qready]
+ [b7 b6 b5 b4 b3 b2 b1 b0 bt4 bt3 bt2 bt1 bt0 bsearch btrial bpd bhold bcmpclk trim_done trim_saturated ready]
+ logic_out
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
xtrial btrial trial vdd vss drive
xcmpclk bcmpclk cmp_clk vdd vss drive
xcmpout cmp_out cmp_load vdd vss drive

xdut vdd_dac vss macro_clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out
+ iref vref ioutp ioutn nunitsteer
xloadp ioutp vss output_load
xloadn ioutn vss output_load
