v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @weight=16 @symname weight=@weight"
extra="weight"
template="name=x1 weight=16"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 0 100 0 {}
L 4 80 60 100 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=CLK dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=D dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=CD dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=IOUTP dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=IOUTN dir=inout}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 90 0 0 0.2 0.2 {hcenter=true}
T {weight=@weight} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {VDD} -75 -65 0 0 0.15 0.15 {}
T {VSS} -75 -25 0 0 0.15 0.15 {}
T {CLK} -75 15 0 0 0.15 0.15 {}
T {D} -75 55 0 0 0.15 0.15 {}
T {CD} 75 -65 0 1 0.15 0.15 {}
T {IOUTP} 75 -5 0 1 0.15 0.15 {}
T {IOUTN} 75 55 0 1 0.15 0.15 {}
