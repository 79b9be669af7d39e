v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -70 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDDH dir=inout pinnumber=1}
T {VDDH} -75 -56 0 0 0.15 0.15 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VDD dir=inout pinnumber=2}
T {VDD} -75 -36 0 0 0.15 0.15 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VSS dir=inout pinnumber=3}
T {VSS} -75 -16 0 0 0.15 0.15 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CLK_IN dir=in pinnumber=4}
T {CLK_IN} -75 4 0 0 0.15 0.15 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=EN dir=in pinnumber=5}
T {EN} -75 24 0 0 0.15 0.15 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CODE[1:0] dir=in pinnumber=6}
T {CODE[1:0]} -75 44 0 0 0.15 0.15 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=CLK_OUT dir=out pinnumber=7}
T {CLK_OUT} 75 -6 0 1 0.15 0.15 {}
T {@symname} -80 95 0 0 0.2 0.2 {}
T {@name} -80 -85 0 0 0.2 0.2 {}
