* nunitsteer glitch: codes 127, 128, 127, 15, 16, 111 and 112 after a 0 to 255 step at 20 MS/s
.include spice/nunitsteer.spice
.include benches/fixtures.sp

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xvref vref vss reference_source

* CLOCK: rising edges at 20 ns + k 50 ns, falling edges open the latches at 45 ns + k 50 ns
vclk clks 0 pulse(0 {vdd} 20n 100p 100p 24.9n 50n)
xclk clks clk vdd vss drive

* CODE: one code a period, 5 ns after each rising edge as from the input register
.include build/glitch.sp
xd0 d0s d0 vdd vss drive
xd1 d1s d1 vdd vss drive
xd2 d2s d2 vdd vss drive
xd3 d3s d3 vdd vss drive
xd4 d4s d4 vdd vss drive
xd5 d5s d5 vdd vss drive
xd6 d6s d6 vdd vss drive
xd7 d7s d7 vdd vss drive

xcontrols trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out cmp_load vdd vss untrimmed_controls

xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out
+ iref vref ioutp ioutn nunitsteer
xloadp ioutp vss output_load
xloadn ioutn vss output_load

.control
save v(ioutp) v(ioutn) v(clk)
tran 0.1n 500n
write wave.raw v(ioutp) v(ioutn) v(clk)
.endc
.end
