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
B 5 -102.5 17.5 -97.5 22.5 {name=VBP dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VREG dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=IBC dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=XR dir=out}
B 5 97.5 17.5 102.5 22.5 {name=XA dir=out}
B 5 97.5 37.5 102.5 42.5 {name=CD0 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=CD1 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=CD2 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=CD3 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=CD4 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=CD5 dir=out}
B 5 97.5 157.5 102.5 162.5 {name=CD6 dir=out}
B 5 97.5 177.5 102.5 182.5 {name=CD7 dir=out}
B 5 97.5 197.5 102.5 202.5 {name=CD8 dir=out}
B 5 97.5 217.5 102.5 222.5 {name=CD9 dir=out}
B 5 97.5 237.5 102.5 242.5 {name=CD10 dir=out}
B 5 97.5 257.5 102.5 262.5 {name=CD11 dir=out}
B 5 97.5 277.5 102.5 282.5 {name=CD12 dir=out}
B 5 97.5 297.5 102.5 302.5 {name=CD13 dir=out}
B 5 97.5 317.5 102.5 322.5 {name=CD14 dir=out}
B 5 97.5 337.5 102.5 342.5 {name=CD15 dir=out}
B 5 97.5 357.5 102.5 362.5 {name=CD16 dir=out}
B 5 97.5 377.5 102.5 382.5 {name=CD17 dir=out}
B 5 97.5 397.5 102.5 402.5 {name=CD18 dir=out}
L 4 -80 -20 80 -20 {}
L 4 -80 420 80 420 {}
L 4 -80 -20 -80 420 {}
L 4 80 -20 80 420 {}
T {@symname} -70 -40 0 0 0.2 0.2 {}
T {@name} -70 425 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {VBP} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {VREG} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {IBC} -75 55 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
T {XR} 75 -5 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
T {XA} 75 15 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
T {CD0} 75 35 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
T {CD1} 75 55 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
T {CD2} 75 75 0 1 0.15 0.15 {}
L 4 100 100 80 100 {}
T {CD3} 75 95 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
T {CD4} 75 115 0 1 0.15 0.15 {}
L 4 100 140 80 140 {}
T {CD5} 75 135 0 1 0.15 0.15 {}
L 4 100 160 80 160 {}
T {CD6} 75 155 0 1 0.15 0.15 {}
L 4 100 180 80 180 {}
T {CD7} 75 175 0 1 0.15 0.15 {}
L 4 100 200 80 200 {}
T {CD8} 75 195 0 1 0.15 0.15 {}
L 4 100 220 80 220 {}
T {CD9} 75 215 0 1 0.15 0.15 {}
L 4 100 240 80 240 {}
T {CD10} 75 235 0 1 0.15 0.15 {}
L 4 100 260 80 260 {}
T {CD11} 75 255 0 1 0.15 0.15 {}
L 4 100 280 80 280 {}
T {CD12} 75 275 0 1 0.15 0.15 {}
L 4 100 300 80 300 {}
T {CD13} 75 295 0 1 0.15 0.15 {}
L 4 100 320 80 320 {}
T {CD14} 75 315 0 1 0.15 0.15 {}
L 4 100 340 80 340 {}
T {CD15} 75 335 0 1 0.15 0.15 {}
L 4 100 360 80 360 {}
T {CD16} 75 355 0 1 0.15 0.15 {}
L 4 100 380 80 380 {}
T {CD17} 75 375 0 1 0.15 0.15 {}
L 4 100 400 80 400 {}
T {CD18} 75 395 0 1 0.15 0.15 {}
