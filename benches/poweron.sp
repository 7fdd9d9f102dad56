* nunitsteer poweron: supply ramp, rst_n released 0.1 us after it with trim_start held high, the
* logic's start sequence, then its search at code 255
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

* The search starts at ready and takes 74 cycles, 88 when it ends at code 0 and 92 at code 31. The
* read waits 0.8 us for the half step that turns on at the end.
.control
save v(vdd) v(ioutp) v(ioutn) v(ready) v(hold) v(trim_done) v(trim_saturated) v(bcmpclk)
+ v(bt4) v(bt3) v(bt2) v(bt1) v(bt0) v(xdut.vbc) v(xdut.vbp) v(xdut.vreg)
* XSPICE sets trtol to 1 in any deck with A devices; xtrtol gives back the analog default of 7
* (doc/design_notes/sequence-bench-cpu.md). The comparator's decisions are held to their own time
* steps by the breakpoints of poweron_steps.sp, and the decision bench shows that this setting
* decides 2 mV right (doc/design_notes/search-decision-step-control.md).
set xtrtol=7
tran 10n 11.4u uic
write wave.raw
.endc
.end
