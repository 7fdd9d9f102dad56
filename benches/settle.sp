* nunitsteer settle: full-scale step up and down at 20 MS/s
.include spice/nunitsteer.spice
.include benches/fixtures.sp

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xvref vref vss reference_source

* CLOCK: rising edges at 20 ns + k 50 ns, falling edges open the latches at 45 ns + k 50 ns
vclk clks 0 pulse(0 {vdd} 20n 100p 100p 24.9n 50n)
xclk clks clk vdd vss drive

* CODE: 0, then 255 from the edge at 70 ns, then 0 from the edge at 170 ns (as the input register would)
vcode codes 0 pwl(0 0 75n 0 75.2n {vdd} 175n {vdd} 175.2n 0)
xd0 codes d0 vdd vss drive
xd1 codes d1 vdd vss drive
xd2 codes d2 vdd vss drive
xd3 codes d3 vdd vss drive
xd4 codes d4 vdd vss drive
xd5 codes d5 vdd vss drive
xd6 codes d6 vdd vss drive
xd7 codes d7 vdd vss drive

xcontrols trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out cmp_load vdd vss untrimmed_controls

xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out
+ iref vref ioutp ioutn nunitsteer
xloadp ioutp vss output_load
xloadn ioutn vss output_load

.control
tran 0.1n 245n
linearize v(ioutp) v(ioutn) v(clk)
write wave.raw v(ioutp) v(ioutn) v(clk)
.endc
.end
