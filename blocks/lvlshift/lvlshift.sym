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
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDDH dir=inout}
L 7 -100 -50 -80 -50 {}
T {VDDH} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VDD dir=inout}
L 7 -100 -30 -80 -30 {}
T {VDD} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VSS dir=inout}
L 7 -100 -10 -80 -10 {}
T {VSS} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CLK_IN dir=in}
L 4 -100 10 -80 10 {}
T {CLK_IN} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=EN dir=in}
L 4 -100 30 -80 30 {}
T {EN} -75 26 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=CLK_OUT dir=out}
L 4 80 0 100 0 {}
T {CLK_OUT} 75 -4 0 1 0.2 0.2 {}
T {@symname} -30 -66 0 0 0.25 0.25 {}
T {@name} 85 -85 0 0 0.2 0.2 {}
T {3.3V->1.8V clk rx} -45 50 0 0 0.18 0.18 {}
