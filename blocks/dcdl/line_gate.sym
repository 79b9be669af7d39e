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
L 4 40 -20 40 600 {}
L 4 40 600 -40 600 {}
L 4 -40 600 -40 -20 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout pinnumber=1}
T {VDD} -35 -6 0 0 0.15 0.15 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout pinnumber=2}
T {VSS} -35 14 0 0 0.15 0.15 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=G7 dir=in pinnumber=3}
T {G7} -35 34 0 0 0.15 0.15 {}
L 7 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=G6 dir=in pinnumber=4}
T {G6} -35 54 0 0 0.15 0.15 {}
L 7 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=G5 dir=in pinnumber=5}
T {G5} -35 74 0 0 0.15 0.15 {}
L 7 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=G4 dir=in pinnumber=6}
T {G4} -35 94 0 0 0.15 0.15 {}
L 7 -60 120 -40 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=G3 dir=in pinnumber=7}
T {G3} -35 114 0 0 0.15 0.15 {}
L 7 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=GE2 dir=out pinnumber=8}
T {GE2} 35 -6 0 1 0.15 0.15 {}
L 7 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=GE3 dir=out pinnumber=9}
T {GE3} 35 14 0 1 0.15 0.15 {}
L 7 40 40 60 40 {}
B 5 57.5 37.5 62.5 42.5 {name=GE4 dir=out pinnumber=10}
T {GE4} 35 34 0 1 0.15 0.15 {}
L 7 40 60 60 60 {}
B 5 57.5 57.5 62.5 62.5 {name=GE5 dir=out pinnumber=11}
T {GE5} 35 54 0 1 0.15 0.15 {}
L 7 40 80 60 80 {}
B 5 57.5 77.5 62.5 82.5 {name=GE6 dir=out pinnumber=12}
T {GE6} 35 74 0 1 0.15 0.15 {}
L 7 40 100 60 100 {}
B 5 57.5 97.5 62.5 102.5 {name=GE7 dir=out pinnumber=13}
T {GE7} 35 94 0 1 0.15 0.15 {}
L 7 40 120 60 120 {}
B 5 57.5 117.5 62.5 122.5 {name=GE8 dir=out pinnumber=14}
T {GE8} 35 114 0 1 0.15 0.15 {}
L 7 40 140 60 140 {}
B 5 57.5 137.5 62.5 142.5 {name=GE9 dir=out pinnumber=15}
T {GE9} 35 134 0 1 0.15 0.15 {}
L 7 40 160 60 160 {}
B 5 57.5 157.5 62.5 162.5 {name=GE10 dir=out pinnumber=16}
T {GE10} 35 154 0 1 0.15 0.15 {}
L 7 40 180 60 180 {}
B 5 57.5 177.5 62.5 182.5 {name=GE11 dir=out pinnumber=17}
T {GE11} 35 174 0 1 0.15 0.15 {}
L 7 40 200 60 200 {}
B 5 57.5 197.5 62.5 202.5 {name=GE12 dir=out pinnumber=18}
T {GE12} 35 194 0 1 0.15 0.15 {}
L 7 40 220 60 220 {}
B 5 57.5 217.5 62.5 222.5 {name=GE13 dir=out pinnumber=19}
T {GE13} 35 214 0 1 0.15 0.15 {}
L 7 40 240 60 240 {}
B 5 57.5 237.5 62.5 242.5 {name=GE14 dir=out pinnumber=20}
T {GE14} 35 234 0 1 0.15 0.15 {}
L 7 40 260 60 260 {}
B 5 57.5 257.5 62.5 262.5 {name=GE15 dir=out pinnumber=21}
T {GE15} 35 254 0 1 0.15 0.15 {}
L 7 40 280 60 280 {}
B 5 57.5 277.5 62.5 282.5 {name=GE16 dir=out pinnumber=22}
T {GE16} 35 274 0 1 0.15 0.15 {}
L 7 40 300 60 300 {}
B 5 57.5 297.5 62.5 302.5 {name=GE17 dir=out pinnumber=23}
T {GE17} 35 294 0 1 0.15 0.15 {}
L 7 40 320 60 320 {}
B 5 57.5 317.5 62.5 322.5 {name=GE18 dir=out pinnumber=24}
T {GE18} 35 314 0 1 0.15 0.15 {}
L 7 40 340 60 340 {}
B 5 57.5 337.5 62.5 342.5 {name=GE19 dir=out pinnumber=25}
T {GE19} 35 334 0 1 0.15 0.15 {}
L 7 40 360 60 360 {}
B 5 57.5 357.5 62.5 362.5 {name=GE20 dir=out pinnumber=26}
T {GE20} 35 354 0 1 0.15 0.15 {}
L 7 40 380 60 380 {}
B 5 57.5 377.5 62.5 382.5 {name=GE21 dir=out pinnumber=27}
T {GE21} 35 374 0 1 0.15 0.15 {}
L 7 40 400 60 400 {}
B 5 57.5 397.5 62.5 402.5 {name=GE22 dir=out pinnumber=28}
T {GE22} 35 394 0 1 0.15 0.15 {}
L 7 40 420 60 420 {}
B 5 57.5 417.5 62.5 422.5 {name=GE23 dir=out pinnumber=29}
T {GE23} 35 414 0 1 0.15 0.15 {}
L 7 40 440 60 440 {}
B 5 57.5 437.5 62.5 442.5 {name=GE24 dir=out pinnumber=30}
T {GE24} 35 434 0 1 0.15 0.15 {}
L 7 40 460 60 460 {}
B 5 57.5 457.5 62.5 462.5 {name=GE25 dir=out pinnumber=31}
T {GE25} 35 454 0 1 0.15 0.15 {}
L 7 40 480 60 480 {}
B 5 57.5 477.5 62.5 482.5 {name=GE26 dir=out pinnumber=32}
T {GE26} 35 474 0 1 0.15 0.15 {}
L 7 40 500 60 500 {}
B 5 57.5 497.5 62.5 502.5 {name=GE27 dir=out pinnumber=33}
T {GE27} 35 494 0 1 0.15 0.15 {}
L 7 40 520 60 520 {}
B 5 57.5 517.5 62.5 522.5 {name=GE28 dir=out pinnumber=34}
T {GE28} 35 514 0 1 0.15 0.15 {}
L 7 40 540 60 540 {}
B 5 57.5 537.5 62.5 542.5 {name=GE29 dir=out pinnumber=35}
T {GE29} 35 534 0 1 0.15 0.15 {}
L 7 40 560 60 560 {}
B 5 57.5 557.5 62.5 562.5 {name=GE30 dir=out pinnumber=36}
T {GE30} 35 554 0 1 0.15 0.15 {}
L 7 40 580 60 580 {}
B 5 57.5 577.5 62.5 582.5 {name=GE31 dir=out pinnumber=37}
T {GE31} 35 574 0 1 0.15 0.15 {}
T {@symname} -40 605 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
