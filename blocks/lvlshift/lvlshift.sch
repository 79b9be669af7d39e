v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlshift: 3.3 V -> 1.8 V clock receiver with enable.
g5v0d10v5 devices on VDDH (3.0-3.6 V), 01v8 devices on VDD; signal path left to right:
EN inverter MEIP/MEIN (ENB) -> EN up-shifter: input pair MUN1/MUN2, cross-coupled
  loads MUP1/MUP2 -> ENH (0..VDDH), a latch with no static current
receiver X = NAND(CLK_IN, ENH): pull-ups MNPB || MNPA, stack MNNA (CLK_IN) over MNNB (ENH),
  switching point near VDDH/2 (MNPA : MNNA-MNNB = 12.5 : 5)
down-converter on VDD: MDP / MDN, gates on X (0..VDDH), over MDC (gate VDD): VDD-level
  pull-down drive, so rise and fall track over VDDH and corners
buffers MB1 (Y -> Z) and MB2 (Z -> CLK_OUT); four inversions, CLK_OUT in phase with CLK_IN.
EN = 0: ENH = 0, X = VDDH, Y = 0, CLK_OUT = 0.  Bodies: pfets on their source rail
(MDP on VDD), nfets on VSS (MNNA, MDN by the wire beside their stack).} -160 -720 0 0 0.3 0.3 {}
N -160 -360 1660 -360 {}
N 260 -320 1020 -320 {}
N -160 180 1660 180 {}
N 20 -220 20 -250 {}
N 20 -250 20 -360 {}
N 320 -220 320 -250 {}
N 320 -250 320 -320 {}
N 580 -220 580 -250 {}
N 580 -250 580 -320 {}
N 800 -220 800 -250 {}
N 800 -250 800 -320 {}
N 1020 -220 1020 -250 {}
N 1020 -250 1020 -320 {}
N 1260 -220 1260 -250 {}
N 1260 -250 1260 -360 {}
N 1460 -220 1460 -250 {}
N 1460 -250 1460 -360 {}
N 1660 -220 1660 -250 {}
N 1660 -250 1660 -360 {}
N 20 -40 20 -10 {}
N 20 -10 20 180 {}
N 320 -40 320 -10 {}
N 320 -10 320 180 {}
N 580 -40 580 -10 {}
N 580 -10 580 180 {}
N 1020 80 1020 110 {}
N 1020 110 1020 180 {}
N 1260 80 1260 110 {}
N 1260 110 1260 180 {}
N 1460 -40 1460 -10 {}
N 1460 -10 1460 180 {}
N 1660 -40 1660 -10 {}
N 1660 -10 1660 180 {}
N 1020 -40 1028 -40 {}
N 1028 -40 1028 180 {}
N 1260 -40 1268 -40 {}
N 1268 -40 1268 180 {}
N -20 -220 -20 -40 {}
N 20 -190 20 -70 {}
N 1420 -220 1420 -40 {}
N 1460 -190 1460 -70 {}
N 1620 -220 1620 -40 {}
N 1660 -190 1660 -70 {}
N -120 -130 -20 -130 {}
N -80 -130 -80 140 {}
N -80 140 260 140 {}
N 260 140 260 -40 {}
N 260 -40 280 -40 {}
N 20 -130 500 -130 {}
N 500 -130 500 -40 {}
N 500 -40 540 -40 {}
N 320 -190 320 -70 {}
N 580 -190 580 -70 {}
N 360 -220 380 -220 {}
N 380 -220 380 -150 {}
N 380 -150 580 -150 {}
N 540 -220 520 -220 {}
N 520 -220 520 -170 {}
N 520 -170 320 -170 {}
N 580 -100 740 -100 {}
N 760 -220 740 -220 {}
N 740 -220 740 80 {}
N 740 80 980 80 {}
N 800 -190 800 -170 {}
N 800 -170 1020 -170 {}
N 1020 -190 1020 -70 {}
N 980 -220 980 -40 {}
N 900 -100 980 -100 {}
N 1020 -10 1020 50 {}
N 1020 -130 1220 -130 {}
N 1220 -220 1220 -40 {}
N 1180 -360 1180 80 {}
N 1180 80 1220 80 {}
N 1260 -190 1260 -70 {}
N 1260 -10 1260 50 {}
N 1260 -130 1420 -130 {}
N 1460 -130 1620 -130 {}
N 1660 -130 1740 -130 {}
C {iopin.sym} 260 -320 0 1 {name=p1 lab=VDDH}
C {iopin.sym} -160 -360 0 1 {name=p2 lab=VDD}
C {iopin.sym} -160 180 0 1 {name=p3 lab=VSS}
C {ipin.sym} 900 -100 0 0 {name=p4 lab=CLK_IN}
C {ipin.sym} -120 -130 0 0 {name=p5 lab=EN}
C {opin.sym} 1740 -130 0 0 {name=p6 lab=CLK_OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MEIN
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
C {sky130_fd_pr/pfet_01v8.sym} 0 -220 0 0 {name=MEIP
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -40 0 0 {name=MUN1
L=0.5
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -40 0 0 {name=MUN2
L=0.5
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -220 0 1 {name=MUP1
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -220 0 0 {name=MUP2
L=1.0
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -220 0 0 {name=MNPA
L=0.5
W=12.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 -220 0 0 {name=MNPB
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -40 0 0 {name=MNNA
L=0.5
W=5.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 80 0 0 {name=MNNB
L=0.5
W=5.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -220 0 0 {name=MDP
L=0.5
W=8.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -40 0 0 {name=MDN
L=0.5
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 80 0 0 {name=MDC
L=0.5
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -40 0 0 {name=MB1N
L=0.15
W=1.25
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
C {sky130_fd_pr/pfet_01v8.sym} 1440 -220 0 0 {name=MB1P
L=0.15
W=1.95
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
C {sky130_fd_pr/nfet_01v8.sym} 1640 -40 0 0 {name=MB2N
L=0.15
W=1.35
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
C {sky130_fd_pr/pfet_01v8.sym} 1640 -220 0 0 {name=MB2P
L=0.18
W=3.2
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
C {lab_wire.sym} 140 -130 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 460 -170 0 0 {name=l2 sig_type=std_logic lab=ENHB}
C {lab_wire.sym} 700 -100 0 0 {name=l3 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 1020 20 0 0 {name=l4 sig_type=std_logic lab=MID}
C {lab_wire.sym} 1140 -130 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 1260 20 0 0 {name=l6 sig_type=std_logic lab=DM}
C {lab_wire.sym} 1380 -130 0 0 {name=l7 sig_type=std_logic lab=Y}
C {lab_wire.sym} 1580 -130 0 0 {name=l8 sig_type=std_logic lab=Z}
