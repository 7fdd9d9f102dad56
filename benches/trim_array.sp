* nunitsteer trim_array: trim currents, power-down, hold and the VBC start path
.include build/xschem/trim_array.spice
.include build/xschem/unit_array.spice
.include benches/fixtures.sp

vdd vdd 0 {vdd}
vss vss 0 0

* VBP LEVEL: a reference unit at its nominal current sets the level that ITRIM is held at
irep vbp_replica 0 1.961u
xrep vbp_replica vbp_replica vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
evbp vbp_level 0 vbp_replica 0 1

* TRIM CURRENTS: ITRIM held at the VBP level, IBO and IBC into copies of their diodes.
* The code is swept in a DC analysis. In the transient the bit steps take it from 13 to 16 at 2 us
* and to 8 at 3 us, with every bit switching at once.
idc vdd iref_dc 10u
vcode code 0 13
vp0 p0 0 pwl(0 0 2u 0 2.001u {-vdd})
vp2 p2 0 pwl(0 0 2u 0 2.001u {-vdd})
vp3 p3 0 pwl(0 0 2u 0 2.001u {-vdd} 3u {-vdd} 3.001u 0)
vp4 p4 0 pwl(0 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
bc0 c0 0 v = {vdd} * (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01)) + v(p0)
bc1 c1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bc2 c2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01)) + v(p2)
bc3 c3 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01)) + v(p3)
bc4 c4 0 v = {vdd} * floor(v(code) / 16 + 0.01) + v(p4)
vtrial trial_in 0 dc 0
xd0 c0 trim0 vdd vss drive
xd1 c1 trim1 vdd vss drive
xd2 c2 trim2 vdd vss drive
xd3 c3 trim3 vdd vss drive
xd4 c4 trim4 vdd vss drive
xdtrial trial_in trial vdd vss drive
xdlow vss low vdd vss drive
xdhigh vdd high vdd vss drive
xdc vdd vss iref_dc trim0 trim1 trim2 trim3 trim4 trial low low itrim_dc ibo_dc ibc_dc trim_array
vitrim itrim_dc vbp_level 0
vibo ibo_dc ibo_diode 0
xbo ibo_diode ibo_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
vibc ibc_dc ibc_diode 0
xbc ibc_diode ibc_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* BIAS UP: power-down until 1.5 us, then HOLD until 4 us, code 31 (the largest ITRIM that the hold
* switch must carry). ITRIM goes into a reference-unit diode; the unit array is the load of VBC, its VBP
* held at VDD as HOLD holds it in the DAC. The user's reference comes from its own supply, so the
* block's VDD pin carries only its own current.
vuser user 0 {vdd}
iuser user iref 10u
vpd pd_in 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vhold hold_in 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
xdpd pd_in pd vdd vss drive
xdhold hold_in hold vdd vss drive
vtrimsupply vdd vdd_trim 0
xtrim vdd_trim vss iref high high high high high low pd hold vbp ibo vbc trim_array
xreference vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=6 nf=16 ad=11.6 as=12.32 pd=84.6 ps=89.9
xbias ibo ibo vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
varraysupply vdd vdd_array 0
vheld vbp_array 0 {vdd}
xarray vdd_array vbp_array vss vbc xr xa cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cd8 cd9 cd10 cd11 cd12 cd13 cd14
+ cd15 cd16 cd17 cd18 unit_array
cwvbc vbc vss 30f

* segment drains held where the on-switches put them
vcd cdbias 0 0.9
rcd0 cd0 cdbias 1
rcd1 cd1 cdbias 1
rcd2 cd2 cdbias 1
rcd3 cd3 cdbias 1
rcd4 cd4 cdbias 1
rcd5 cd5 cdbias 1
rcd6 cd6 cdbias 1
rcd7 cd7 cdbias 1
rcd8 cd8 cdbias 1
rcd9 cd9 cdbias 1
rcd10 cd10 cdbias 1
rcd11 cd11 cdbias 1
rcd12 cd12 cdbias 1
rcd13 cd13 cdbias 1
rcd14 cd14 cdbias 1
rcd15 cd15 cdbias 1
rcd16 cd16 cdbias 1
rcd17 cd17 cdbias 1
rcd18 cd18 cdbias 1

* Gear integration, because trapezoidal steps ring in the current of the source that holds ITRIM
.option method=gear

.control
save v(vdd) v(vbc) v(ibc_diode) v(vbp) v(vbp_level) i(vtrimsupply) i(varraysupply) i(vitrim) i(vibo) i(vibc)
tran 5n 7u 0 10n

* POWER-DOWN, the block's own VDD current and the array's
meas tran pd_supply avg i(vtrimsupply) from=0.5u to=1.5u
meas tran pd_array_supply avg i(varraysupply) from=0.5u to=1.5u
let pd_current_ua = 1e6 * pd_supply
let pd_array_current_ua = 1e6 * pd_array_supply
echo "pd_current_ua = $&pd_current_ua"
echo "pd_array_current_ua = $&pd_array_current_ua"

* HOLD: VBP against VDD just before HOLD falls, at code 31
meas tran vbp_held find v(vbp) at=3.99u
meas tran supply find v(vdd) at=3.99u
let vbp_hold_mv = 1000 * (supply - vbp_held)
echo "vbp_hold_mv = $&vbp_hold_mv"

* VBC: its level at the end of the run, with HOLD low, and the time from PD falling to within 10 mV of it;
* the replica difference compares it with the copy of the VBC diode on the IBC of the DC instance
meas tran vbc_final find v(vbc) at=7u
meas tran vbc_late find v(vbc) at=6u
meas tran vbc_held find v(vbc) at=3.99u
let outside = abs(v(vbc) - vbc_final) gt 0.01
let last_outside = vecmax(time * outside * (time lt 4u))
let bias_up_us = 1e6 * last_outside - 1.5
let vbc_step_mv = 1000 * (vbc_final - vbc_held)
let vbc_drift_mv = 1000 * (vbc_final - vbc_late)
let vbc_v = vbc_final
meas tran replica find v(ibc_diode) at=7u
let vbc_replica_mv = 1000 * (vbc_final - replica)
echo "bias_up_us = $&bias_up_us"
echo "vbc_step_mv = $&vbc_step_mv"
echo "vbc_drift_mv = $&vbc_drift_mv"
echo "vbc_v = $&vbc_v"
echo "vbc_replica_mv = $&vbc_replica_mv"

* TRIM CELLS: ITRIM settled to 0.1 step after 13 -> 16 at 2 us and 16 -> 8 at 3 us
meas tran i16 find i(vitrim) at=2.99u
meas tran i8 find i(vitrim) at=3.99u
let step_a = abs(i16 - i8) / 8
let away_first = abs(i(vitrim) - i16) gt (0.1 * step_a)
let away_second = abs(i(vitrim) - i8) gt (0.1 * step_a)
let settle_first_ns = 1e9 * vecmax(time * away_first * (time lt 2.99u)) - 2000
let settle_second_ns = 1e9 * vecmax(time * away_second * (time lt 3.99u)) - 3000
let trim_settle_ns = max(settle_first_ns, settle_second_ns)
echo "trim_settle_first_ns = $&settle_first_ns"
echo "trim_settle_ns = $&trim_settle_ns"

* CODE SWEEP, TRIAL low
let supply_level = v(vdd)[0]
set supply_text = "$&supply_level"
dc vcode 0 31 1
let itrim = -1e6 * i(vitrim)
let ibo_ua = -1e6 * i(vibo)[13]
let ibc_ua = -1e6 * i(vibc)[13]
let vbp_v = v(vbp_level)[13]
echo "ibo_ua = $&ibo_ua"
echo "ibc_ua = $&ibc_ua"
echo "vbp_v = $&vbp_v"

* half step: TRIAL high at code 13
alter vcode dc = 13
alter vtrial dc = $supply_text
op
let current_trial = -1e6 * i(vitrim)
setplot dc1

* endpoint fit, DNL in steps of the fitted line
let itrim_ua = itrim[13]
let step_ua = (itrim[31] - itrim[0]) / 31
let dnl = vector(31)
let index = 0
while index < 31
  let dnl[index] = (itrim[index + 1] - itrim[index]) / step_ua - 1
  let index = index + 1
end
let dnl_steps = vecmax(abs(dnl))
let half_step_steps = (itrim_ua - op1.current_trial) / step_ua
let itrim_code0_ua = itrim[0]
let itrim_code31_ua = itrim[31]
let full_scale_error_pct = 100 * (itrim_ua / 31.376 - 1)
echo "itrim_ua = $&itrim_ua"
echo "itrim_error_pct = $&full_scale_error_pct"
echo "itrim_code0_ua = $&itrim_code0_ua"
echo "itrim_code31_ua = $&itrim_code31_ua"
echo "step_ua = $&step_ua"
echo "dnl_steps = $&dnl_steps"
echo "half_step_steps = $&half_step_steps"
.endc
.end
