v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlshift: 3.3 V -> 1.8 V clock receiver with enable.
EN up-shifter (MEIN/MEIP inverter, MUN1/MUN2 + cross-coupled MUP1/MUP2) -> ENH at VDDH.
Receiver X = NAND(CLK_IN, ENH) in g5v0d10v5 devices on VDDH (threshold near VDDH/2).
Down-converter: MDP/MDN on VDD, gate swing 0..VDDH; MDC (gate VDD) limits the pull-down
to VDD-level drive so rise and fall track each other over VDDH and corners.
Buffers MB1/MB2 (01v8) drive CLK_OUT. EN=0: ENH=0, X=VDDH, CLK_OUT=0, no current.} -100 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDH}
C {lab_pin.sym} -300 -200 0 0 {name=lp1 sig_type=std_logic lab=VDDH}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VDD}
C {lab_pin.sym} -300 -170 0 0 {name=lp2 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} -300 -140 0 0 {name=lp3 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=CLK_IN}
C {lab_pin.sym} -300 -110 0 1 {name=lp4 sig_type=std_logic lab=CLK_IN}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=EN}
C {lab_pin.sym} -300 -80 0 1 {name=lp5 sig_type=std_logic lab=EN}
C {opin.sym} -300 -50 0 0 {name=p6 lab=CLK_OUT}
C {lab_pin.sym} -300 -50 0 0 {name=lp6 sig_type=std_logic lab=CLK_OUT}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MEIN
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
C {lab_pin.sym} -20 300 0 1 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 270 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MEIP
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
C {lab_pin.sym} -20 100 0 1 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 70 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MUN1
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
C {lab_pin.sym} 280 300 0 1 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 270 0 0 {name=l10 sig_type=std_logic lab=ENHB}
C {lab_pin.sym} 320 330 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 300 0 0 {name=MUN2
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
C {lab_pin.sym} 480 300 0 1 {name=l13 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 520 270 0 0 {name=l14 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 520 330 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 0 {name=MUP1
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
C {lab_pin.sym} 280 100 0 1 {name=l17 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 320 70 0 0 {name=l18 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 320 130 0 0 {name=l19 sig_type=std_logic lab=ENHB}
C {lab_pin.sym} 320 100 0 0 {name=l20 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 100 0 0 {name=MUP2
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
C {lab_pin.sym} 480 100 0 1 {name=l21 sig_type=std_logic lab=ENHB}
C {lab_pin.sym} 520 70 0 0 {name=l22 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 520 130 0 0 {name=l23 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 520 100 0 0 {name=l24 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 100 0 0 {name=MNPA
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
C {lab_pin.sym} 780 100 0 1 {name=l25 sig_type=std_logic lab=CLK_IN}
C {lab_pin.sym} 820 70 0 0 {name=l26 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 820 130 0 0 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 100 0 0 {name=l28 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 100 0 0 {name=MNPB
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
C {lab_pin.sym} 980 100 0 1 {name=l29 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 1020 70 0 0 {name=l30 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1020 130 0 0 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 100 0 0 {name=l32 sig_type=std_logic lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MNNA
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
C {lab_pin.sym} 780 300 0 1 {name=l33 sig_type=std_logic lab=CLK_IN}
C {lab_pin.sym} 820 270 0 0 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 330 0 0 {name=l35 sig_type=std_logic lab=MID}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=MNNB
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
C {lab_pin.sym} 780 500 0 1 {name=l37 sig_type=std_logic lab=ENH}
C {lab_pin.sym} 820 470 0 0 {name=l38 sig_type=std_logic lab=MID}
C {lab_pin.sym} 820 530 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 100 0 0 {name=MDP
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
C {lab_pin.sym} 1280 100 0 1 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 70 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 130 0 0 {name=l43 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 100 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 300 0 0 {name=MDN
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
C {lab_pin.sym} 1280 300 0 1 {name=l45 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 270 0 0 {name=l46 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1320 330 0 0 {name=l47 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1320 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 500 0 0 {name=MDC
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
C {lab_pin.sym} 1280 500 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 470 0 0 {name=l50 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1320 530 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MB1N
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
C {lab_pin.sym} 1580 300 0 1 {name=l53 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1620 270 0 0 {name=l54 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1620 330 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MB1P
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
C {lab_pin.sym} 1580 100 0 1 {name=l57 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1620 70 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 130 0 0 {name=l59 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1620 100 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1850 300 0 0 {name=MB2N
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
C {lab_pin.sym} 1830 300 0 1 {name=l61 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1870 270 0 0 {name=l62 sig_type=std_logic lab=CLK_OUT}
C {lab_pin.sym} 1870 330 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 300 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1850 100 0 0 {name=MB2P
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
C {lab_pin.sym} 1830 100 0 1 {name=l65 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1870 70 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 130 0 0 {name=l67 sig_type=std_logic lab=CLK_OUT}
C {lab_pin.sym} 1870 100 0 0 {name=l68 sig_type=std_logic lab=VDD}
