* regulating_ota in its reference loop
.include benches/fixtures.sp

* SUPPLY
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vota vdd vdd_ota 0

* REFERENCE UNITS AND CASCODE
xunit0 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit1 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit2 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit3 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit4 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit5 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit6 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit7 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcascode vbp vgate xr xr sky130_fd_pr__pfet_01v8_lvt l=2.5 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
cxr xr 0 0.5p

* Trim-array sinks as current sources that fold back near ground, so that they
* behave like the NMOS sinks they stand for during the supply ramp.
bitrim vbp 0 i = 15.7u * tanh(max(v(vbp), 0) / 0.05)
bibo ibo 0 i = 5u * tanh(max(v(ibo), 0) / 0.05)

* ARRAY CASCODE NODE
bxa xa_source 0 v = max(v(vdd) - 0.35, 0)
rxa xa_source xa 1k

* OTA AND LOOP PROBE
xdut vdd_ota 0 xa xr vreg ibo pd hold regulating_ota
xpd 0 pd vdd 0 drive
xhold 0 hold vdd 0 drive
vprobe vgate vreg dc 0 ac 0
iprobe 0 vreg dc 0 ac 0

* Rail starts for the transient: VREG is held at ground from 20 us and at VDD
* from 40 us, 2 us each, then released.
vholdlow holdlow 0 dc 0 pwl(0 0 20u 0 20.01u 1 22u 1 22.01u 0)
vholdhigh holdhigh 0 dc 0 pwl(0 0 40u 0 40.01u 1 42u 1 42.01u 0)
shold_low vreg 0 holdlow 0 hold
shold_high vreg vdd holdhigh 0 hold
.model hold sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
set num_threads = 1

* OPERATING POINT
op
let xr_minus_xa_mv = 1000 * (v(xr) - v(xa))
let vreg_v = v(vreg)
let supply_ua = 1e6 * i(vota)
let vbp_v = v(vbp)
let ibo_v = v(ibo)
echo "xr_minus_xa_mv = $&xr_minus_xa_mv"
echo "vreg_v = $&vreg_v"
echo "supply_ua = $&supply_ua"
echo "vbp_v = $&vbp_v"
echo "ibo_v = $&ibo_v"
let top_vds_v = v(vdd) - v(xdut.foldn)
let sink_vds_v = v(xdut.sinkn)
let out_room_high_v = v(xdut.foldn) - v(vreg)
let out_room_low_v = v(vreg) - v(xdut.sinkn)
echo "top_vds_v = $&top_vds_v"
echo "sink_vds_v = $&sink_vds_v"
echo "out_room_high_v = $&out_room_high_v"
echo "out_room_low_v = $&out_room_low_v"

* LOOP GAIN, TIAN
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 10 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g
let tv = -ac1.v(vreg) / ac1.v(vgate)
let ib = -ac2.i(vprobe)
let ti = (1 - ib) / ib
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
meas ac ugf_hz when loop_db = 0
meas ac phase_at_ugf find loop_phase when loop_db = 0
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf_hz / 1e6
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* START-UP AND RAIL RECOVERY
tran 10n 60u 0 20n
let error_mv = 1000 * abs(v(xr) - v(xa))
let outside = error_mv gt 10
let startup_settled_at_us = 1e6 * vecmax(time * outside * (time lt 20u))
let startup_settled_us = max(startup_settled_at_us - 9.9, 0)
let recover_low_us = 1e6 * vecmax(time * outside * (time ge 22u) * (time lt 40u)) - 22
let recover_high_us = 1e6 * vecmax(time * outside * (time ge 42u)) - 42
meas tran startup_error_mv find error_mv at = 19.9u
meas tran final_error_mv find error_mv at = 59.9u
echo "startup_settled_at_us = $&startup_settled_at_us"
echo "startup_settled_us = $&startup_settled_us"
echo "recover_low_us = $&recover_low_us"
echo "recover_high_us = $&recover_high_us"
.endc
.end
