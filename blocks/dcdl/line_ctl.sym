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
L 4 40 -20 40 320 {}
L 4 40 320 -40 320 {}
L 4 -40 320 -40 -20 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout pinnumber=1}
T {VDD} -35 -6 0 0 0.15 0.15 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout pinnumber=2}
T {VSS} -35 14 0 0 0.15 0.15 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=C7 dir=in pinnumber=3}
T {C7} -35 34 0 0 0.15 0.15 {}
L 7 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=C6 dir=in pinnumber=4}
T {C6} -35 54 0 0 0.15 0.15 {}
L 7 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=C5 dir=in pinnumber=5}
T {C5} -35 74 0 0 0.15 0.15 {}
L 7 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=C4 dir=in pinnumber=6}
T {C4} -35 94 0 0 0.15 0.15 {}
L 7 -60 120 -40 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=C3 dir=in pinnumber=7}
T {C3} -35 114 0 0 0.15 0.15 {}
L 7 -60 140 -40 140 {}
B 5 -62.5 137.5 -57.5 142.5 {name=C2 dir=in pinnumber=8}
T {C2} -35 134 0 0 0.15 0.15 {}
L 7 -60 160 -40 160 {}
B 5 -62.5 157.5 -57.5 162.5 {name=C1 dir=in pinnumber=9}
T {C1} -35 154 0 0 0.15 0.15 {}
L 7 -60 180 -40 180 {}
B 5 -62.5 177.5 -57.5 182.5 {name=C0 dir=in pinnumber=10}
T {C0} -35 174 0 0 0.15 0.15 {}
L 7 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=S0 dir=out pinnumber=11}
T {S0} 35 -6 0 1 0.15 0.15 {}
L 7 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=S1 dir=out pinnumber=12}
T {S1} 35 14 0 1 0.15 0.15 {}
L 7 40 40 60 40 {}
B 5 57.5 37.5 62.5 42.5 {name=S2 dir=out pinnumber=13}
T {S2} 35 34 0 1 0.15 0.15 {}
L 7 40 60 60 60 {}
B 5 57.5 57.5 62.5 62.5 {name=S3 dir=out pinnumber=14}
T {S3} 35 54 0 1 0.15 0.15 {}
L 7 40 80 60 80 {}
B 5 57.5 77.5 62.5 82.5 {name=S4 dir=out pinnumber=15}
T {S4} 35 74 0 1 0.15 0.15 {}
L 7 40 100 60 100 {}
B 5 57.5 97.5 62.5 102.5 {name=S5 dir=out pinnumber=16}
T {S5} 35 94 0 1 0.15 0.15 {}
L 7 40 120 60 120 {}
B 5 57.5 117.5 62.5 122.5 {name=S6 dir=out pinnumber=17}
T {S6} 35 114 0 1 0.15 0.15 {}
L 7 40 140 60 140 {}
B 5 57.5 137.5 62.5 142.5 {name=S7 dir=out pinnumber=18}
T {S7} 35 134 0 1 0.15 0.15 {}
L 7 40 160 60 160 {}
B 5 57.5 157.5 62.5 162.5 {name=SB0 dir=out pinnumber=19}
T {SB0} 35 154 0 1 0.15 0.15 {}
L 7 40 180 60 180 {}
B 5 57.5 177.5 62.5 182.5 {name=SB1 dir=out pinnumber=20}
T {SB1} 35 174 0 1 0.15 0.15 {}
L 7 40 200 60 200 {}
B 5 57.5 197.5 62.5 202.5 {name=SB2 dir=out pinnumber=21}
T {SB2} 35 194 0 1 0.15 0.15 {}
L 7 40 220 60 220 {}
B 5 57.5 217.5 62.5 222.5 {name=SB3 dir=out pinnumber=22}
T {SB3} 35 214 0 1 0.15 0.15 {}
L 7 40 240 60 240 {}
B 5 57.5 237.5 62.5 242.5 {name=SB4 dir=out pinnumber=23}
T {SB4} 35 234 0 1 0.15 0.15 {}
L 7 40 260 60 260 {}
B 5 57.5 257.5 62.5 262.5 {name=SB5 dir=out pinnumber=24}
T {SB5} 35 254 0 1 0.15 0.15 {}
L 7 40 280 60 280 {}
B 5 57.5 277.5 62.5 282.5 {name=SB6 dir=out pinnumber=25}
T {SB6} 35 274 0 1 0.15 0.15 {}
L 7 40 300 60 300 {}
B 5 57.5 297.5 62.5 302.5 {name=SB7 dir=out pinnumber=26}
T {SB7} 35 294 0 1 0.15 0.15 {}
T {@symname} -40 325 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
