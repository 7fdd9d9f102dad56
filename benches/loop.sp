* nunitsteer loop: reference regulation loop broken at VREG by Tian's method
.include benches/fixtures.sp

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* UNTRIMMED CODE 10
vt0 trim0 0 0
vt1 trim1 0 {vdd}
vt2 trim2 0 0
vt3 trim3 0 {vdd}
vt4 trim4 0 0
vsearch search 0 0

* OTA RUNNING
xpd vss pd vdd vss drive
xhold vss hold vdd vss drive

xtrim vdd vss iref trim0 trim1 trim2 trim3 trim4 search vbp ibo vbc trim_array
xota vdd vss xa xr vreg_ota ibo pd hold regulating_ota
xarray vdd vbp vreg vbc xr xa cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cd8 cd9 cd10 cd11 cd12 cd13 cd14
+ cd15 cd16 cd17 cd18 unit_array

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

* TIAN PROBE between the OTA output and the reference cascode gate
vprobe vreg_ota vreg dc 0 ac 1
iprobe 0 vreg_ota dc 0 ac 0

.control
op
let xr_minus_xa_mv = 1000 * (v(xr) - v(xa))
echo "xr_minus_xa_mv = $&xr_minus_xa_mv"
echo "vreg_v = $&v(vreg)"
ac dec 40 10 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
* the current is injected at the probe's positive node, which the formula reads
let loop = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(vreg_ota)-ac1.v(vreg_ota)*ac2.i(vprobe))+ac1.v(vreg_ota)+ac2.i(vprobe)))
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
let points = length(loop_db)
let gain_low = loop_db[0]
echo "dc_gain_db = $&gain_low"

* first frequency where the loop gain falls through 0 dB, phase interpolated there
let step = 1
let found = 0
while step < points
  let gain = loop_db[step]
  if gain < 0
    let found = 1
    break
  end
  let step = step + 1
end
if found > 0.5
  let below = step - 1
  let share = loop_db[below] / (loop_db[below] - loop_db[step])
  let ugf = real(frequency[below] + share * (frequency[step] - frequency[below]))
  let phase = loop_phase[below] + share * (loop_phase[step] - loop_phase[below])
  let phase_margin_deg = 180 + phase
  echo "ugf_hz = $&ugf"
  echo "phase_at_ugf_deg = $&phase"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "loop gain never falls below 0 dB"
end
.endc
.end
