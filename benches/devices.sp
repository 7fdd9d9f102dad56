* nunitsteer devices bench
.param iunit=1.961u

vdd vdd 0 {vdd}
vg g 0 1.0
vd d 0 {vdd-0.35}
xsrc d g vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
dc vg 0 1.8 2m
meas dc vg_src when i(vd)=1.961e-6
set vg_src_value = $&vg_src
alter vg = $vg_src_value
op
let src_vsg = v(vdd) - v(g)
let src_vth = @m.xsrc.msky130_fd_pr__pfet_01v8[vth]
let src_vdsat = @m.xsrc.msky130_fd_pr__pfet_01v8[vdsat]
echo "src_vsg = $&src_vsg"
echo "src_vth = $&src_vth"
echo "src_vdsat = $&src_vdsat"
.endc
.end
