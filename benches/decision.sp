* nunitsteer decision: the comparator in the top reads IOUTP 2 mV above and below VREF at the search benches' step settings
.include spice/nunitsteer.spice
.include benches/fixtures.sp
.include build/decision_steps.sp

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u

* REFERENCE: 1 kohm and the pin capacitance as in reference_source, its level moved to IOUTP's
* operating point and offset so that IOUTP sits 2 mV above, below, above and below VREF at the strobes
vlevel level 0 dc 0.5
voffset source level pwl(0 -2m 380n -2m 381n 2m 580n 2m 581n -2m 780n -2m 781n 2m)
xrref source vref vss sky130_fd_pr__res_high_po_5p73 l=16.5
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CLOCK RUNNING AT THE DAC, as in the power-on search; SEARCH high closes the latch clock, and TRIAL
* high turns the half step off, as in a trial
vclk clks 0 pulse(0 {vdd} 20n 100p 100p 24.9n 50n)
xclk clks clk vdd vss drive
xcontrols trim0 trim1 trim2 trim3 trim4 search_low trial_low pd hold idle_clk cmp_out cmp_load vdd vss
+ untrimmed_controls
xsearch vdd search vdd vss drive
xtrial vdd trial vdd vss drive
xcode static_clk d0 d1 d2 d3 d4 d5 d6 d7 vdd vss full_scale_code

* STROBES through the bridge and buffer that the logic's cmp_clk takes
astrobe [strobe_d] strobes
.model strobes d_source(input_file="$ROOT/build/decision.stim")
abridge [strobe_d] [bcmpclk] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
xcmpclk bcmpclk cmp_clk vdd vss drive

xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out
+ iref vref ioutp ioutn nunitsteer
xloadp ioutp vss output_load
xloadn ioutn vss output_load

.control
op
let level = v(ioutp)
alter vlevel dc = $&level
echo "level_v = $&level"

* the setting of the poweron and trim benches
set xtrtol=7
save v(vdd) v(ioutp) v(vref) v(cmp_out)
tran 10n 1000n

* INPUT AT EACH STROBE, one nanosecond before its edge
let input = v(ioutp) - v(vref)
meas tran input_1 find input at=269n
meas tran input_2 find input at=469n
meas tran input_3 find input at=669n
meas tran input_4 find input at=869n
let input_error = abs(input_1 - 2m)
let input_error = max(input_error, abs(input_2 + 2m))
let input_error = max(input_error, abs(input_3 - 2m))
let input_error = max(input_error, abs(input_4 + 2m))
let input_error_mv = 1000 * input_error
echo "input_error_mv = $&input_error_mv"

* DECISIONS read from the set-reset latch two cycles after each strobe, as the logic reads them
meas tran out_1 find v(cmp_out) at=370n
meas tran out_2 find v(cmp_out) at=570n
meas tran out_3 find v(cmp_out) at=770n
meas tran out_4 find v(cmp_out) at=970n
let half = 0.5 * v(vdd)[0]
let wrong_decisions = (out_1 lt half) + (out_2 gt half) + (out_3 lt half) + (out_4 gt half)
echo "wrong_decisions = $&wrong_decisions"
.endc
.end
