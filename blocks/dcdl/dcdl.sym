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
L 4 40 -20 40 100 {}
L 4 40 100 -40 100 {}
L 4 -40 100 -40 -20 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout pinnumber=1}
T {VDD} -35 -6 0 0 0.15 0.15 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout pinnumber=2}
T {VSS} -35 14 0 0 0.15 0.15 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=IN dir=in pinnumber=3}
T {IN} -35 34 0 0 0.15 0.15 {}
L 7 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=CODE[7:0] dir=in pinnumber=4}
T {CODE[7:0]} -35 54 0 0 0.15 0.15 {}
L 7 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=FINE[2:0] dir=in pinnumber=5}
T {FINE[2:0]} -35 74 0 0 0.15 0.15 {}
L 7 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out pinnumber=6}
T {OUT} 35 -6 0 1 0.15 0.15 {}
L 7 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=XREF dir=out pinnumber=7}
T {XREF} 35 14 0 1 0.15 0.15 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
