v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcdl_tap: one non-inverting delay tap, A -> M -> Y.
M2/M1 and M6/M5: two identical inverters (n W 0.42 L 0.225, p W 1.0 L 0.175).
M4/M3 (L 0.15) invert M onto Z, an isolated copy of Y for the selector:
  the selector-input wiring hangs on Z, not on Y.
M8/M7: dummy gates on A (S = D = B = rail), the same size as M4/M3, so Y sees
  the next tap (inverter + dummy) exactly as M sees inverter 2 + M4/M3.} -300 -470 0 0 0.3 0.3 {}
N -300 -240 420 -240 {}
N -300 160 420 160 {}
N -180 -150 -180 -180 {}
N -180 -180 -180 -240 {}
N 20 -150 20 -180 {}
N 20 -180 20 -240 {}
N 220 -150 220 -180 {}
N 220 -180 220 -240 {}
N 420 -150 420 -180 {}
N 420 -180 420 -240 {}
N -180 50 -180 80 {}
N -180 80 -180 160 {}
N 20 50 20 80 {}
N 20 80 20 160 {}
N 220 50 220 80 {}
N 220 80 220 160 {}
N 420 50 420 80 {}
N 420 80 420 160 {}
N -180 -120 -180 -150 {}
N -180 20 -180 50 {}
N -220 -150 -220 50 {}
N -20 -150 -20 50 {}
N 180 -150 180 50 {}
N 380 -150 380 50 {}
N 20 -120 20 20 {}
N 220 -120 220 20 {}
N 420 -120 420 20 {}
N -300 -50 -220 -50 {}
N -220 -50 -20 -50 {}
N 20 -50 180 -50 {}
N 180 0 380 0 {}
N 220 -50 300 -50 {}
N 420 -50 500 -50 {}
C {iopin.sym} -300 -240 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -50 0 0 {name=p3 lab=A}
C {opin.sym} 300 -50 0 0 {name=p4 lab=Y}
C {opin.sym} 500 -50 0 0 {name=p5 lab=Z}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M2
L=0.175
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M1
L=0.225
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M4
L=0.15
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M6
L=0.175
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M5
L=0.225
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
C {sky130_fd_pr/pfet_01v8.sym} -200 -150 0 0 {name=M8
L=0.15
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} -200 50 0 0 {name=M7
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
C {lab_wire.sym} 120 -50 0 0 {name=l1 sig_type=std_logic lab=M}
