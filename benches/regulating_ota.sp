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
xunit8 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit9 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit10 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit11 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit12 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit13 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit14 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xunit15 xr vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcascode vbp vgate xr xr sky130_fd_pr__pfet_01v8_lvt l=2.5 w=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* CENTRE SEGMENT: XA, its cascode on VBC, and the output load as seen from CD
xsegment0 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment1 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment2 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment3 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment4 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment5 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment6 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment7 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment8 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment9 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment10 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment11 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment12 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment13 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment14 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsegment15 xsegment vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsegment xsegment xa 0
xsegcascode cd vbc xa vdd sky130_fd_pr__pfet_01v8_lvt l=2.5 w=160 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
rcd cd 0 28k
xvbc vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* OTHER UNITS AND CASCODES: the gate loads of VBP and VBC, on copies of XA and CD
xothers xothers vbp vdd vdd sky130_fd_pr__pfet_01v8 l=6 w=1200 nf=240 ad=174 as=175.45 pd=1269.6 ps=1280.18
xothercascodes othercd vbc xothers vdd sky130_fd_pr__pfet_01v8_lvt l=2.5 w=2400 nf=240 ad=348 as=350.9 pd=2469.6 ps=2490.18
bothers xothers 0 v = v(xa)
bothercd othercd 0 v = v(cd)

* WIRING: the extracted array's capacitance on each node
cwxr xr 0 245f
cwxa xa 0 157f
cwvbp vbp 0 1.65p

* TRIM-ARRAY SINKS
* Current sources that fold back near ground, so that they behave like the NMOS sinks they
* stand for during the supply ramp. ITRIM stops while HOLD holds VBP at VDD, IBO and IBC in
* power-down.
bitrim vbp 0 i = 31.4u * tanh(max(v(vbp), 0) / 0.05) * (1 - v(hold_in) / {vdd})
bibo ibo 0 i = 5u * tanh(max(v(ibo), 0) / 0.05) * (1 - v(pd_in) / {vdd})
bibc vbc 0 i = 4u * tanh(max(v(vbc), 0) / 0.05) * (1 - v(pd_in) / {vdd})
svbp vbp vdd hold_in 0 rail

* OTA AND LOOP PROBE
xdut vdd_ota 0 xa xr vreg ibo pd hold regulating_ota
cwvreg vreg 0 20f                        $ route from the OTA output to the cascode gate
xpd pd_in pd vdd 0 drive
xhold hold_in hold vdd 0 drive
vprobe vgate vreg dc 0 ac 0
iprobe 0 vreg dc 0 ac 0

* PARKING: a second OTA with HOLD high and its inputs 0.1 V apart, so that it drives OUT upwards
* with its whole output current
xpark vdd_park 0 park_inp park_inn park_out park_ibo 0 vdd regulating_ota
vpark vdd vdd_park 0
vparkp park_inp 0 {vdd - 0.35}
vparkn park_inn 0 {vdd - 0.45}
bparkibo park_ibo 0 i = 5u * tanh(max(v(park_ibo), 0) / 0.05)

* CONTROLS
* VREG is held at ground from 20 us and at VDD from 40 us, 2 us each, then released.
* HOLD is high from 60 us to 64 us. Power-down runs from 80 us to 100 us with HOLD high,
* and HOLD falls 5 us after the wake.
vraillow raillow 0 dc 0 pwl(0 0 20u 0 20.01u {vdd} 22u {vdd} 22.01u 0)
vrailhigh railhigh 0 dc 0 pwl(0 0 40u 0 40.01u {vdd} 42u {vdd} 42.01u 0)
srail_low vreg 0 raillow 0 rail
srail_high vreg vdd railhigh 0 rail
vhold hold_in 0 dc 0 pwl(0 0 60u 0 60.01u {vdd} 64u {vdd} 64.01u 0 80u 0 80.01u {vdd} 105u {vdd} 105.01u 0)
vpd pd_in 0 dc 0 pwl(0 0 80u 0 80.01u {vdd} 100u {vdd} 100.01u 0)
.model rail sw vt=0.5 vh=0.1 ron=100 roff=1e12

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
let parked_out_mv = 1000 * v(park_out)
let parked_current_ua = 1e6 * i(vpark)
echo "parked_out_mv = $&parked_out_mv"
echo "parked_current_ua = $&parked_current_ua"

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

* START-UP, RAIL RECOVERY, HOLD, POWER-DOWN
save v(vdd) v(xr) v(xa) v(vreg) v(vbp) v(ibo) i(vota) i(vsegment)
+ v(xdut.nbias) v(xdut.vcn) v(xdut.vcp) v(xdut.mirror)
tran 10n 125u 0 20n
let error_mv = 1000 * abs(v(xr) - v(xa))
let outside = error_mv gt 10
let startup_settled_at_us = 1e6 * vecmax(time * outside * (time lt 20u))
let startup_settled_us = max(startup_settled_at_us - 9.9, 0)
let recover_low_us = 1e6 * vecmax(time * outside * (time ge 22u) * (time lt 40u)) - 22
let recover_high_us = 1e6 * vecmax(time * outside * (time ge 42u) * (time lt 60u)) - 42
meas tran startup_error_mv find error_mv at = 19.9u
meas tran final_error_mv find error_mv at = 59.9u
echo "startup_settled_at_us = $&startup_settled_at_us"
echo "startup_settled_us = $&startup_settled_us"
echo "recover_low_us = $&recover_low_us"
echo "recover_high_us = $&recover_high_us"

* HOLD RELEASE at 64 us, and again 5 us after the wake at 100 us
* Settling is the last time VREG is more than 10 mV from its level at the end of the window,
* or XR more than 10 mV from XA. The centre segment's current stands for the DAC output.
let vreg_mv = 1000 * v(vreg)
let segment_ua = 1e6 * i(vsegment)
meas tran held_vreg_mv find vreg_mv at = 63.9u
meas tran release_level_mv find vreg_mv at = 79.9u
meas tran release_segment_ua find segment_ua at = 79.9u
meas tran wake_level_mv find vreg_mv at = 124.9u
let release_window = (time ge 64u) * (time lt 80u)
let wake_window = time ge 105u
let release_off = abs(vreg_mv - release_level_mv) gt 10
let wake_off = abs(vreg_mv - wake_level_mv) gt 10
let release_vreg_us = max(1e6 * vecmax(time * release_off * release_window) - 64, 0)
let release_xr_us = max(1e6 * vecmax(time * outside * release_window) - 64, 0)
let release_overshoot_mv = vecmax((vreg_mv - release_level_mv) * release_window)
let release_segment_overshoot_pct = 100 * vecmax((segment_ua - release_segment_ua) * release_window) / release_segment_ua
let wake_vreg_us = max(1e6 * vecmax(time * wake_off * wake_window) - 105, 0)
let wake_xr_us = max(1e6 * vecmax(time * outside * wake_window) - 105, 0)
let wake_overshoot_mv = vecmax((vreg_mv - wake_level_mv) * wake_window)
echo "release_vreg_us = $&release_vreg_us"
echo "release_xr_us = $&release_xr_us"
echo "release_overshoot_mv = $&release_overshoot_mv"
echo "release_segment_overshoot_pct = $&release_segment_overshoot_pct"
echo "wake_vreg_us = $&wake_vreg_us"
echo "wake_xr_us = $&wake_xr_us"
echo "wake_overshoot_mv = $&wake_overshoot_mv"

* POWER-DOWN
* The OTA's own supply current, averaged once the bias lines have reached their rails, and the
* largest distance of any bias line from its off rail.
meas tran pd_supply_a avg i(vota) from = 95u to = 100u
let pd_supply_na = 1e9 * pd_supply_a
echo "pd_supply_na = $&pd_supply_na"
let ibo_rail_mv = 1000 * (v(vdd) - v(ibo))
let vcp_rail_mv = 1000 * (v(vdd) - v(xdut.vcp))
let nbias_rail_mv = 1000 * v(xdut.nbias)
let vcn_rail_mv = 1000 * v(xdut.vcn)
let mirror_rail_mv = 1000 * v(xdut.mirror)
meas tran pd_ibo_mv find ibo_rail_mv at = 99.9u
meas tran pd_vcp_mv find vcp_rail_mv at = 99.9u
meas tran pd_nbias_mv find nbias_rail_mv at = 99.9u
meas tran pd_vcn_mv find vcn_rail_mv at = 99.9u
meas tran pd_mirror_mv find mirror_rail_mv at = 99.9u
let pd_off_rail_mv = max(max(max(abs(pd_ibo_mv), abs(pd_vcp_mv)), max(abs(pd_nbias_mv), abs(pd_vcn_mv))), abs(pd_mirror_mv))
echo "pd_off_rail_mv = $&pd_off_rail_mv"
let wake_ibo_mv = 1000 * v(ibo)
meas tran wake_ibo_level_mv find wake_ibo_mv at = 104.9u
let ibo_off = abs(wake_ibo_mv - wake_ibo_level_mv) gt 10
let wake_ibo_us = max(1e6 * vecmax(time * ibo_off * (time ge 100u) * (time lt 105u)) - 100, 0)
echo "wake_ibo_us = $&wake_ibo_us"
.endc
.end
