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
B 5 -102.5 37.5 -97.5 42.5 {name=IREF dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM0 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM1 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM2 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM3 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=TRIM4 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=SEARCH dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=ITRIM dir=inout}
B 5 -102.5 197.5 -97.5 202.5 {name=IBO dir=inout}
B 5 -102.5 217.5 -97.5 222.5 {name=IBC dir=inout}
L 4 -80 -20 80 -20 {}
L 4 -80 240 80 240 {}
L 4 -80 -20 -80 240 {}
L 4 80 -20 80 240 {}
T {@symname} -70 -40 0 0 0.2 0.2 {}
T {@name} -70 245 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {VDD} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
T {VSS} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
T {IREF} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {TRIM0} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
T {TRIM1} -75 75 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
T {TRIM2} -75 95 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {TRIM3} -75 115 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
T {TRIM4} -75 135 0 0 0.15 0.15 {}
L 4 -100 160 -80 160 {}
T {SEARCH} -75 155 0 0 0.15 0.15 {}
L 4 -100 180 -80 180 {}
T {ITRIM} -75 175 0 0 0.15 0.15 {}
L 4 -100 200 -80 200 {}
T {IBO} -75 195 0 0 0.15 0.15 {}
L 4 -100 220 -80 220 {}
T {IBC} -75 215 0 0 0.15 0.15 {}
