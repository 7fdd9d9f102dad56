v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=D0 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=D1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=D2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=D3 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=D4 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=D5 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=D6 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=D7 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=S0 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=S1 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=S2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=S3 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=S4 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=S5 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=S6 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=S7 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=S8 dir=out}
B 5 97.5 177.5 102.5 182.5 {name=S9 dir=out}
B 5 97.5 197.5 102.5 202.5 {name=S10 dir=out}
B 5 97.5 217.5 102.5 222.5 {name=S11 dir=out}
B 5 97.5 237.5 102.5 242.5 {name=S12 dir=out}
B 5 97.5 257.5 102.5 262.5 {name=S13 dir=out}
B 5 97.5 277.5 102.5 282.5 {name=S14 dir=out}
B 5 97.5 297.5 102.5 302.5 {name=S15 dir=out}
B 5 97.5 317.5 102.5 322.5 {name=S16 dir=out}
B 5 97.5 337.5 102.5 342.5 {name=S17 dir=out}
B 5 97.5 357.5 102.5 362.5 {name=S18 dir=out}
L 4 -80 -20 80 -20 {}
L 4 -80 380 80 380 {}
L 4 -80 -20 -80 380 {}
L 4 80 -20 80 380 {}
T {@symname} -70 -40 0 0 0.2 0.2 {}
T {@name} -70 385 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {D0} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {D1} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {D2} -75 75 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {D3} -75 95 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {D4} -75 115 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
T {D5} -75 135 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
T {D6} -75 155 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
T {D7} -75 175 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
T {S0} 75 -5 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
T {S1} 75 15 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
T {S2} 75 35 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
T {S3} 75 55 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
T {S4} 75 75 0 1 0.15 0.15 {}
L 4 100 100 80 100 {}
T {S5} 75 95 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
T {S6} 75 115 0 1 0.15 0.15 {}
L 4 100 140 80 140 {}
T {S7} 75 135 0 1 0.15 0.15 {}
L 4 100 160 80 160 {}
T {S8} 75 155 0 1 0.15 0.15 {}
L 4 100 180 80 180 {}
T {S9} 75 175 0 1 0.15 0.15 {}
L 4 100 200 80 200 {}
T {S10} 75 195 0 1 0.15 0.15 {}
L 4 100 220 80 220 {}
T {S11} 75 215 0 1 0.15 0.15 {}
L 4 100 240 80 240 {}
T {S12} 75 235 0 1 0.15 0.15 {}
L 4 100 260 80 260 {}
T {S13} 75 255 0 1 0.15 0.15 {}
L 4 100 280 80 280 {}
T {S14} 75 275 0 1 0.15 0.15 {}
L 4 100 300 80 300 {}
T {S15} 75 295 0 1 0.15 0.15 {}
L 4 100 320 80 320 {}
T {S16} 75 315 0 1 0.15 0.15 {}
L 4 100 340 80 340 {}
T {S17} 75 335 0 1 0.15 0.15 {}
L 4 100 360 80 360 {}
T {S18} 75 355 0 1 0.15 0.15 {}
