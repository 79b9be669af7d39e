v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line_fine: the 3-bit fine stage (load-switched), Y = A delayed by FINE steps.
MPD/MND drive N; MPO/MNO invert N onto Y (non-inverting overall).  Bit b: MPC<b>/MNC<b> make FB<b> = !F<b>;
2^b unit loads MNU<b>_u (gate on N, source/drain at FB<b>) and MPU<b>_u (gate on N, source/drain at F<b>):
enabled (F<b> = 1) the nfet's S/D sit at VSS and the pfet's at VDD (an inverter's input load on N),
disabled they are swapped (no channel forms: overlap only).  The step is a gate load, like the tap's.} -300 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -20 0 -20 -300 {}
N 20 -30 20 -340 {}
N 20 30 40 30 {}
N 40 30 40 -200 {}
N 20 0 60 0 {}
N 60 0 60 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 0 {name=MND
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 0 120 -300 {}
N 160 -30 160 -200 {}
N 160 30 180 30 {}
N 180 30 180 -320 {}
N 160 0 200 0 {}
N 200 0 200 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 0 0 0 {name=MPO
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 260 0 260 -200 {}
N 300 -30 300 -340 {}
N 300 30 320 30 {}
N 320 30 320 -220 {}
N 300 0 340 0 {}
N 340 0 340 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNO
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 400 0 400 -200 {}
N 440 -30 440 -220 {}
N 440 30 460 30 {}
N 460 30 460 -320 {}
N 440 0 480 0 {}
N 480 0 480 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MPC0
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 540 0 540 -240 {}
N 580 -30 580 -340 {}
N 580 30 600 30 {}
N 600 30 600 -180 {}
N 580 0 620 0 {}
N 620 0 620 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNC0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 680 0 680 -240 {}
N 720 -30 720 -180 {}
N 720 30 740 30 {}
N 740 30 740 -320 {}
N 720 0 760 0 {}
N 760 0 760 -320 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNU0_0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 820 0 820 -200 {}
N 860 -30 860 -180 {}
N 860 30 880 30 {}
N 880 30 880 -180 {}
N 860 0 900 0 {}
N 900 0 900 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MPU0_0
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 960 0 960 -200 {}
N 1000 -30 1000 -240 {}
N 1000 30 1020 30 {}
N 1020 30 1020 -240 {}
N 1000 0 1040 0 {}
N 1040 0 1040 -340 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MPC1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1100 0 1100 -260 {}
N 1140 -30 1140 -340 {}
N 1140 30 1160 30 {}
N 1160 30 1160 -160 {}
N 1140 0 1180 0 {}
N 1180 0 1180 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MNC1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1240 0 1240 -260 {}
N 1280 -30 1280 -160 {}
N 1280 30 1300 30 {}
N 1300 30 1300 -320 {}
N 1280 0 1320 0 {}
N 1320 0 1320 -320 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNU1_0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1380 0 1380 -200 {}
N 1420 -30 1420 -160 {}
N 1420 30 1440 30 {}
N 1440 30 1440 -160 {}
N 1420 0 1460 0 {}
N 1460 0 1460 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 0 0 0 {name=MPU1_0
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1520 0 1520 -200 {}
N 1560 -30 1560 -260 {}
N 1560 30 1580 30 {}
N 1580 30 1580 -260 {}
N 1560 0 1600 0 {}
N 1600 0 1600 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MNU1_1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1660 0 1660 -200 {}
N 1700 -30 1700 -160 {}
N 1700 30 1720 30 {}
N 1720 30 1720 -160 {}
N 1700 0 1740 0 {}
N 1740 0 1740 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MPU1_1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1800 0 1800 -200 {}
N 1840 -30 1840 -260 {}
N 1840 30 1860 30 {}
N 1860 30 1860 -260 {}
N 1840 0 1880 0 {}
N 1880 0 1880 -340 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=MPC2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1940 0 1940 -280 {}
N 1980 -30 1980 -340 {}
N 1980 30 2000 30 {}
N 2000 30 2000 -140 {}
N 1980 0 2020 0 {}
N 2020 0 2020 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNC2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2080 0 2080 -280 {}
N 2120 -30 2120 -140 {}
N 2120 30 2140 30 {}
N 2140 30 2140 -320 {}
N 2120 0 2160 0 {}
N 2160 0 2160 -320 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MNU2_0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2220 0 2220 -200 {}
N 2260 -30 2260 -140 {}
N 2260 30 2280 30 {}
N 2280 30 2280 -140 {}
N 2260 0 2300 0 {}
N 2300 0 2300 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 0 0 0 {name=MPU2_0
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2360 0 2360 -200 {}
N 2400 -30 2400 -280 {}
N 2400 30 2420 30 {}
N 2420 30 2420 -280 {}
N 2400 0 2440 0 {}
N 2440 0 2440 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=MNU2_1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2500 0 2500 -200 {}
N 2540 -30 2540 -140 {}
N 2540 30 2560 30 {}
N 2560 30 2560 -140 {}
N 2540 0 2580 0 {}
N 2580 0 2580 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 0 0 0 {name=MPU2_1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2640 0 2640 -200 {}
N 2680 -30 2680 -280 {}
N 2680 30 2700 30 {}
N 2700 30 2700 -280 {}
N 2680 0 2720 0 {}
N 2720 0 2720 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNU2_2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2780 0 2780 -200 {}
N 2820 -30 2820 -140 {}
N 2820 30 2840 30 {}
N 2840 30 2840 -140 {}
N 2820 0 2860 0 {}
N 2860 0 2860 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 0 {name=MPU2_2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2920 0 2920 -200 {}
N 2960 -30 2960 -280 {}
N 2960 30 2980 30 {}
N 2980 30 2980 -280 {}
N 2960 0 3000 0 {}
N 3000 0 3000 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 0 0 0 {name=MNU2_3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 3060 0 3060 -200 {}
N 3100 -30 3100 -140 {}
N 3100 30 3120 30 {}
N 3120 30 3120 -140 {}
N 3100 0 3140 0 {}
N 3140 0 3140 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 0 0 0 {name=MPU2_3
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 3200 0 3200 -200 {}
N 3240 -30 3240 -280 {}
N 3240 30 3260 30 {}
N 3260 30 3260 -280 {}
N 3240 0 3280 0 {}
N 3280 0 3280 -340 {}
N -200 -340 20 -340 {}
N 20 -340 60 -340 {}
N 60 -340 300 -340 {}
N 300 -340 340 -340 {}
N 340 -340 580 -340 {}
N 580 -340 620 -340 {}
N 620 -340 1040 -340 {}
N 1040 -340 1140 -340 {}
N 1140 -340 1180 -340 {}
N 1180 -340 1600 -340 {}
N 1600 -340 1880 -340 {}
N 1880 -340 1980 -340 {}
N 1980 -340 2020 -340 {}
N 2020 -340 2440 -340 {}
N 2440 -340 2720 -340 {}
N 2720 -340 3000 -340 {}
N 3000 -340 3280 -340 {}
N -200 -320 180 -320 {}
N 180 -320 200 -320 {}
N 200 -320 460 -320 {}
N 460 -320 480 -320 {}
N 480 -320 740 -320 {}
N 740 -320 760 -320 {}
N 760 -320 900 -320 {}
N 900 -320 1300 -320 {}
N 1300 -320 1320 -320 {}
N 1320 -320 1460 -320 {}
N 1460 -320 1740 -320 {}
N 1740 -320 2140 -320 {}
N 2140 -320 2160 -320 {}
N 2160 -320 2300 -320 {}
N 2300 -320 2580 -320 {}
N 2580 -320 2860 -320 {}
N 2860 -320 3140 -320 {}
N -200 -300 -20 -300 {}
N -20 -300 120 -300 {}
N -200 -280 1940 -280 {}
N 1940 -280 2080 -280 {}
N 2080 -280 2400 -280 {}
N 2400 -280 2420 -280 {}
N 2420 -280 2680 -280 {}
N 2680 -280 2700 -280 {}
N 2700 -280 2960 -280 {}
N 2960 -280 2980 -280 {}
N 2980 -280 3240 -280 {}
N 3240 -280 3260 -280 {}
N -200 -260 1100 -260 {}
N 1100 -260 1240 -260 {}
N 1240 -260 1560 -260 {}
N 1560 -260 1580 -260 {}
N 1580 -260 1840 -260 {}
N 1840 -260 1860 -260 {}
N -200 -240 540 -240 {}
N 540 -240 680 -240 {}
N 680 -240 1000 -240 {}
N 1000 -240 1020 -240 {}
N -200 -220 320 -220 {}
N 320 -220 440 -220 {}
N -200 -200 40 -200 {}
N 40 -200 160 -200 {}
N 160 -200 260 -200 {}
N 260 -200 400 -200 {}
N 400 -200 820 -200 {}
N 820 -200 960 -200 {}
N 960 -200 1380 -200 {}
N 1380 -200 1520 -200 {}
N 1520 -200 1660 -200 {}
N 1660 -200 1800 -200 {}
N 1800 -200 2220 -200 {}
N 2220 -200 2360 -200 {}
N 2360 -200 2500 -200 {}
N 2500 -200 2640 -200 {}
N 2640 -200 2780 -200 {}
N 2780 -200 2920 -200 {}
N 2920 -200 3060 -200 {}
N 3060 -200 3200 -200 {}
N -200 -180 600 -180 {}
N 600 -180 720 -180 {}
N 720 -180 860 -180 {}
N 860 -180 880 -180 {}
N -200 -160 1160 -160 {}
N 1160 -160 1280 -160 {}
N 1280 -160 1420 -160 {}
N 1420 -160 1440 -160 {}
N 1440 -160 1700 -160 {}
N 1700 -160 1720 -160 {}
N -200 -140 2000 -140 {}
N 2000 -140 2120 -140 {}
N 2120 -140 2260 -140 {}
N 2260 -140 2280 -140 {}
N 2280 -140 2540 -140 {}
N 2540 -140 2560 -140 {}
N 2560 -140 2820 -140 {}
N 2820 -140 2840 -140 {}
N 2840 -140 3100 -140 {}
N 3100 -140 3120 -140 {}
C {iopin.sym} -200 -340 0 0 {name=p271 lab=VDD}
C {iopin.sym} -200 -320 0 0 {name=p272 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p273 lab=A}
C {ipin.sym} -200 -280 0 0 {name=p274 lab=F2}
C {ipin.sym} -200 -260 0 0 {name=p275 lab=F1}
C {ipin.sym} -200 -240 0 0 {name=p276 lab=F0}
C {opin.sym} -200 -220 0 0 {name=p277 lab=Y}
