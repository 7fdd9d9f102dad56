v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 120 0 0 {name=p4 lab=INN}
C {opin.sym} -200 160 0 0 {name=p5 lab=OUT}
C {iopin.sym} -200 200 0 0 {name=p6 lab=IBO}
C {ipin.sym} -200 240 0 0 {name=p7 lab=PD}
C {ipin.sym} -200 280 0 0 {name=p8 lab=HOLD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M_BIAS
L=20
W=30
nf=5
mult=1
ad=5.22
as=5.22
pd=37.74
ps=37.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=IBO}
C {lab_pin.sym} 20 -30 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IBO}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {IBO diode at 5 uA, a copy of M_TOPP. LVT keeps IBO 0.63 V above ground at ss_cold for the trim-array sink} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M_TOPP
L=20
W=30
nf=5
mult=1
ad=5.22
as=5.22
pd=37.74
ps=37.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 30 2 0 {name=l5 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 520 -30 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=IBO}
C {lab_pin.sym} 520 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {top source at 5 uA. 600 um2 and 0.3 V of overdrive keep its share of the offset near 0.3 mV} 440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M_TOPN
L=20
W=30
nf=5
mult=1
ad=5.22
as=5.22
pd=37.74
ps=37.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 30 2 0 {name=l9 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 1020 -30 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l11 sig_type=std_logic lab=IBO}
C {lab_pin.sym} 1020 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {top source, matched to M_TOPP} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M_TAILREF
L=20
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 30 2 0 {name=l13 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1520 -30 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l15 sig_type=std_logic lab=IBO}
C {lab_pin.sym} 1520 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {0.83 uA into the tail diode} 1440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M_CASNREF
L=20
W=5
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 30 2 0 {name=l17 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2020 -30 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l19 sig_type=std_logic lab=IBO}
C {lab_pin.sym} 2020 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
T {0.83 uA into the VCN diode} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M_INP
L=5
W=40
nf=4
mult=1
ad=5.8
as=8.7
pd=41.16
ps=61.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -30 2 0 {name=l21 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 2520 30 2 0 {name=l22 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2480 0 0 0 {name=l23 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2520 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {input pair at 3 uA each, 200 um2 for offset, near weak inversion for gm} 2440 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M_INN
L=5
W=40
nf=4
mult=1
ad=5.8
as=8.7
pd=41.16
ps=61.74
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 2 0 {name=l25 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 20 430 2 0 {name=l26 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l27 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 400 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {input pair, matched to M_INP} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M_NBIAS
L=4
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 370 2 0 {name=l29 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 520 430 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 400 0 0 {name=l31 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 520 400 2 0 {name=l32 sig_type=std_logic lab=VSS}
T {tail bias diode} 440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M_TAIL
L=4
W=14
nf=7
mult=1
ad=2.32
as=2.32
pd=18.32
ps=18.32
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 370 2 0 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 430 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l35 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1020 400 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {tail at 6 uA, seven diode fingers} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M_CASPSINK
L=4
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 370 2 0 {name=l37 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1520 430 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l39 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1520 400 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {sinks the VCP diode current, a copy of M_NBIAS} 1440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M_CASPBIAS
L=1
W=3
nf=1
mult=1
ad=0.87
as=0.87
pd=6.58
ps=6.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 430 2 0 {name=l41 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2020 370 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 400 0 0 {name=l43 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2020 400 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {VCP diode. Standard VT against the LVT cascodes leaves the top sources 70 to 90 mV above Vdsat at every corner} 1940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=M_CASNBIAS
L=12
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 370 2 0 {name=l45 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2520 430 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 400 0 0 {name=l47 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2520 400 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {VCN diode at high current density, so the sinks sit about 0.11 V above Vdsat} 2440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M_CASP
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 830 2 0 {name=l49 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 20 770 2 0 {name=l50 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} -20 800 0 0 {name=l51 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 20 800 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {PMOS cascode, L=1 keeps the folding pole high at 2 uA} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=M_CASN
L=1
W=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 830 2 0 {name=l53 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 520 770 2 0 {name=l54 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 480 800 0 0 {name=l55 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 520 800 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {PMOS cascode, matched to M_CASP} 440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=M_CASMIRROR
L=1
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 770 2 0 {name=l57 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1020 830 2 0 {name=l58 sig_type=std_logic lab=SINKP}
C {lab_pin.sym} 980 800 0 0 {name=l59 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1020 800 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {NMOS cascode, diode side} 940 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 800 0 0 {name=M_CASOUT
L=1
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 770 2 0 {name=l61 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1520 830 2 0 {name=l62 sig_type=std_logic lab=SINKN}
C {lab_pin.sym} 1480 800 0 0 {name=l63 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1520 800 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {NMOS cascode, output side} 1440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M_SINKP
L=9
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 770 2 0 {name=l65 sig_type=std_logic lab=SINKP}
C {lab_pin.sym} 2020 830 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 800 0 0 {name=l67 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2020 800 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {mirror at 2 uA, 54 um2 for offset. Vdsat of 0.15 V keeps the output floor near 0.31 V} 1940 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=M_SINKN
L=9
W=6
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 770 2 0 {name=l69 sig_type=std_logic lab=SINKN}
C {lab_pin.sym} 2520 830 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 800 0 0 {name=l71 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2520 800 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {mirror, matched to M_SINKP} 2440 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C_COMP model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 1230 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {compensation, 3.2 pF in four 20 um squares, because the kit cell stops at 30 um. With the reference cascode gate it puts the loop UGF near 3 MHz} 60 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M_PDINVP
L=0.5
W=1
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1570 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1630 2 0 {name=l84 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -20 1600 0 0 {name=l85 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 1600 2 0 {name=l86 sig_type=std_logic lab=VDD}
T {PD inverter. It is static, so L=0.5 keeps its leakage low} -60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=M_PDINVN
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 1570 2 0 {name=l87 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 520 1630 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1600 0 0 {name=l89 sig_type=std_logic lab=PD}
C {lab_pin.sym} 520 1600 2 0 {name=l90 sig_type=std_logic lab=VSS}
T {PD inverter} 440 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=M_PDIBO
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1570 2 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1630 2 0 {name=l92 sig_type=std_logic lab=IBO}
C {lab_pin.sym} 980 1600 0 0 {name=l93 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1020 1600 2 0 {name=l94 sig_type=std_logic lab=VDD}
T {IBO to VDD in power-down. The sink is off by then, so any size holds it} 940 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=M_PDVCP
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 1570 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1630 2 0 {name=l96 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1480 1600 0 0 {name=l97 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1520 1600 2 0 {name=l98 sig_type=std_logic lab=VDD}
T {VCP to VDD in power-down} 1440 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=M_PDNBIAS
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 1570 2 0 {name=l99 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2020 1630 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1600 0 0 {name=l101 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2020 1600 2 0 {name=l102 sig_type=std_logic lab=VSS}
T {NBIAS to VSS in power-down. The pull switches are minimum width, with L=0.5 for low leakage} 1940 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1600 0 0 {name=M_PDVCN
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 1570 2 0 {name=l103 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2520 1630 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2480 1600 0 0 {name=l105 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2520 1600 2 0 {name=l106 sig_type=std_logic lab=VSS}
T {VCN to VSS in power-down} 2440 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M_PDMIRROR
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1970 2 0 {name=l107 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 20 2030 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2000 0 0 {name=l109 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 2000 2 0 {name=l110 sig_type=std_logic lab=VSS}
T {MIRROR to VSS in power-down. Its leakage at ff_hot is far below the 2 uA of the mirror} -60 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=M_HOLD
L=0.5
W=2
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0
nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 1970 2 0 {name=l111 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 520 2030 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 2000 0 0 {name=l113 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 520 2000 2 0 {name=l114 sig_type=std_logic lab=VSS}
T {parks OUT at VSS while HOLD is high. Against the whole 5 uA of OTA output it holds OUT within 5 mV of VSS at every corner} 440 2050 0 0 0.2 0.2 {}
