* nunitsteer hvt_pfet_off: pfet_01v8_hvt off currents at and near the size inside dlygate4sd3_1

vdd vdd 0 {vdd}
vlow low 0 {vdd-0.1}

* GATE AND N-WELL AT VDD, DRAIN AT VSS OR 0.1 V BELOW VDD, CURRENT READ IN THE DRAIN SOURCE
x42_35 d42_35 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
v42_35 d42_35 0 0
x42_45 d42_45 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
v42_45 d42_45 0 0
x42_50 d42_50 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
v42_50 d42_50 0 0
x42_60 d42_60 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
v42_60 d42_60 0 0
x50_50 d50_50 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
v50_50 d50_50 0 0
x82_50 d82_50 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.5 nf=1 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
v82_50 d82_50 0 0
x42_50_low d42_50_low vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
v42_50_low d42_50_low low 0

.control
op
let w42_l35 = i(v42_35) * 1e9
let w42_l45 = i(v42_45) * 1e9
let w42_l50 = i(v42_50) * 1e9
let w42_l60 = i(v42_60) * 1e9
let w50_l50 = i(v50_50) * 1e9
let w82_l50 = i(v82_50) * 1e9
let w42_l50_low = i(v42_50_low) * 1e9
echo "w42_l35_na = $&w42_l35"
echo "w42_l45_na = $&w42_l45"
echo "w42_l50_na = $&w42_l50"
echo "w42_l60_na = $&w42_l60"
echo "w50_l50_na = $&w50_l50"
echo "w82_l50_na = $&w82_l50"
echo "w42_l50_small_vds_na = $&w42_l50_low"
.endc
.end
