* nunitsteer trim_sweep: trim_array alone, ITRIM held at the VBP level, the 32 codes on operating points

vdd vdd 0 {vdd}
vss vss 0 0

* VBP LEVEL: a reference unit at its nominal current
irep vbp_replica 0 1.961u
xrep vbp_replica vbp_replica vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
evbp vbp_level 0 vbp_replica 0 1

* CODE: one source swept over 0 to 31, each bit at a rail
iref vdd iref 10u
vcode code 0 0
bt0 trim0 0 v = {vdd} * (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01))
bt1 trim1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bt2 trim2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
bt3 trim3 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
bt4 trim4 0 v = {vdd} * floor(v(code) / 16 + 0.01)

* DUT: TRIAL, PD and HOLD low; IBO and IBC into copies of the diodes they feed
xdut vdd vss iref trim0 trim1 trim2 trim3 trim4 vss vss vss itrim ibo ibc trim_array
vitrim itrim vbp_level 0
xbo ibo ibo vdd vdd sky130_fd_pr__pfet_01v8_lvt l=20 w=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
xbc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.control
save i(vitrim)
dc vcode 0 31 1
let itrim = -1e6 * i(vitrim)

* DNL against the endpoint line, in nominal steps (1/64 of ITRIM at the reset code 13)
let nominal_step_ua = itrim[13] / 64
let fit_step_ua = (itrim[31] - itrim[0]) / 31
let dnl = vector(31)
let index = 0
while index < 31
  let dnl[index] = (itrim[index + 1] - itrim[index] - fit_step_ua) / nominal_step_ua
  let index = index + 1
end
let dnl_steps = vecmax(abs(dnl))
let worst_code = 0
let index = 0
while index < 31
  if abs(dnl[index]) >= dnl_steps
    let worst_code = index + 1
  end
  let index = index + 1
end
let itrim_ua = itrim[13]
let itrim_code0_ua = itrim[0]
let itrim_code31_ua = itrim[31]
let fit_against_nominal = fit_step_ua / nominal_step_ua
echo "itrim_ua = $&itrim_ua"
echo "itrim_code0_ua = $&itrim_code0_ua"
echo "itrim_code31_ua = $&itrim_code31_ua"
echo "nominal_step_ua = $&nominal_step_ua"
echo "fit_against_nominal = $&fit_against_nominal"
echo "dnl_steps = $&dnl_steps"
echo "worst_code = $&worst_code"
.endc
.end
