v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line_fine: the 3-bit fine stage (load-switched), Y = A delayed by FINE steps.
MPD/MND drive N; MPO/MNO invert N onto Y (non-inverting overall).  Bit b: MPC<b>/MNC<b> make FB<b> = !F<b>, MPT<b>/MNT<b> FT<b> = F<b> (both 2^b x the unit inverter);
2^b unit loads MNU<b>_u (gate on N, source/drain at FB<b>) and MPU<b>_u (gate on N, source/drain at FT<b>):
enabled (F<b> = 1) the nfet's S/D sit at VSS and the pfet's at VDD (an inverter's input load on N),
disabled they are swapped (no channel forms: overlap only).  The step is a gate load, like the tap's.} -300 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPD
L=0.15
W=2.00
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
N -20 0 -20 -360 {}
N 20 -30 20 -400 {}
N 20 30 40 30 {}
N 40 30 40 -260 {}
N 20 0 60 0 {}
N 60 0 60 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 0 {name=MND
L=0.15
W=1.00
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
N 120 0 120 -360 {}
N 160 -30 160 -260 {}
N 160 30 180 30 {}
N 180 30 180 -380 {}
N 160 0 200 0 {}
N 200 0 200 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 0 0 0 {name=MPO
L=0.15
W=5.04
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
N 260 0 260 -260 {}
N 300 -30 300 -400 {}
N 300 30 320 30 {}
N 320 30 320 -280 {}
N 300 0 340 0 {}
N 340 0 340 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNO
L=0.15
W=2.52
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
N 400 0 400 -260 {}
N 440 -30 440 -280 {}
N 440 30 460 30 {}
N 460 30 460 -380 {}
N 440 0 480 0 {}
N 480 0 480 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MPC0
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
N 540 0 540 -300 {}
N 580 -30 580 -400 {}
N 580 30 600 30 {}
N 600 30 600 -240 {}
N 580 0 620 0 {}
N 620 0 620 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNC0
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
N 680 0 680 -300 {}
N 720 -30 720 -240 {}
N 720 30 740 30 {}
N 740 30 740 -380 {}
N 720 0 760 0 {}
N 760 0 760 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MPT0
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
N 820 0 820 -240 {}
N 860 -30 860 -400 {}
N 860 30 880 30 {}
N 880 30 880 -220 {}
N 860 0 900 0 {}
N 900 0 900 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MNT0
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
N 960 0 960 -240 {}
N 1000 -30 1000 -220 {}
N 1000 30 1020 30 {}
N 1020 30 1020 -380 {}
N 1000 0 1040 0 {}
N 1040 0 1040 -380 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MNU0_0
L=0.17
W=7.5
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
N 1100 0 1100 -260 {}
N 1140 -30 1140 -240 {}
N 1140 30 1160 30 {}
N 1160 30 1160 -240 {}
N 1140 0 1180 0 {}
N 1180 0 1180 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MPU0_0
L=0.17
W=4.7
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
N 1240 0 1240 -260 {}
N 1280 -30 1280 -220 {}
N 1280 30 1300 30 {}
N 1300 30 1300 -220 {}
N 1280 0 1320 0 {}
N 1320 0 1320 -400 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPC1
L=0.15
W=3.36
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
N 1380 0 1380 -320 {}
N 1420 -30 1420 -400 {}
N 1420 30 1440 30 {}
N 1440 30 1440 -200 {}
N 1420 0 1460 0 {}
N 1460 0 1460 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 0 0 0 {name=MNC1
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
model=nfet_01v8
spiceprefix=X
}
N 1520 0 1520 -320 {}
N 1560 -30 1560 -200 {}
N 1560 30 1580 30 {}
N 1580 30 1580 -380 {}
N 1560 0 1600 0 {}
N 1600 0 1600 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPT1
L=0.15
W=3.36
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
N 1660 0 1660 -200 {}
N 1700 -30 1700 -400 {}
N 1700 30 1720 30 {}
N 1720 30 1720 -180 {}
N 1700 0 1740 0 {}
N 1740 0 1740 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MNT1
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
model=nfet_01v8
spiceprefix=X
}
N 1800 0 1800 -200 {}
N 1840 -30 1840 -180 {}
N 1840 30 1860 30 {}
N 1860 30 1860 -380 {}
N 1840 0 1880 0 {}
N 1880 0 1880 -380 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 0 0 0 {name=MNU1_0
L=0.17
W=7.5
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
N 1940 0 1940 -260 {}
N 1980 -30 1980 -200 {}
N 1980 30 2000 30 {}
N 2000 30 2000 -200 {}
N 1980 0 2020 0 {}
N 2020 0 2020 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPU1_0
L=0.17
W=4.7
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
N 2080 0 2080 -260 {}
N 2120 -30 2120 -180 {}
N 2120 30 2140 30 {}
N 2140 30 2140 -180 {}
N 2120 0 2160 0 {}
N 2160 0 2160 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MNU1_1
L=0.17
W=7.5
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
N 2220 0 2220 -260 {}
N 2260 -30 2260 -200 {}
N 2260 30 2280 30 {}
N 2280 30 2280 -200 {}
N 2260 0 2300 0 {}
N 2300 0 2300 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 0 0 0 {name=MPU1_1
L=0.17
W=4.7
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
N 2360 0 2360 -260 {}
N 2400 -30 2400 -180 {}
N 2400 30 2420 30 {}
N 2420 30 2420 -180 {}
N 2400 0 2440 0 {}
N 2440 0 2440 -400 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MPC2
L=0.15
W=6.72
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
N 2500 0 2500 -340 {}
N 2540 -30 2540 -400 {}
N 2540 30 2560 30 {}
N 2560 30 2560 -160 {}
N 2540 0 2580 0 {}
N 2580 0 2580 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 0 0 0 {name=MNC2
L=0.15
W=3.36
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
N 2640 0 2640 -340 {}
N 2680 -30 2680 -160 {}
N 2680 30 2700 30 {}
N 2700 30 2700 -380 {}
N 2680 0 2720 0 {}
N 2720 0 2720 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPT2
L=0.15
W=6.72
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
N 2780 0 2780 -160 {}
N 2820 -30 2820 -400 {}
N 2820 30 2840 30 {}
N 2840 30 2840 -140 {}
N 2820 0 2860 0 {}
N 2860 0 2860 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 0 0 0 {name=MNT2
L=0.15
W=3.36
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
N 2920 0 2920 -160 {}
N 2960 -30 2960 -140 {}
N 2960 30 2980 30 {}
N 2980 30 2980 -380 {}
N 2960 0 3000 0 {}
N 3000 0 3000 -380 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 0 0 0 {name=MNU2_0
L=0.17
W=7.5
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
N 3060 0 3060 -260 {}
N 3100 -30 3100 -160 {}
N 3100 30 3120 30 {}
N 3120 30 3120 -160 {}
N 3100 0 3140 0 {}
N 3140 0 3140 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 0 0 0 {name=MPU2_0
L=0.17
W=4.7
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
N 3200 0 3200 -260 {}
N 3240 -30 3240 -140 {}
N 3240 30 3260 30 {}
N 3260 30 3260 -140 {}
N 3240 0 3280 0 {}
N 3280 0 3280 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 0 0 0 {name=MNU2_1
L=0.17
W=7.5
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
N 3340 0 3340 -260 {}
N 3380 -30 3380 -160 {}
N 3380 30 3400 30 {}
N 3400 30 3400 -160 {}
N 3380 0 3420 0 {}
N 3420 0 3420 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MPU2_1
L=0.17
W=4.7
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
N 3480 0 3480 -260 {}
N 3520 -30 3520 -140 {}
N 3520 30 3540 30 {}
N 3540 30 3540 -140 {}
N 3520 0 3560 0 {}
N 3560 0 3560 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 0 0 0 {name=MNU2_2
L=0.17
W=7.5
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
N 3620 0 3620 -260 {}
N 3660 -30 3660 -160 {}
N 3660 30 3680 30 {}
N 3680 30 3680 -160 {}
N 3660 0 3700 0 {}
N 3700 0 3700 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 0 0 0 {name=MPU2_2
L=0.17
W=4.7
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
N 3760 0 3760 -260 {}
N 3800 -30 3800 -140 {}
N 3800 30 3820 30 {}
N 3820 30 3820 -140 {}
N 3800 0 3840 0 {}
N 3840 0 3840 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 3920 0 0 0 {name=MNU2_3
L=0.17
W=7.5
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
N 3900 0 3900 -260 {}
N 3940 -30 3940 -160 {}
N 3940 30 3960 30 {}
N 3960 30 3960 -160 {}
N 3940 0 3980 0 {}
N 3980 0 3980 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 4060 0 0 0 {name=MPU2_3
L=0.17
W=4.7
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
N 4040 0 4040 -260 {}
N 4080 -30 4080 -140 {}
N 4080 30 4100 30 {}
N 4100 30 4100 -140 {}
N 4080 0 4120 0 {}
N 4120 0 4120 -400 {}
N -200 -400 20 -400 {}
N 20 -400 60 -400 {}
N 60 -400 300 -400 {}
N 300 -400 340 -400 {}
N 340 -400 580 -400 {}
N 580 -400 620 -400 {}
N 620 -400 860 -400 {}
N 860 -400 900 -400 {}
N 900 -400 1320 -400 {}
N 1320 -400 1420 -400 {}
N 1420 -400 1460 -400 {}
N 1460 -400 1700 -400 {}
N 1700 -400 1740 -400 {}
N 1740 -400 2160 -400 {}
N 2160 -400 2440 -400 {}
N 2440 -400 2540 -400 {}
N 2540 -400 2580 -400 {}
N 2580 -400 2820 -400 {}
N 2820 -400 2860 -400 {}
N 2860 -400 3280 -400 {}
N 3280 -400 3560 -400 {}
N 3560 -400 3840 -400 {}
N 3840 -400 4120 -400 {}
N -200 -380 180 -380 {}
N 180 -380 200 -380 {}
N 200 -380 460 -380 {}
N 460 -380 480 -380 {}
N 480 -380 740 -380 {}
N 740 -380 760 -380 {}
N 760 -380 1020 -380 {}
N 1020 -380 1040 -380 {}
N 1040 -380 1180 -380 {}
N 1180 -380 1580 -380 {}
N 1580 -380 1600 -380 {}
N 1600 -380 1860 -380 {}
N 1860 -380 1880 -380 {}
N 1880 -380 2020 -380 {}
N 2020 -380 2300 -380 {}
N 2300 -380 2700 -380 {}
N 2700 -380 2720 -380 {}
N 2720 -380 2980 -380 {}
N 2980 -380 3000 -380 {}
N 3000 -380 3140 -380 {}
N 3140 -380 3420 -380 {}
N 3420 -380 3700 -380 {}
N 3700 -380 3980 -380 {}
N -200 -360 -20 -360 {}
N -20 -360 120 -360 {}
N -200 -340 2500 -340 {}
N 2500 -340 2640 -340 {}
N -200 -320 1380 -320 {}
N 1380 -320 1520 -320 {}
N -200 -300 540 -300 {}
N 540 -300 680 -300 {}
N -200 -280 320 -280 {}
N 320 -280 440 -280 {}
N -200 -260 40 -260 {}
N 40 -260 160 -260 {}
N 160 -260 260 -260 {}
N 260 -260 400 -260 {}
N 400 -260 1100 -260 {}
N 1100 -260 1240 -260 {}
N 1240 -260 1940 -260 {}
N 1940 -260 2080 -260 {}
N 2080 -260 2220 -260 {}
N 2220 -260 2360 -260 {}
N 2360 -260 3060 -260 {}
N 3060 -260 3200 -260 {}
N 3200 -260 3340 -260 {}
N 3340 -260 3480 -260 {}
N 3480 -260 3620 -260 {}
N 3620 -260 3760 -260 {}
N 3760 -260 3900 -260 {}
N 3900 -260 4040 -260 {}
N -200 -240 600 -240 {}
N 600 -240 720 -240 {}
N 720 -240 820 -240 {}
N 820 -240 960 -240 {}
N 960 -240 1140 -240 {}
N 1140 -240 1160 -240 {}
N -200 -220 880 -220 {}
N 880 -220 1000 -220 {}
N 1000 -220 1280 -220 {}
N 1280 -220 1300 -220 {}
N -200 -200 1440 -200 {}
N 1440 -200 1560 -200 {}
N 1560 -200 1660 -200 {}
N 1660 -200 1800 -200 {}
N 1800 -200 1980 -200 {}
N 1980 -200 2000 -200 {}
N 2000 -200 2260 -200 {}
N 2260 -200 2280 -200 {}
N -200 -180 1720 -180 {}
N 1720 -180 1840 -180 {}
N 1840 -180 2120 -180 {}
N 2120 -180 2140 -180 {}
N 2140 -180 2400 -180 {}
N 2400 -180 2420 -180 {}
N -200 -160 2560 -160 {}
N 2560 -160 2680 -160 {}
N 2680 -160 2780 -160 {}
N 2780 -160 2920 -160 {}
N 2920 -160 3100 -160 {}
N 3100 -160 3120 -160 {}
N 3120 -160 3380 -160 {}
N 3380 -160 3400 -160 {}
N 3400 -160 3660 -160 {}
N 3660 -160 3680 -160 {}
N 3680 -160 3940 -160 {}
N 3940 -160 3960 -160 {}
N -200 -140 2840 -140 {}
N 2840 -140 2960 -140 {}
N 2960 -140 3240 -140 {}
N 3240 -140 3260 -140 {}
N 3260 -140 3520 -140 {}
N 3520 -140 3540 -140 {}
N 3540 -140 3800 -140 {}
N 3800 -140 3820 -140 {}
N 3820 -140 4080 -140 {}
N 4080 -140 4100 -140 {}
C {iopin.sym} -200 -400 0 0 {name=p337 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p338 lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p339 lab=A}
C {ipin.sym} -200 -340 0 0 {name=p340 lab=F2}
C {ipin.sym} -200 -320 0 0 {name=p341 lab=F1}
C {ipin.sym} -200 -300 0 0 {name=p342 lab=F0}
C {opin.sym} -200 -280 0 0 {name=p343 lab=Y}
