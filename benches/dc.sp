* nunitsteer dc: trim search on operating points, then a static code sweep
.include spice/nunitsteer.spice
.include benches/fixtures.sp

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xvref vref vss reference_source

* CODE: full scale at the operating points, then every code in its own window
.include build/sweep.sp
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
xtrial vss trial vdd vss drive
xpd vss pd vdd vss drive
xhold vss hold vdd vss drive
xcmpclk vss cmp_clk vdd vss drive
xcmpout cmp_out cmp_load vdd vss drive

xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out
+ iref vref ioutp ioutn nunitsteer
xloadp ioutp vss output_load
xloadn ioutn vss output_load

.control
* the logic level of the trim bits is the supply's own value, read without an operating point
let supply = @vdd[dc]
set high = "$&supply"
* Each operating point falls back to gmin stepping, so the direct Newton attempt is skipped.
option noopiter

* TRIM SEARCH AT FULL SCALE (the code source starts at 255), as a tester would do it
* Results are kept in shell variables, because every analysis starts a new plot.
set decided = 0
foreach bit 4 3 2 1 0
  let candidate = $decided + 2^$bit
  set candidate = "$&candidate"
  let remaining = $candidate
  foreach position 4 3 2 1 0
    if remaining >= 2^$position
      alter vt$position = $high
      let remaining = remaining - 2^$position
    else
      alter vt$position = 0
    end
  end
  op
  if v(ioutp) <= 0.5
    set decided = $candidate
    let level = v(ioutp)
    set below_level = "$&level"
  end
end

* round to the nearer of the found code and the next one, as the half step does in the search
set best = $decided
if $decided < 31
  let next = $decided + 1
  set next = "$&next"
  let remaining = $next
  foreach position 4 3 2 1 0
    if remaining >= 2^$position
      alter vt$position = $high
      let remaining = remaining - 2^$position
    else
      alter vt$position = 0
    end
  end
  op
  if $decided = 0
    set below_level = 0
  end
  if v(ioutp) - 0.5 < 0.5 - $below_level
    set best = $next
  end
end
let remaining = $best
foreach position 4 3 2 1 0
  if remaining >= 2^$position
    alter vt$position = $high
    let remaining = remaining - 2^$position
  else
    alter vt$position = 0
  end
end
echo "trim_code = $best"

* FULL-SCALE OPERATING POINT FOR THE SIZING RULES
* The search leaves a plot for every trial, and the probe's device lookups slow down with each
* plot kept (a minute on the extracted array against a second). Its results are in shell variables,
* so the plots can go.
destroy all
op
echo "full_scale_v = $&v(ioutp)"
listing e > devices.lst
shell python3 $ROOT/measure/probe_list.py devices.lst probe.cir devices.json probe.raw $curplot
source probe.cir

* CODE SWEEP with CLK low: the latches are transparent, so each window ends at the code's operating point
* The looser trtol halves the time points on the code edges. With plain trapezoidal integration it
* leaves a ringing of up to 1 LSB on the settled outputs, so xmu below 0.5 must damp it.
* Set after the operating points, so the trim search and the sizing rules are not affected.
option trtol=20 xmu=0.4 chgtol=1e-13
save ioutp ioutn
tran 5n 4.27u
write sweep.raw v(ioutp) v(ioutn)
.endc
.end
