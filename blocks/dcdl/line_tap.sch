v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line_tap: one non-inverting tap of the 8-bit line, A -> M -> Y.
MP1/MN1: inverter A -> M.  MP2/MP3/MN2/MN3: NAND2 (M, EN) -> Y.
EN is VDD in every tap but the first of each 8-tap group, where it is the group enable:
a gated group holds Y = 1, so all its later taps sit high, the line's sleep level (IN parked high).} -300 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
L=0.17
W=1.26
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
N -20 0 -20 -220 {}
N 20 -30 20 -260 {}
N 20 30 40 30 {}
N 40 30 40 -160 {}
N 20 0 60 0 {}
N 60 0 60 -260 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 0 0 0 {name=MN1
L=0.17
W=0.63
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
N 120 0 120 -220 {}
N 160 -30 160 -160 {}
N 160 30 180 30 {}
N 180 30 180 -240 {}
N 160 0 200 0 {}
N 200 0 200 -240 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 0 0 0 {name=MP2
L=0.17
W=1.615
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
N 260 0 260 -160 {}
N 300 -30 300 -260 {}
N 300 30 320 30 {}
N 320 30 320 -180 {}
N 300 0 340 0 {}
N 340 0 340 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MP3
L=0.17
W=1.615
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
N 400 0 400 -200 {}
N 440 -30 440 -260 {}
N 440 30 460 30 {}
N 460 30 460 -180 {}
N 440 0 480 0 {}
N 480 0 480 -260 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MN2
L=0.17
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
N 540 0 540 -160 {}
N 580 -30 580 -180 {}
N 580 30 600 30 {}
N 600 30 600 -140 {}
N 580 0 620 0 {}
N 620 0 620 -240 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN3
L=0.17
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
N 680 0 680 -200 {}
N 720 -30 720 -140 {}
N 720 30 740 30 {}
N 740 30 740 -240 {}
N 720 0 760 0 {}
N 760 0 760 -240 {}
N -200 -260 20 -260 {}
N 20 -260 60 -260 {}
N 60 -260 300 -260 {}
N 300 -260 340 -260 {}
N 340 -260 440 -260 {}
N 440 -260 480 -260 {}
N -200 -240 180 -240 {}
N 180 -240 200 -240 {}
N 200 -240 620 -240 {}
N 620 -240 740 -240 {}
N 740 -240 760 -240 {}
N -200 -220 -20 -220 {}
N -20 -220 120 -220 {}
N -200 -200 400 -200 {}
N 400 -200 680 -200 {}
N -200 -180 320 -180 {}
N 320 -180 460 -180 {}
N 460 -180 580 -180 {}
N -200 -160 40 -160 {}
N 40 -160 160 -160 {}
N 160 -160 260 -160 {}
N 260 -160 540 -160 {}
N -200 -140 600 -140 {}
N 600 -140 720 -140 {}
C {iopin.sym} -200 -260 0 0 {name=p73 lab=VDD}
C {iopin.sym} -200 -240 0 0 {name=p74 lab=VSS}
C {ipin.sym} -200 -220 0 0 {name=p75 lab=A}
C {ipin.sym} -200 -200 0 0 {name=p76 lab=EN}
C {opin.sym} -200 -180 0 0 {name=p77 lab=Y}
