* nunitsteer at the model's 16 codes, CLK low
* measure/model_bench.py includes this after the corner's header, the blocks' netlists and the
* code sources d0s..d7s, and reads each code at the end of its window.

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xvref vref vss reference_source

* CODE
xd0 d0s d0 vdd vss drive
xd1 d1s d1 vdd vss drive
xd2 d2s d2 vdd vss drive
xd3 d3s d3 vdd vss drive
xd4 d4s d4 vdd vss drive
xd5 d5s d5 vdd vss drive
xd6 d6s d6 vdd vss drive
xd7 d7s d7 vdd vss drive

* TRIM CODE from t0s..t4s, which the model bench sets to the reset code for the 16 codes and then
* to each end of the range at code 255; CLK low
xt0 t0s trim0 vdd vss drive
xt1 t1s trim1 vdd vss drive
xt2 t2s trim2 vdd vss drive
xt3 t3s trim3 vdd vss drive
xt4 t4s trim4 vdd vss drive
xsearch vss search vdd vss drive
xtrial vss trial vdd vss drive
xpd vss pd vdd vss drive
xhold vss hold vdd vss drive
xcmpclk vss cmp_clk vdd vss drive
xcmpout cmp_out cmp_load vdd vss drive
xclk vss clk vdd vss drive

xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out
+ iref vref ioutp ioutn nunitsteer
xloadp ioutp vss output_load
xloadn ioutn vss output_load

.save v(ioutp) v(ioutn)
