v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line_muxr: a root-level node (larger), inverting 2:1, Y = !A when S = 0 (SB = 1), Y = !B when S = 1.
Two clocked inverters: the data devices (MPA/MNA, MPB/MNB) at the rails, the enable devices next to Y,
so an unselected input that toggles only moves a node behind an off device (no kick on Y).} -300 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA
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
model=pfet_01v8
spiceprefix=X
}
N -20 0 -20 -300 {}
N 20 -30 20 -340 {}
N 20 30 40 30 {}
N 40 30 40 -200 {}
N 20 0 60 0 {}
N 60 0 60 -340 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 0 0 0 {name=MPEA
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
model=pfet_01v8
spiceprefix=X
}
N 120 0 120 -260 {}
N 160 -30 160 -200 {}
N 160 30 180 30 {}
N 180 30 180 -220 {}
N 160 0 200 0 {}
N 200 0 200 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MNEA
L=0.15
W=1.26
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
N 260 0 260 -240 {}
N 300 -30 300 -220 {}
N 300 30 320 30 {}
N 320 30 320 -180 {}
N 300 0 340 0 {}
N 340 0 340 -320 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MNA
L=0.15
W=1.26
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
N 400 0 400 -300 {}
N 440 -30 440 -180 {}
N 440 30 460 30 {}
N 460 30 460 -320 {}
N 440 0 480 0 {}
N 480 0 480 -320 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MPB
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
model=pfet_01v8
spiceprefix=X
}
N 540 0 540 -280 {}
N 580 -30 580 -340 {}
N 580 30 600 30 {}
N 600 30 600 -160 {}
N 580 0 620 0 {}
N 620 0 620 -340 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPEB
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
model=pfet_01v8
spiceprefix=X
}
N 680 0 680 -240 {}
N 720 -30 720 -160 {}
N 720 30 740 30 {}
N 740 30 740 -220 {}
N 720 0 760 0 {}
N 760 0 760 -340 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNEB
L=0.15
W=1.26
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
N 820 0 820 -260 {}
N 860 -30 860 -220 {}
N 860 30 880 30 {}
N 880 30 880 -140 {}
N 860 0 900 0 {}
N 900 0 900 -320 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MNB
L=0.15
W=1.26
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
N 960 0 960 -280 {}
N 1000 -30 1000 -140 {}
N 1000 30 1020 30 {}
N 1020 30 1020 -320 {}
N 1000 0 1040 0 {}
N 1040 0 1040 -320 {}
N -200 -340 20 -340 {}
N 20 -340 60 -340 {}
N 60 -340 200 -340 {}
N 200 -340 580 -340 {}
N 580 -340 620 -340 {}
N 620 -340 760 -340 {}
N -200 -320 340 -320 {}
N 340 -320 460 -320 {}
N 460 -320 480 -320 {}
N 480 -320 900 -320 {}
N 900 -320 1020 -320 {}
N 1020 -320 1040 -320 {}
N -200 -300 -20 -300 {}
N -20 -300 400 -300 {}
N -200 -280 540 -280 {}
N 540 -280 960 -280 {}
N -200 -260 120 -260 {}
N 120 -260 820 -260 {}
N -200 -240 260 -240 {}
N 260 -240 680 -240 {}
N -200 -220 180 -220 {}
N 180 -220 300 -220 {}
N 300 -220 740 -220 {}
N 740 -220 860 -220 {}
N -200 -200 40 -200 {}
N 40 -200 160 -200 {}
N -200 -180 320 -180 {}
N 320 -180 440 -180 {}
N -200 -160 600 -160 {}
N 600 -160 720 -160 {}
N -200 -140 880 -140 {}
N 880 -140 1000 -140 {}
C {iopin.sym} -200 -340 0 0 {name=p95 lab=VDD}
C {iopin.sym} -200 -320 0 0 {name=p96 lab=VSS}
C {ipin.sym} -200 -300 0 0 {name=p97 lab=A}
C {ipin.sym} -200 -280 0 0 {name=p98 lab=B}
C {ipin.sym} -200 -260 0 0 {name=p99 lab=S}
C {ipin.sym} -200 -240 0 0 {name=p100 lab=SB}
C {opin.sym} -200 -220 0 0 {name=p101 lab=Y}
