* nunitsteer dc: trim search and code sweep on operating points
.include spice/nunitsteer.spice
.include benches/fixtures.sp

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xvref vref vss reference_source

* CODE: one swept source, split into bits for the input buffers
vcode code 0 0
bd0 d0s 0 v = {vdd} * (floor(v(code)/1 + 0.25) - 2 * floor(v(code)/2 + 0.125))
bd1 d1s 0 v = {vdd} * (floor(v(code)/2 + 0.125) - 2 * floor(v(code)/4 + 0.0625))
bd2 d2s 0 v = {vdd} * (floor(v(code)/4 + 0.0625) - 2 * floor(v(code)/8 + 0.03125))
bd3 d3s 0 v = {vdd} * (floor(v(code)/8 + 0.03125) - 2 * floor(v(code)/16 + 0.015625))
bd4 d4s 0 v = {vdd} * (floor(v(code)/16 + 0.015625) - 2 * floor(v(code)/32 + 0.0078125))
bd5 d5s 0 v = {vdd} * (floor(v(code)/32 + 0.0078125) - 2 * floor(v(code)/64 + 0.00390625))
bd6 d6s 0 v = {vdd} * (floor(v(code)/64 + 0.00390625) - 2 * floor(v(code)/128 + 0.001953125))
bd7 d7s 0 v = {vdd} * (floor(v(code)/128 + 0.001953125) - 2 * floor(v(code)/256 + 0.0009765625))
xd0 d0s d0 vdd vss drive
xd1 d1s d1 vdd vss drive
xd2 d2s d2 vdd vss drive
xd3 d3s d3 vdd vss drive
xd4 d4s d4 vdd vss drive
xd5 d5s d5 vdd vss drive
xd6 d6s d6 vdd vss drive
xd7 d7s d7 vdd vss drive

* TRIM CODE, STATIC CONTROLS
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
xt0 t0s trim0 vdd vss drive
xt1 t1s trim1 vdd vss drive
xt2 t2s trim2 vdd vss drive
xt3 t3s trim3 vdd vss drive
xt4 t4s trim4 vdd vss drive
xclk vss clk vdd vss drive
xsearch vss search vdd vss drive
xcmpclk vss cmp_clk vdd vss drive
xcmpout cmp_out cmp_load vdd vss drive

xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search cmp_clk cmp_out
+ iref vref ioutp ioutn nunitsteer
xloadp ioutp vss output_load
xloadn ioutn vss output_load

.control
let vdd_level = 0
op
let vdd_level = v(vdd)
set high = "$&vdd_level"

* TRIM SEARCH AT FULL SCALE, as a tester would do it
alter vcode = 255
let decided = 0
foreach bit 4 3 2 1 0
  let trial = decided + 2^$bit
  let remaining = trial
  foreach position 4 3 2 1 0
    let weight = 2^$position
    if remaining >= weight
      alter vt$position = $high
      let remaining = remaining - weight
    else
      alter vt$position = 0
    end
  end
  op
  if v(ioutp) <= 0.5
    let decided = trial
  end
end

* round to the nearer of the found code and the next one
let candidate = decided
let best = candidate
foreach step 0 1
  let trial_code = candidate + $step
  if trial_code <= 31
    let remaining = trial_code
    foreach position 4 3 2 1 0
      let weight = 2^$position
      if remaining >= weight
        alter vt$position = $high
        let remaining = remaining - weight
      else
        alter vt$position = 0
      end
    end
    op
    let error = abs(v(ioutp) - 0.5)
    if $step = 0
      let best_error = error
    else
      if error < best_error
        let best = trial_code
      end
    end
  end
end
let remaining = best
foreach position 4 3 2 1 0
  let weight = 2^$position
  if remaining >= weight
    alter vt$position = $high
    let remaining = remaining - weight
  else
    alter vt$position = 0
  end
end
echo "trim_code = $&best"

* FULL-SCALE OPERATING POINT FOR THE SIZING RULES
op
echo "full_scale_v = $&v(ioutp)"
listing e > devices.lst
shell python3 $ROOT/measure/probe_list.py devices.lst probe.cir devices.json probe.raw
source probe.cir

* CODE SWEEP
dc vcode 0 255 1
write sweep.raw v(ioutp) v(ioutn)
.endc
.end
