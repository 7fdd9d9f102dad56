* nunitsteer loop: reference regulation loop broken at VREG by Tian's method
.include benches/fixtures.sp

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* UNTRIMMED CODE 13
vt0 trim0 0 {vdd}
vt1 trim1 0 0
vt2 trim2 0 {vdd}
vt3 trim3 0 {vdd}
vt4 trim4 0 0
vtrial trial 0 0

* BIAS RUNNING
xpd vss pd vdd vss drive
xhold vss hold vdd vss drive

xtrim vdd vss iref trim0 trim1 trim2 trim3 trim4 trial pd hold vbp ibo vbc trim_array
xota vdd vss xa xr vreg_ota ibo pd hold regulating_ota
cwvreg vreg_ota vss 20f                  $ route from the OTA output to the cascode gate
xarray vdd vbp vreg vbc xr xa cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cd8 cd9 cd10 cd11 cd12 cd13 cd14
+ cd15 cd16 cd17 cd18 unit_array

* SWITCH PAIRS AT FULL SCALE: code 255 with CLK low, so every latch is transparent
xclk vss clk vdd vss drive
xdata vdd data vdd vss drive
xseg0 vdd vss clk data cd0 ioutp ioutn latch_driver weight=16
xseg1 vdd vss clk data cd1 ioutp ioutn latch_driver weight=16
xseg2 vdd vss clk data cd2 ioutp ioutn latch_driver weight=16
xseg3 vdd vss clk data cd3 ioutp ioutn latch_driver weight=16
xseg4 vdd vss clk data cd4 ioutp ioutn latch_driver weight=16
xseg5 vdd vss clk data cd5 ioutp ioutn latch_driver weight=16
xseg6 vdd vss clk data cd6 ioutp ioutn latch_driver weight=16
xseg7 vdd vss clk data cd7 ioutp ioutn latch_driver weight=16
xseg8 vdd vss clk data cd8 ioutp ioutn latch_driver weight=16
xseg9 vdd vss clk data cd9 ioutp ioutn latch_driver weight=16
xseg10 vdd vss clk data cd10 ioutp ioutn latch_driver weight=16
xseg11 vdd vss clk data cd11 ioutp ioutn latch_driver weight=16
xseg12 vdd vss clk data cd12 ioutp ioutn latch_driver weight=16
xseg13 vdd vss clk data cd13 ioutp ioutn latch_driver weight=16
xseg14 vdd vss clk data cd14 ioutp ioutn latch_driver weight=16
xseg15 vdd vss clk data cd15 ioutp ioutn latch_driver weight=1
xseg16 vdd vss clk data cd16 ioutp ioutn latch_driver weight=2
xseg17 vdd vss clk data cd17 ioutp ioutn latch_driver weight=4
xseg18 vdd vss clk data cd18 ioutp ioutn latch_driver weight=8
cwioutp ioutp vss 100f
cwioutn ioutn vss 100f
xloadp ioutp vss output_load
xloadn ioutn vss output_load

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
