v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 200 {}
L 4 40 200 -40 200 {}
L 4 -40 200 -40 -20 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout pinnumber=1}
T {VDD} -35 -6 0 0 0.15 0.15 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout pinnumber=2}
T {VSS} -35 14 0 0 0.15 0.15 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=A dir=in pinnumber=3}
T {A} -35 34 0 0 0.15 0.15 {}
L 7 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=GE dir=in pinnumber=4}
T {GE} -35 54 0 0 0.15 0.15 {}
L 7 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=S5 dir=in pinnumber=5}
T {S5} -35 74 0 0 0.15 0.15 {}
L 7 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=SB5 dir=in pinnumber=6}
T {SB5} -35 94 0 0 0.15 0.15 {}
L 7 -60 120 -40 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=S6 dir=in pinnumber=7}
T {S6} -35 114 0 0 0.15 0.15 {}
L 7 -60 140 -40 140 {}
B 5 -62.5 137.5 -57.5 142.5 {name=SB6 dir=in pinnumber=8}
T {SB6} -35 134 0 0 0.15 0.15 {}
L 7 -60 160 -40 160 {}
B 5 -62.5 157.5 -57.5 162.5 {name=S7 dir=in pinnumber=9}
T {S7} -35 154 0 0 0.15 0.15 {}
L 7 -60 180 -40 180 {}
B 5 -62.5 177.5 -57.5 182.5 {name=SB7 dir=in pinnumber=10}
T {SB7} -35 174 0 0 0.15 0.15 {}
L 7 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out pinnumber=11}
T {Y} 35 -6 0 1 0.15 0.15 {}
L 7 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=O dir=out pinnumber=12}
T {O} 35 14 0 1 0.15 0.15 {}
T {@symname} -40 205 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
