v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=CLK}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=D}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=CD}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=IOUTP}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=IOUTN}
T {CLOCK INVERTER} -200 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -480 0 0 {name=MCKP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -450 0 1 {name=l1 lab=CLKB}
C {lab_pin.sym} -220 -480 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -180 -510 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -180 -480 0 1 {name=l4 lab=VDD}
T {minimum, drives two gates} -40 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -380 0 0 {name=MCKN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -410 0 1 {name=l5 lab=CLKB}
C {lab_pin.sym} -220 -380 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} -180 -350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -180 -380 0 1 {name=l8 lab=VSS}
T {minimum} -40 -390 0 0 0.2 0.2 {}
T {INPUT GATE, OPEN WHILE CLK IS LOW} 300 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=MTP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -450 0 1 {name=l9 lab=M}
C {lab_pin.sym} 280 -480 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 320 -510 0 1 {name=l11 lab=D}
C {lab_pin.sym} 320 -480 0 1 {name=l12 lab=VDD}
T {minimum, opens first on the falling CLK} 460 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=MTN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=l13 lab=M}
C {lab_pin.sym} 280 -380 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 320 -350 0 1 {name=l15 lab=D}
C {lab_pin.sym} 320 -380 0 1 {name=l16 lab=VSS}
T {minimum} 460 -390 0 0 0.2 0.2 {}
T {STORAGE LOOP} 800 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -480 0 0 {name=MI1P L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -450 0 1 {name=l17 lab=MB}
C {lab_pin.sym} 780 -480 0 0 {name=l18 lab=M}
C {lab_pin.sym} 820 -510 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -480 0 1 {name=l20 lab=VDD}
T {minimum, drives the N-side NOR} 960 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -380 0 0 {name=MI1N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=l21 lab=MB}
C {lab_pin.sym} 780 -380 0 0 {name=l22 lab=M}
C {lab_pin.sym} 820 -350 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -380 0 1 {name=l24 lab=VSS}
T {minimum} 960 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -480 0 0 {name=MI2P L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -450 0 1 {name=l25 lab=MF}
C {lab_pin.sym} 1280 -480 0 0 {name=l26 lab=MB}
C {lab_pin.sym} 1320 -510 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1320 -480 0 1 {name=l28 lab=VDD}
T {minimum, drives the P-side NOR} 1460 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -380 0 0 {name=MI2N L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -410 0 1 {name=l29 lab=MF}
C {lab_pin.sym} 1280 -380 0 0 {name=l30 lab=MB}
C {lab_pin.sym} 1320 -350 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1320 -380 0 1 {name=l32 lab=VSS}
T {minimum} 1460 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -480 0 0 {name=MHP L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -450 0 1 {name=l33 lab=M}
C {lab_pin.sym} 1780 -480 0 0 {name=l34 lab=CLKB}
C {lab_pin.sym} 1820 -510 0 1 {name=l35 lab=MF}
C {lab_pin.sym} 1820 -480 0 1 {name=l36 lab=VDD}
T {minimum, closes the loop while CLK is high} 1960 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -380 0 0 {name=MHN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -410 0 1 {name=l37 lab=M}
C {lab_pin.sym} 1780 -380 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 1820 -350 0 1 {name=l39 lab=MF}
C {lab_pin.sym} 1820 -380 0 1 {name=l40 lab=VSS}
T {minimum} 1960 -390 0 0 0.2 0.2 {}
T {CROSS-COUPLED NOR DRIVER} -200 -160 0 0 0.4 0.4 {}
T {Each gate rises only after the other has fallen past the NOR threshold, so the switch gates cross low
and one switch is always on. The series PMOS are kept narrow to slow the rise further.} -200 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MPA1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 30 0 1 {name=l41 lab=NP}
C {lab_pin.sym} -220 0 0 0 {name=l42 lab=MF}
C {lab_pin.sym} -180 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} -180 0 0 1 {name=l44 lab=VDD}
T {series pair, slow rise keeps the crossing low} -40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=MPA2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 130 0 1 {name=l45 lab=GP}
C {lab_pin.sym} -220 100 0 0 {name=l46 lab=GN}
C {lab_pin.sym} -180 70 0 1 {name=l47 lab=NP}
C {lab_pin.sym} -180 100 0 1 {name=l48 lab=VDD}
T {late input next to the output} -40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNA1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l49 lab=GP}
C {lab_pin.sym} 280 0 0 0 {name=l50 lab=MF}
C {lab_pin.sym} 320 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l52 lab=VSS}
T {fast fall turns the P switch on} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MNA2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l53 lab=GP}
C {lab_pin.sym} 280 100 0 0 {name=l54 lab=GN}
C {lab_pin.sym} 320 130 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l56 lab=VSS}
T {matches MNA1} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPB1 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l57 lab=NN}
C {lab_pin.sym} 780 0 0 0 {name=l58 lab=MB}
C {lab_pin.sym} 820 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l60 lab=VDD}
T {mirror of MPA1} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MPB2 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l61 lab=GN}
C {lab_pin.sym} 780 100 0 0 {name=l62 lab=GP}
C {lab_pin.sym} 820 70 0 1 {name=l63 lab=NN}
C {lab_pin.sym} 820 100 0 1 {name=l64 lab=VDD}
T {mirror of MPA2} 960 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNB1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l65 lab=GN}
C {lab_pin.sym} 1280 0 0 0 {name=l66 lab=MB}
C {lab_pin.sym} 1320 30 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l68 lab=VSS}
T {mirror of MNA1} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MNB2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l69 lab=GN}
C {lab_pin.sym} 1280 100 0 0 {name=l70 lab=GP}
C {lab_pin.sym} 1320 130 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l72 lab=VSS}
T {mirror of MNA2} 1460 90 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=CWP m=1 value=5f}
C {lab_pin.sym} 1800 -30 0 0 {name=l73 lab=GP}
C {lab_pin.sym} 1800 30 0 0 {name=l74 lab=VSS}
T {wire estimate, gate run to the switch} 1840 -10 0 0 0.2 0.2 {}
C {capa.sym} 1800 100 0 0 {name=CWN m=1 value=5f}
C {lab_pin.sym} 1800 70 0 0 {name=l75 lab=GN}
C {lab_pin.sym} 1800 130 0 0 {name=l76 lab=VSS}
T {wire estimate, gate run to the switch} 1840 90 0 0 0.2 0.2 {}
T {SWITCH PAIR} -200 260 0 0 0.4 0.4 {}
T {Gate area is held at 5.1 um2 at every weight, so every driver sees the same load and no dummy gate is needed.
5.1 um2 keeps the threshold spread near 4.8 mV. W/L follows weight to the power 0.925 rather than weight,
which offsets the short-channel drop in VSG at weight 16 and keeps CD within 25 mV across weights.} -200 300 0 0 0.25 0.25 {}
T {PARAMETER} -1400 -560 0 0 0.4 0.4 {}
T {The symbol's format carries the token @weight=16 ahead of @symname. xschem copies it onto the
.subckt line when this cell is the top, and prints nothing for it on an instance line.
extra=weight keeps the template default from being written twice under a parent.
Keep the default in the format and the template equal.} -1400 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 440 0 0 {name=MSP L='sqrt(5.1/pow(weight,0.925))' W='sqrt(5.1*pow(weight,0.925))' nf=1 ad='0.29*sqrt(5.1*pow(weight,0.925))' as='0.29*sqrt(5.1*pow(weight,0.925))' pd='2*(sqrt(5.1*pow(weight,0.925))+0.29)' ps='2*(sqrt(5.1*pow(weight,0.925))+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 470 0 1 {name=l77 lab=IOUTP}
C {lab_pin.sym} -220 440 0 0 {name=l78 lab=GP}
C {lab_pin.sym} -180 410 0 1 {name=l79 lab=CD}
C {lab_pin.sym} -180 440 0 1 {name=l80 lab=VDD}
T {sets CD near 1.0 V at ss_cold, well at VDD raises it at tt and ff_hot} -40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 440 0 0 {name=MSN L='sqrt(5.1/pow(weight,0.925))' W='sqrt(5.1*pow(weight,0.925))' nf=1 ad='0.29*sqrt(5.1*pow(weight,0.925))' as='0.29*sqrt(5.1*pow(weight,0.925))' pd='2*(sqrt(5.1*pow(weight,0.925))+0.29)' ps='2*(sqrt(5.1*pow(weight,0.925))+0.29)' nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l81 lab=IOUTN}
C {lab_pin.sym} 280 440 0 0 {name=l82 lab=GN}
C {lab_pin.sym} 320 410 0 1 {name=l83 lab=CD}
C {lab_pin.sym} 320 440 0 1 {name=l84 lab=VDD}
T {matches MSP} 460 430 0 0 0.2 0.2 {}
