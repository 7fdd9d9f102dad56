* nunitsteer startup: supply ramp from 0 V over 1 us, CLK static, code 255
.include spice/nunitsteer.spice
.include benches/fixtures.sp

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
iref vdd iref 10u
xvref vref vss reference_source

* CLOCK LOW, CODE 255
xcode clk d0 d1 d2 d3 d4 d5 d6 d7 vdd vss full_scale_code
xcontrols trim0 trim1 trim2 trim3 trim4 search cmp_clk cmp_out cmp_load vdd vss untrimmed_controls

xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search cmp_clk cmp_out
+ iref vref ioutp ioutn nunitsteer
xloadp ioutp vss output_load
xloadn ioutn vss output_load

* The run ends 15 us after the supply is up, so a loop that never settles reads past the 10 us limit.
.control
save v(vdd) v(ioutp) v(xdut.xr) v(xdut.vreg)
+ v(xdut.xarray.x0) v(xdut.xarray.x1) v(xdut.xarray.x2) v(xdut.xarray.x3) v(xdut.xarray.x4) v(xdut.xarray.x5) v(xdut.xarray.x6)
+ v(xdut.xa) v(xdut.xarray.x8) v(xdut.xarray.x9) v(xdut.xarray.x10) v(xdut.xarray.x11) v(xdut.xarray.x12) v(xdut.xarray.x13) v(xdut.xarray.x14) v(xdut.xarray.x15) v(xdut.xarray.x16) v(xdut.xarray.x17) v(xdut.xarray.x18)
tran 10n 16u uic
linearize
write wave.raw
.endc
.end
