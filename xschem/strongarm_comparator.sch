v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -760 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 -720 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 40 -680 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 40 -640 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 40 -600 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=MCP
L=0.15
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {clock inverter, evaluates while CLK is high} 240 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -700 0 0 {name=MCN
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -730 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 740 -670 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -700 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 740 -700 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {clock inverter pull-down} 660 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -700 0 0 {name=MT
L=0.5
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -670 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1160 -730 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -700 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1160 -700 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {tail switch, narrow and long so it limits the evaluation current and the pair runs at high gm/Id. Off in reset, so only leakage flows} 1080 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -480 0 0 {name=M3
L=1
W=8
nf=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -450 0 1 {name=l21 sig_type=std_logic lab=dec_n}
C {devices/lab_pin.sym} 740 -510 0 1 {name=l22 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 700 -480 0 0 {name=l23 sig_type=std_logic lab=dec_p}
C {devices/lab_pin.sym} 740 -480 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {latch pmos, LVT and wide so it conducts before the pair drains reach the tail. Its mismatch reaches the input divided by about 10} 660 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 -480 0 0 {name=M4
L=1
W=8
nf=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -450 0 1 {name=l25 sig_type=std_logic lab=dec_p}
C {devices/lab_pin.sym} 1160 -510 0 1 {name=l26 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l27 sig_type=std_logic lab=dec_n}
C {devices/lab_pin.sym} 1160 -480 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {matched to M3} 1080 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -480 0 0 {name=M5
L=0.5
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -510 0 1 {name=l29 sig_type=std_logic lab=dec_n}
C {devices/lab_pin.sym} 1580 -450 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -480 0 0 {name=l31 sig_type=std_logic lab=dec_p}
C {devices/lab_pin.sym} 1580 -480 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {latch nmos, input-referred offset sensitivity below 0.1} 1500 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=M6
L=0.5
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l33 sig_type=std_logic lab=dec_p}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l35 sig_type=std_logic lab=dec_n}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {matched to M5} 240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -260 0 0 {name=MR1
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -290 0 1 {name=l37 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 -260 0 0 {name=l39 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {reset, clears the pair drain so no decision is remembered} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -260 0 0 {name=MR2
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -290 0 1 {name=l41 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1160 -230 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 -260 0 0 {name=l43 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1160 -260 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {reset, matched to MR1} 1080 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -260 0 0 {name=MR3
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -290 0 1 {name=l45 sig_type=std_logic lab=dec_n}
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -260 0 0 {name=l47 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1580 -260 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {reset, output rests low} 1500 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MR4
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l49 sig_type=std_logic lab=dec_p}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l51 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {reset, matched to MR3} 240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -40 0 0 {name=MQP1
L=0.15
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -10 0 1 {name=l53 sig_type=std_logic lab=q_mid}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l55 sig_type=std_logic lab=dec_n}
C {devices/lab_pin.sym} 740 -40 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {nor stack, twice the nmos width for a mid-rail threshold} 660 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -40 0 0 {name=MQP2
L=0.15
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=l57 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l58 sig_type=std_logic lab=q_mid}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l59 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1160 -40 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {nor stack} 1080 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -40 0 0 {name=MQN1
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l61 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 -10 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -40 0 0 {name=l63 sig_type=std_logic lab=dec_n}
C {devices/lab_pin.sym} 1580 -40 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {nor pull-down} 1500 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=MQN2
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 150 0 1 {name=l65 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 210 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 180 0 0 {name=l67 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 180 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {nor pull-down} 240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 180 0 0 {name=MBP1
L=0.15
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 210 0 1 {name=l69 sig_type=std_logic lab=qb_mid}
C {devices/lab_pin.sym} 740 150 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 180 0 0 {name=l71 sig_type=std_logic lab=dec_p}
C {devices/lab_pin.sym} 740 180 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {mirror of the q gate so both latch outputs see the same load} 660 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 180 0 0 {name=MBP2
L=0.15
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 210 0 1 {name=l73 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1160 150 0 1 {name=l74 sig_type=std_logic lab=qb_mid}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l75 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1160 180 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {nor stack} 1080 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 180 0 0 {name=MBN1
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l77 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1580 210 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l79 sig_type=std_logic lab=dec_p}
C {devices/lab_pin.sym} 1580 180 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {nor pull-down} 1500 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MBN2
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 370 0 1 {name=l81 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 430 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 400 0 0 {name=l83 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {nor pull-down} 240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MOP
L=0.15
W=2
nf=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 430 0 1 {name=l85 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 740 370 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 400 0 0 {name=l87 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 740 400 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {output inverter, isolates the latch from the logic input and wire} 660 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=MON
L=0.15
W=1
nf=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 370 0 1 {name=l89 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1160 430 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l91 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1160 400 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {output inverter pull-down} 1080 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 700 0 0 {name=M1A
L=2
W=8
nf=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 730 0 1 {name=l200 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 320 670 0 1 {name=l201 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 700 0 0 {name=l202 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 700 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 700 0 0 {name=M1B
L=2
W=8
nf=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 730 0 1 {name=l204 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 740 670 0 1 {name=l205 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 700 700 0 0 {name=l206 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 740 700 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 700 0 0 {name=M1C
L=2
W=8
nf=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 730 0 1 {name=l208 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1160 670 0 1 {name=l209 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l210 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1160 700 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 700 0 0 {name=M1D
L=2
W=8
nf=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l212 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l213 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l214 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1580 700 0 1 {name=l215 sig_type=std_logic lab=VDD}
T {input pair, LVT for the 0.5 V common mode. 64 um2 a side keeps the pair mismatch near 1.3 mV sigma, drawn as four single fingers a side in a common-centroid row} 240 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 920 0 0 {name=M2A
L=2
W=8
nf=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 950 0 1 {name=l216 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 320 890 0 1 {name=l217 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 920 0 0 {name=l218 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 320 920 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 920 0 0 {name=M2B
L=2
W=8
nf=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 740 950 0 1 {name=l220 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 740 890 0 1 {name=l221 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 700 920 0 0 {name=l222 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 740 920 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 920 0 0 {name=M2C
L=2
W=8
nf=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 950 0 1 {name=l224 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1160 890 0 1 {name=l225 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l226 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1160 920 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 920 0 0 {name=M2D
L=2
W=8
nf=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 950 0 1 {name=l228 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1580 890 0 1 {name=l229 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l230 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1580 920 0 1 {name=l231 sig_type=std_logic lab=VDD}
T {matched to M1A..M1D} 240 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1160 0 0 {name=C2A model=cap_mim_m3_1 W=30 L=16.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1130 0 1 {name=l232 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 720 1190 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1160 0 0 {name=C2B model=cap_mim_m3_1 W=30 L=16.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1130 0 1 {name=l234 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1140 1190 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {2 pF on INN, two 30 x 16.5 um plates because the kit's cell stops at 30 um a side, matches the 1 kohm || 2 pF of the DAC output on INP. The input pair kicks both gates by the same charge at the clock edge, and only matched source impedances keep that common mode} 660 1210 0 0 0.2 0.2 {}
