* nunitsteer array: unit_array alone, every segment drain held at its full-scale level

vdd vdd 0 {vdd}
vss vss 0 0

* BIAS: the reference current at the nominal trim code and the VBC sink; VREG is set below
iref vbp 0 31.37u
ibc ibc 0 4u
vreg vreg 0 0.6

xarray vdd vbp vreg ibc xr xa cd0 cd1 cd2 cd3 cd4 cd5 cd6 cd7 cd8 cd9 cd10 cd11 cd12 cd13 cd14
+ cd15 cd16 cd17 cd18 unit_array

* FULL-SCALE CD LEVELS: a kit on-switch of each weight, gate low, drain on the 0.5 V output,
* carrying its segment's nominal current; its source is the level CD has in the DAC
vout out 0 0.5
.param unit = 1.961u
.param swl1 = 'sqrt(5.1/pow(1,0.925))' sww1 = 'sqrt(5.1*pow(1,0.925))'
.param swl2 = 'sqrt(5.1/pow(2,0.925))' sww2 = 'sqrt(5.1*pow(2,0.925))'
.param swl4 = 'sqrt(5.1/pow(4,0.925))' sww4 = 'sqrt(5.1*pow(4,0.925))'
.param swl8 = 'sqrt(5.1/pow(8,0.925))' sww8 = 'sqrt(5.1*pow(8,0.925))'
.param swl16 = 'sqrt(5.1/pow(16,0.925))' sww16 = 'sqrt(5.1*pow(16,0.925))'
irep1 vdd rep1 '1*unit'
irep2 vdd rep2 '2*unit'
irep4 vdd rep4 '4*unit'
irep8 vdd rep8 '8*unit'
irep16 vdd rep16 '16*unit'
xsw1 out 0 rep1 vdd sky130_fd_pr__pfet_01v8_lvt l={swl1} w={sww1} nf=1 ad='0.29*sww1' as='0.29*sww1' pd='2*(sww1+0.29)' ps='2*(sww1+0.29)'
xsw2 out 0 rep2 vdd sky130_fd_pr__pfet_01v8_lvt l={swl2} w={sww2} nf=1 ad='0.29*sww2' as='0.29*sww2' pd='2*(sww2+0.29)' ps='2*(sww2+0.29)'
xsw4 out 0 rep4 vdd sky130_fd_pr__pfet_01v8_lvt l={swl4} w={sww4} nf=1 ad='0.29*sww4' as='0.29*sww4' pd='2*(sww4+0.29)' ps='2*(sww4+0.29)'
xsw8 out 0 rep8 vdd sky130_fd_pr__pfet_01v8_lvt l={swl8} w={sww8} nf=1 ad='0.29*sww8' as='0.29*sww8' pd='2*(sww8+0.29)' ps='2*(sww8+0.29)'
xsw16 out 0 rep16 vdd sky130_fd_pr__pfet_01v8_lvt l={swl16} w={sww16} nf=1 ad='0.29*sww16' as='0.29*sww16' pd='2*(sww16+0.29)' ps='2*(sww16+0.29)'

* Unity buffers copy the replica levels, so the array's currents do not load them.
ecd1 level1 0 rep1 0 1
ecd2 level2 0 rep2 0 1
ecd4 level4 0 rep4 0 1
ecd8 level8 0 rep8 0 1
ecd16 level16 0 rep16 0 1

* SEGMENT DRAINS through zero-volt sources that measure each segment's current
vcd0 cd0 level16 0
vcd1 cd1 level16 0
vcd2 cd2 level16 0
vcd3 cd3 level16 0
vcd4 cd4 level16 0
vcd5 cd5 level16 0
vcd6 cd6 level16 0
vcd7 cd7 level16 0
vcd8 cd8 level16 0
vcd9 cd9 level16 0
vcd10 cd10 level16 0
vcd11 cd11 level16 0
vcd12 cd12 level16 0
vcd13 cd13 level16 0
vcd14 cd14 level16 0
vcd15 cd15 level1 0
vcd16 cd16 level2 0
vcd17 cd17 level4 0
vcd18 cd18 level8 0

.control
* VREG as a tester sets it: XR follows VREG, so each step moves VREG by XR - XA.
* The loop state is kept in shell variables, because every analysis starts a new plot.
set vreg_level = 0.6
set trials = 0
op
foreach trial 1 2 3 4 5 6 7 8
  let offset = v(xr) - v(xa)
  if abs(offset) < 20u
    break
  end
  let next = $vreg_level - offset
  set vreg_level = "$&next"
  set trials = $trial
  alter vreg dc = $vreg_level
  op
end
let xr_minus_xa_mv = 1000 * (v(xr) - v(xa))
echo "xr_minus_xa_mv = $&xr_minus_xa_mv"
echo "vreg_steps = $trials"
echo "vreg_v = $&v(vreg)"
echo "vbp_v = $&v(vbp)"
echo "xa_v = $&v(xa)"
echo "cd_unary_v = $&v(level16)"
echo "cd_bit0_v = $&v(level1)"
echo "cd_bit3_v = $&v(level8)"
write segments.raw i(vcd0) i(vcd1) i(vcd2) i(vcd3) i(vcd4) i(vcd5) i(vcd6) i(vcd7) i(vcd8) i(vcd9) i(vcd10) i(vcd11) i(vcd12) i(vcd13) i(vcd14) i(vcd15) i(vcd16) i(vcd17) i(vcd18)
.endc
.end
