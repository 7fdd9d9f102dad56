* nunitsteer devices: threshold, Vdsat and VSG of each device type at its size and current

.param iunit=1.961u

vdd vdd 0 {vdd}

* UNIT SOURCE: pfet_01v8 W=5 L=6 at one unit, drain 0.35 V below VDD
vgs_src gsrc 0 1
vd_src dsrc 0 {vdd-0.35}
xsrc dsrc gsrc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SEGMENT CASCODE: pfet_01v8_lvt W=10 L=2.5 per unit, source at X, n-well at VDD
vs_cas scas 0 {vdd-0.35}
vgs_cas gcas 0 0.5
vd_cas dcas 0 0.9
xcas dcas gcas scas vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* REFERENCE CASCODE: the same unit, n-well tied to its source
vgs_ref gref 0 0.5
vd_ref dref 0 0.5
xref dref gref scas scas sky130_fd_pr__pfet_01v8_lvt w=10 l=2.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* TRIM SINK FINGER: nfet_01v8 W=4 L=4 at two steps of 0.490 uA, drain at 0.25 V
vgs_sink gsink 0 0.5
vd_sink dsink 0 0.25
xsink dsink gsink 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let source_level = v(vdd)
set supply = "$&source_level"

* each gate is swept until its device carries its current
dc vgs_src 0 $supply 1m
meas dc src_gate when i(vd_src)=1.961e-6
set src_gate_value = "$&src_gate"
dc vgs_cas 0 $supply 1m
meas dc cas_gate when i(vd_cas)=1.961e-6
set cas_gate_value = "$&cas_gate"
dc vgs_ref 0 $supply 1m
meas dc ref_gate when i(vd_ref)=1.961e-6
set ref_gate_value = "$&ref_gate"
dc vgs_sink 0 1 1m
meas dc sink_gate when i(vd_sink)=-0.980e-6
set sink_gate_value = "$&sink_gate"

alter vgs_src = $src_gate_value
alter vgs_cas = $cas_gate_value
alter vgs_ref = $ref_gate_value
alter vgs_sink = $sink_gate_value
op
let src_vsg = v(vdd) - v(gsrc)
let src_vth = @m.xsrc.msky130_fd_pr__pfet_01v8[vth]
let src_vdsat = @m.xsrc.msky130_fd_pr__pfet_01v8[vdsat]
let cas_vsg = v(scas) - v(gcas)
let cas_vth = @m.xcas.msky130_fd_pr__pfet_01v8_lvt[vth]
let cas_vdsat = @m.xcas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let ref_vsg = v(scas) - v(gref)
let ref_vth = @m.xref.msky130_fd_pr__pfet_01v8_lvt[vth]
let ref_vdsat = @m.xref.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sink_vgs = v(gsink)
let sink_vth = @m.xsink.msky130_fd_pr__nfet_01v8[vth]
let sink_vdsat = @m.xsink.msky130_fd_pr__nfet_01v8[vdsat]
echo "src_vsg_v = $&src_vsg"
echo "src_vth_v = $&src_vth"
echo "src_vdsat_v = $&src_vdsat"
echo "cas_vsg_v = $&cas_vsg"
echo "cas_vth_v = $&cas_vth"
echo "cas_vdsat_v = $&cas_vdsat"
echo "ref_cas_vsg_v = $&ref_vsg"
echo "ref_cas_vth_v = $&ref_vth"
echo "ref_cas_vdsat_v = $&ref_vdsat"
echo "sink_vgs_v = $&sink_vgs"
echo "sink_vth_v = $&sink_vth"
echo "sink_vdsat_v = $&sink_vdsat"
.endc
.end
