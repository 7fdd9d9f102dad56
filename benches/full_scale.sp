* nunitsteer full scale: the sizing rules at code 255 and the untrimmed code, for long mismatch records
.include spice/nunitsteer.spice
.include benches/fixtures.sp

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xvref vref vss reference_source

* CODE 255, CLK LOW
xcode clk d0 d1 d2 d3 d4 d5 d6 d7 vdd vss full_scale_code
xcontrols trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out cmp_load vdd vss untrimmed_controls

xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out
+ iref vref ioutp ioutn nunitsteer
xloadp ioutp vss output_load
xloadn ioutn vss output_load

.control
op
echo "full_scale_v = $&v(ioutp)"
listing e > devices.lst
shell python3 $ROOT/measure/probe_list.py devices.lst probe.cir devices.json probe.raw $curplot
source probe.cir
.endc
.end
