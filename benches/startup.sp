* nunitsteer startup: supply ramp from 0 V over 1 us, rst_n released 0.1 us after it with trim_start
* held high, the logic's start sequence at code 255, then its power-on search
.include spice/nunitsteer.spice
.include benches/fixtures.sp
.include benches/sequenced_top.sp
.include build/poweron_steps.sp

vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref 10u
vclk clks 0 pulse(0 {vdd} 20n 100p 100p 24.9n 50n)
xpd bpd pd vdd vss drive
xhold bhold hold vdd vss drive

astim [rst_n trim_start power_down c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source(input_file="$ROOT/build/poweron.stim")

* The start-up is judged at the reset code until ready, where the search starts. The search takes
* 74 cycles, 88 when it ends at code 0 and 92 at code 31, and the read waits 0.8 us for the half
* step that turns on at the end. The run ends 10.4 us after the supply is up, so a start-up that
* never settles reads past the 10 us limit.
.control
save v(vdd) v(ioutp) v(ioutn) v(ready) v(hold) v(trim_done) v(trim_saturated) v(bcmpclk)
+ v(bt4) v(bt3) v(bt2) v(bt1) v(bt0) v(xdut.vbc) v(xdut.vbp) v(xdut.vreg) v(xdut.xr)
+ v(xdut.xarray.x0) v(xdut.xarray.x1) v(xdut.xarray.x2) v(xdut.xarray.x3) v(xdut.xarray.x4) v(xdut.xarray.x5) v(xdut.xarray.x6)
+ v(xdut.xa) v(xdut.xarray.x8) v(xdut.xarray.x9) v(xdut.xarray.x10) v(xdut.xarray.x11) v(xdut.xarray.x12) v(xdut.xarray.x13) v(xdut.xarray.x14) v(xdut.xarray.x15) v(xdut.xarray.x16) v(xdut.xarray.x17) v(xdut.xarray.x18)
* XSPICE sets trtol to 1 in any deck with A devices; xtrtol gives back the analog default of 7
* (doc/design_notes/sequence-bench-cpu.md). The comparator's decisions are held to their own time
* steps by the breakpoints of poweron_steps.sp, and the decision bench shows that this setting
* decides 2 mV right (doc/design_notes/search-decision-step-control.md).
set xtrtol=7
tran 10n 11.4u uic
write wave.raw
.endc
.end
