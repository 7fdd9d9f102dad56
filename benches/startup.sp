* nunitsteer startup: supply ramp from 0 V over 1 us, the logic's start sequence, code 255, no search
.include spice/nunitsteer.spice
.include benches/fixtures.sp
.include benches/sequenced_top.sp

vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref 10u
vclk clks 0 pulse(0 {vdd} 20n 100p 100p 24.9n 50n)
xpd bpd pd vdd vss drive
xhold bhold hold vdd vss drive

* rst_n is released 0.1 us after the ramp, with trim_start low
astim [rst_n trim_start power_down c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source(input_file="$ROOT/build/startup.stim")

* The run ends 10.5 us after the supply is up, so an output that never settles reads past the 10 us limit.
.control
save v(vdd) v(ioutp) v(ioutn) v(hold) v(ready) v(xdut.xr) v(xdut.vreg) v(xdut.vbc) v(xdut.vbp)
+ v(xdut.xarray.x0) v(xdut.xarray.x1) v(xdut.xarray.x2) v(xdut.xarray.x3) v(xdut.xarray.x4) v(xdut.xarray.x5) v(xdut.xarray.x6)
+ v(xdut.xa) v(xdut.xarray.x8) v(xdut.xarray.x9) v(xdut.xarray.x10) v(xdut.xarray.x11) v(xdut.xarray.x12) v(xdut.xarray.x13) v(xdut.xarray.x14) v(xdut.xarray.x15) v(xdut.xarray.x16) v(xdut.xarray.x17) v(xdut.xarray.x18)
* XSPICE sets trtol to 1 in any deck with A devices; xtrtol gives back the analog default of 7,
* which left the startup, poweron and function figures as they were and halved the run time
* (doc/design_notes/sequence-bench-cpu.md).
set xtrtol=7
tran 10n 11.5u uic
write wave.raw
.endc
.end
