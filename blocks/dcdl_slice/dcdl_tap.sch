v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcdl_tap: one non-inverting tap = two identical inverters (n W 0.42 L 0.225, p W 1.0 L 0.175), A -> M -> Y.
Z = isolated copy of Y for the selector: M3/M4 invert M (n 0.42 / p 1.0, L 0.15), so the selector-input wiring
hangs on Z, not on Y.  M7/M8 = dummy gates on A (S=D=rail), the same size as M3/M4: Y then sees
next tap (inverter + dummy) exactly as M sees inverter 2 + M3/M4, in schematic and in layout.} -200 -460 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -300 -300 0 0 {name=l_42912237 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -300 -260 0 0 {name=l_64097909 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=A}
C {lab_pin.sym} -300 -200 0 1 {name=l_61218307 sig_type=std_logic lab=A}
C {opin.sym} -300 -160 0 0 {name=p4 lab=Y}
C {lab_pin.sym} -300 -160 0 0 {name=l_37684542 sig_type=std_logic lab=Y}
C {opin.sym} -300 -120 0 0 {name=p5 lab=Z}
C {lab_pin.sym} -300 -120 0 0 {name=l_37684543 sig_type=std_logic lab=Z}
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
C {lab_pin.sym} 20 -120 0 1 {name=l_21909400 sig_type=std_logic lab=M}
C {lab_pin.sym} -20 -150 0 0 {name=l_30937622 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -180 0 1 {name=l_21784518 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l_46918143 sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} 20 20 0 1 {name=l_99245331 sig_type=std_logic lab=M}
C {lab_pin.sym} -20 50 0 0 {name=l_40484359 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 80 0 1 {name=l_5205694 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l_19927931 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M4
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
C {lab_pin.sym} 220 -120 0 1 {name=l_57720532 sig_type=std_logic lab=Z}
C {lab_pin.sym} 180 -150 0 0 {name=l_87258429 sig_type=std_logic lab=M}
C {lab_pin.sym} 220 -180 0 1 {name=l_96645963 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -150 0 1 {name=l_26697459 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M3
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
C {lab_pin.sym} 220 20 0 1 {name=l_15896931 sig_type=std_logic lab=Z}
C {lab_pin.sym} 180 50 0 0 {name=l_35239334 sig_type=std_logic lab=M}
C {lab_pin.sym} 220 80 0 1 {name=l_69353138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 50 0 1 {name=l_45066486 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M6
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
C {lab_pin.sym} 420 -120 0 1 {name=l_92151288 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 -150 0 0 {name=l_67910114 sig_type=std_logic lab=M}
C {lab_pin.sym} 420 -180 0 1 {name=l_42202458 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -150 0 1 {name=l_90753869 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=M5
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
C {lab_pin.sym} 420 20 0 1 {name=l_5483317 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 50 0 0 {name=l_33734947 sig_type=std_logic lab=M}
C {lab_pin.sym} 420 80 0 1 {name=l_50958580 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l_14137987 sig_type=std_logic lab=VSS}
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
C {lab_pin.sym} -180 -120 0 1 {name=l_m8d sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -150 0 0 {name=l_m8g sig_type=std_logic lab=A}
C {lab_pin.sym} -180 -180 0 1 {name=l_m8s sig_type=std_logic lab=VDD}
C {lab_pin.sym} -180 -150 0 1 {name=l_m8b sig_type=std_logic lab=VDD}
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
C {lab_pin.sym} -180 20 0 1 {name=l_m7d sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 50 0 0 {name=l_m7g sig_type=std_logic lab=A}
C {lab_pin.sym} -180 80 0 1 {name=l_m7s sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 50 0 1 {name=l_m7b sig_type=std_logic lab=VSS}
