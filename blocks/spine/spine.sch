v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spine: the input level shifter drives the 4-tap delay-line slice (the thin path every later
block plugs into).  Pins VDDH VDD VSS CLK_IN (3.3 V) EN CODE[1:0] CLK_OUT.} -300 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VDDH}
C {iopin.sym} -300 -130 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -70 0 0 {name=p4 lab=CLK_IN}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=EN}
C {ipin.sym} -300 -10 0 0 {name=p6 lab=CODE[1:0]}
C {opin.sym} -300 20 0 0 {name=p7 lab=CLK_OUT}
C {lvlshift/lvlshift.sym} 0 100 0 0 {name=xls}
C {lab_pin.sym} -100 50 0 0 {name=l1 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -100 70 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 90 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 110 0 0 {name=l4 sig_type=std_logic lab=CLK_IN}
C {lab_pin.sym} -100 130 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 100 100 0 1 {name=l6 sig_type=std_logic lab=LS_OUT}
C {dcdl_slice/dcdl_slice.sym} 400 100 0 0 {name=xdl}
C {lab_pin.sym} 340 100 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 120 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 140 0 0 {name=l9 sig_type=std_logic lab=LS_OUT}
C {lab_pin.sym} 340 160 0 0 {name=l10 sig_type=std_logic lab=CODE[1:0]}
C {lab_pin.sym} 460 100 0 1 {name=l11 sig_type=std_logic lab=CLK_OUT}
