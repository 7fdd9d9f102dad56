v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDD dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUT dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IBO dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=PD dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=HOLD dir=in}
T {VDD} -95 -66 0 0 0.2 0.2 {}
T {INP} -95 -26 0 0 0.2 0.2 {}
T {INN} -95 14 0 0 0.2 0.2 {}
T {VSS} -95 54 0 0 0.2 0.2 {}
T {OUT} 95 -26 0 1 0.2 0.2 {}
T {IBO} 95 14 0 1 0.2 0.2 {}
T {PD} 95 54 0 1 0.2 0.2 {}
T {HOLD} -95 94 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
