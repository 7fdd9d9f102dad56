* strongarm_comparator testbench: trip point by bisection, then held decisions at +-20 mV and +-2 mV

* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vss vss 0 0

* CLOCK
* One strobe at 10 ns for each bisection step (runs of 60 ns), then four strobes 100 ns apart
* for the held decisions, each read just before the next strobe.
vclk clk_src 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0 120n 0 120.1n {vdd} 150n {vdd} 150.1n 0
+ 220n 0 220.1n {vdd} 250n {vdd} 250.1n 0 320n 0 320.1n {vdd} 350n {vdd} 350.1n 0
+ 420n 0 420.1n {vdd} 450n {vdd} 450.1n 0)
xclkbuf clk_src vss vss vlogic vlogic clk sky130_fd_sc_hd__buf_2

* INPUTS at a 0.5 V common mode, each through 1 kohm, with the DAC's 2 pF on INP
* A bisection step sets the DC sources. The steps of the held decisions start at 70 ns, after
* the last bisection run has ended, so those runs see only the DC part.
vinp_dc inp_dc 0 dc 0.5
vinn_dc inn_dc 0 dc 0.5
vinp_step inp_src inp_dc pwl(0 0 70n 0 71n -10m 170n -10m 171n 10m 270n 10m 271n -1m 370n -1m 371n 1m)
vinn_step inn_src inn_dc pwl(0 0 70n 0 71n 10m 170n 10m 171n -10m 270n -10m 271n 1m 370n 1m 371n -1m)
xrinp inp_src inp vss sky130_fd_pr__res_high_po_0p69 l=1
xcinp inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xrinn inn_src inn vss sky130_fd_pr__res_high_po_0p69 l=1

xdut vdd vss clk inp inn out strongarm_comparator

* LOAD
cwire out vss 10f   ; wire estimate to the control logic
xload out vss vss vlogic vlogic load_x sky130_fd_sc_hd__buf_2

.control
save v(out) v(vdd)

* TRIP POINT
* Each step is one strobe from the operating point, read from the set-reset latch after reset.
* Ten halvings of +-20 mV leave 0.04 mV, and an offset beyond the range prints as 20 mV.
* The search lives in the const plot, because every tran makes a plot of its own.
setplot const
let low = -20m
let high = 20m
let steps = 0
while steps < 10
  let middle = (low + high) / 2
  let inp_level = 0.5 + middle / 2
  let inn_level = 0.5 - middle / 2
  alter vinp_dc dc = $&inp_level
  alter vinn_dc dc = $&inn_level
  tran 0.05n 60n
  if v(out)[length(v(out)) - 1] gt 0.5 * v(vdd)[0]
    setplot const
    let high = middle
  else
    setplot const
    let low = middle
  end
  let steps = steps + 1
end
let offset_mv = 1000 * (low + high) / 2
let offset_magnitude_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_magnitude_mv = $&offset_magnitude_mv"

* HELD DECISIONS, -20, +20, -2 and +2 mV, so that every strobe turns the latch over
alter vinp_dc dc = 0.5
alter vinn_dc dc = 0.5
tran 0.05n 500n
let half = 0.5 * v(vdd)[0]
meas tran out_m20mv find v(out) at=195n
meas tran out_p20mv find v(out) at=295n
meas tran out_m2mv find v(out) at=395n
meas tran out_p2mv find v(out) at=495n
let wrong_decisions = (out_m20mv gt half) + (out_p20mv lt half) + (out_m2mv gt half) + (out_p2mv lt half)
echo "wrong_decisions = $&wrong_decisions"
.endc
.end
