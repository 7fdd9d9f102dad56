* latch_driver bench: weight 16 and weight 1 segments switched at 20 MS/s

* SUPPLIES
* Each segment and the fixtures have their own source, so the supply current is the block's alone.
vdd16 vdd16 0 {vdd}
vdd1 vdd1 0 {vdd}
vbuf vbuf 0 {vdd}
vfix vfix 0 {vdd}

* CLOCK AND DATA
* CLK is high from 25 ns in each 50 ns period. D changes 2 ns after each rising edge,
* while the latches hold, and reaches the outputs on the next falling edge.
vclk clk_src 0 pwl(0 0 24.9n 0 25.1n {vdd} 49.9n {vdd} 50.1n 0
+ 74.9n 0 75.1n {vdd} 99.9n {vdd} 100.1n 0
+ 124.9n 0 125.1n {vdd} 149.9n {vdd} 150.1n 0
+ 174.9n 0 175.1n {vdd} 199.9n {vdd} 200.1n 0
+ 224.9n 0 225.1n {vdd} 249.9n {vdd} 250.1n 0)
vd d_src 0 pwl(0 0 26.9n 0 27.1n {vdd} 76.9n {vdd} 77.1n 0
+ 126.9n 0 127.1n {vdd} 176.9n {vdd} 177.1n 0 226.9n 0 227.1n {vdd})
xbclk clk_src 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
xbd d_src 0 0 vbuf vbuf d sky130_fd_sc_hd__buf_2

* SEGMENTS
xd16 vdd16 0 clk d cd16 outp16 outn16 latch_driver weight=16
xd1 vdd1 0 clk d cd1 outp1 outn1 latch_driver weight=1

* CASCODE STAND-INS
icd16 vfix cd16 31.376u
icd1 vfix cd1 1.961u
ccd16 cd16 0 50f
ccd1 cd1 0 50f

* GATE CROSSING PROBES
bgd16 gate_difference16 0 v=v(xd16.gp)-v(xd16.gn)
bgd1 gate_difference1 0 v=v(xd1.gp)-v(xd1.gn)
bgp16 gate_p16 0 v=v(xd16.gp)
bgp1 gate_p1 0 v=v(xd1.gp)

* OUTPUT LOADS
xrp16 outp16 0 0 sky130_fd_pr__res_high_po_1p41 l=3.24
xrn16 outn16 0 0 sky130_fd_pr__res_high_po_1p41 l=3.24
xrp1 outp1 0 0 sky130_fd_pr__res_high_po_1p41 l=3.24
xrn1 outn1 0 0 sky130_fd_pr__res_high_po_1p41 l=3.24
xcp16 outp16 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
xcn16 outn16 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
xcp1 outp1 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
xcn1 outn1 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5

.control
save clk gate_difference16 gate_difference1 gate_p16 gate_p1 outp16 outp1 cd16 cd1 vdd16#branch vdd1#branch vbuf
tran 10p 260n

meas tran supply find v(vbuf) at=1n
let mid = supply / 2

* CLOCK EDGES
meas tran t_clk_on when v(clk)=$&mid fall=1 td=140n
meas tran t_clk_off when v(clk)=$&mid fall=1 td=190n

* PER-WEIGHT FIGURES
* The output rises at the 150 ns edge and falls at the 200 ns edge.
foreach w 16 1
  meas tran low find v(outp$w) at=148n
  meas tran high find v(outp$w) at=198n
  let half = (low + high) / 2
  meas tran t_out_rise when v(outp$w)=$&half rise=1 td=140n
  meas tran t_out_fall when v(outp$w)=$&half fall=1 td=190n
  meas tran t_gate_on when v(gate_difference$w)=0 td=140n
  meas tran t_gate_off when v(gate_difference$w)=0 td=190n
  meas tran v_cross_on find v(gate_p$w) at=$&t_gate_on
  meas tran v_cross_off find v(gate_p$w) at=$&t_gate_off
  let band = (high - low) / $w / 2
  let target = high - band
  meas tran t_settle when v(outp$w)=$&target rise=1 td=140n
  meas tran peak max v(outp$w) from=150n to=198n
  meas tran cd_least min v(cd$w) from=145n to=215n
  meas tran cd_most max v(cd$w) from=145n to=215n
  meas tran cd_steady find v(cd$w) at=195n
  meas tran current avg i(vdd$w) from=45n to=245n

  let value = (t_out_rise - t_clk_on) * 1e9
  echo "delay_out_rise_ns_w$w = $&value"
  let value = (t_out_fall - t_clk_off) * 1e9
  echo "delay_out_fall_ns_w$w = $&value"
  let value = (t_gate_on - t_clk_on) * 1e9
  echo "delay_gate_rise_ns_w$w = $&value"
  let value = (t_gate_off - t_clk_off) * 1e9
  echo "delay_gate_fall_ns_w$w = $&value"
  let value = (t_settle - t_clk_on) * 1e9
  echo "settle_half_lsb_ns_w$w = $&value"
  let value = (peak - high) / (2 * band)
  echo "overshoot_lsb_w$w = $&value"
  echo "gate_cross_rise_v_w$w = $&v_cross_on"
  echo "gate_cross_fall_v_w$w = $&v_cross_off"
  echo "cd_least_v_w$w = $&cd_least"
  echo "cd_most_v_w$w = $&cd_most"
  echo "cd_steady_v_w$w = $&cd_steady"
  let value = (high - low) * 1e3
  echo "swing_mv_w$w = $&value"
  let value = -current * 1e6
  echo "supply_current_ua_w$w = $&value"
end
echo "half_supply_v = $&mid"

* TRIMMED CURRENT
* The trim can raise the unit current by 1.24 times, which sets the highest CD.
alter icd16 38.906u
alter icd1 2.4316u
op
echo "cd_trimmed_v_w16 = $&v(cd16)"
echo "cd_trimmed_v_w1 = $&v(cd1)"
.endc
.end
