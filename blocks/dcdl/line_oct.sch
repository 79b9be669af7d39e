v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line_oct: one group of 8 taps (T0..T7, the first gated by GE) and its 3 lower selector levels:
level 7 picks T(2i) or T(2i+1), level 6 and level 5 (the root, output O) pick between their children.
An odd-indexed node takes its control pair swapped (reflected Gray order: README.md "Selector").} -300 -600 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p7 lab=VDD}
C {lab_pin.sym} -300 -300 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} -300 -260 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p11 lab=A}
C {lab_pin.sym} -300 0 0 1 {name=l3 sig_type=std_logic lab=A}
C {ipin.sym} -300 60 0 0 {name=p13 lab=GE}
C {lab_pin.sym} -300 60 0 1 {name=l4 sig_type=std_logic lab=GE}
C {ipin.sym} -300 200 0 0 {name=p15 lab=S5}
C {lab_pin.sym} -300 200 0 1 {name=l5 sig_type=std_logic lab=S5}
C {ipin.sym} -300 240 0 0 {name=p17 lab=SB5}
C {lab_pin.sym} -300 240 0 1 {name=l6 sig_type=std_logic lab=SB5}
C {ipin.sym} -300 280 0 0 {name=p19 lab=S6}
C {lab_pin.sym} -300 280 0 1 {name=l7 sig_type=std_logic lab=S6}
C {ipin.sym} -300 320 0 0 {name=p21 lab=SB6}
C {lab_pin.sym} -300 320 0 1 {name=l8 sig_type=std_logic lab=SB6}
C {ipin.sym} -300 360 0 0 {name=p23 lab=S7}
C {lab_pin.sym} -300 360 0 1 {name=l9 sig_type=std_logic lab=S7}
C {ipin.sym} -300 400 0 0 {name=p25 lab=SB7}
C {lab_pin.sym} -300 400 0 1 {name=l10 sig_type=std_logic lab=SB7}
C {opin.sym} 2000 0 0 0 {name=p27 lab=Y}
C {lab_pin.sym} 2000 0 0 0 {name=l11 sig_type=std_logic lab=Y}
C {opin.sym} 2000 400 0 0 {name=p29 lab=O}
C {lab_pin.sym} 2000 400 0 0 {name=l12 sig_type=std_logic lab=O}
C {dcdl/line_tap.sym} 0 0 0 0 {name=xt0}
C {lab_pin.sym} -60 0 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 20 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 40 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} -60 60 0 0 {name=l16 sig_type=std_logic lab=GE}
C {lab_pin.sym} 60 0 0 1 {name=l17 sig_type=std_logic lab=T0}
C {dcdl/line_tap.sym} 240 0 0 0 {name=xt1}
C {lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 20 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 40 0 0 {name=l20 sig_type=std_logic lab=T0}
C {lab_pin.sym} 180 60 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 0 0 1 {name=l22 sig_type=std_logic lab=T1}
C {dcdl/line_tap.sym} 480 0 0 0 {name=xt2}
C {lab_pin.sym} 420 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 20 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 40 0 0 {name=l25 sig_type=std_logic lab=T1}
C {lab_pin.sym} 420 60 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l27 sig_type=std_logic lab=T2}
C {dcdl/line_tap.sym} 720 0 0 0 {name=xt3}
C {lab_pin.sym} 660 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 20 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 40 0 0 {name=l30 sig_type=std_logic lab=T2}
C {lab_pin.sym} 660 60 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 0 0 1 {name=l32 sig_type=std_logic lab=T3}
C {dcdl/line_tap.sym} 960 0 0 0 {name=xt4}
C {lab_pin.sym} 900 0 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 20 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 40 0 0 {name=l35 sig_type=std_logic lab=T3}
C {lab_pin.sym} 900 60 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l37 sig_type=std_logic lab=T4}
C {dcdl/line_tap.sym} 1200 0 0 0 {name=xt5}
C {lab_pin.sym} 1140 0 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 20 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 40 0 0 {name=l40 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1140 60 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 0 0 1 {name=l42 sig_type=std_logic lab=T5}
C {dcdl/line_tap.sym} 1440 0 0 0 {name=xt6}
C {lab_pin.sym} 1380 0 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 20 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 40 0 0 {name=l45 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1380 60 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 0 0 1 {name=l47 sig_type=std_logic lab=T6}
C {dcdl/line_tap.sym} 1680 0 0 0 {name=xt7}
C {lab_pin.sym} 1620 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 20 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 40 0 0 {name=l50 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1620 60 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 0 0 1 {name=l52 sig_type=std_logic lab=Y}
C {dcdl/line_mux.sym} 120 300 0 0 {name=xm7_0}
C {lab_pin.sym} 60 300 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 320 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 340 0 0 {name=l55 sig_type=std_logic lab=T0}
C {lab_pin.sym} 60 360 0 0 {name=l56 sig_type=std_logic lab=T1}
C {lab_pin.sym} 60 380 0 0 {name=l57 sig_type=std_logic lab=S7}
C {lab_pin.sym} 60 400 0 0 {name=l58 sig_type=std_logic lab=SB7}
C {lab_pin.sym} 180 300 0 1 {name=l59 sig_type=std_logic lab=n7_0}
C {dcdl/line_mux.sym} 600 300 0 0 {name=xm7_1}
C {lab_pin.sym} 540 300 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 320 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 340 0 0 {name=l62 sig_type=std_logic lab=T2}
C {lab_pin.sym} 540 360 0 0 {name=l63 sig_type=std_logic lab=T3}
C {lab_pin.sym} 540 380 0 0 {name=l64 sig_type=std_logic lab=SB7}
C {lab_pin.sym} 540 400 0 0 {name=l65 sig_type=std_logic lab=S7}
C {lab_pin.sym} 660 300 0 1 {name=l66 sig_type=std_logic lab=n7_1}
C {dcdl/line_mux.sym} 1080 300 0 0 {name=xm7_2}
C {lab_pin.sym} 1020 300 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 320 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 340 0 0 {name=l69 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1020 360 0 0 {name=l70 sig_type=std_logic lab=T5}
C {lab_pin.sym} 1020 380 0 0 {name=l71 sig_type=std_logic lab=S7}
C {lab_pin.sym} 1020 400 0 0 {name=l72 sig_type=std_logic lab=SB7}
C {lab_pin.sym} 1140 300 0 1 {name=l73 sig_type=std_logic lab=n7_2}
C {dcdl/line_mux.sym} 1560 300 0 0 {name=xm7_3}
C {lab_pin.sym} 1500 300 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 320 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 340 0 0 {name=l76 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1500 360 0 0 {name=l77 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1500 380 0 0 {name=l78 sig_type=std_logic lab=SB7}
C {lab_pin.sym} 1500 400 0 0 {name=l79 sig_type=std_logic lab=S7}
C {lab_pin.sym} 1620 300 0 1 {name=l80 sig_type=std_logic lab=n7_3}
C {dcdl/line_mux.sym} 360 560 0 0 {name=xm6_0}
C {lab_pin.sym} 300 560 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 580 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 600 0 0 {name=l83 sig_type=std_logic lab=n7_0}
C {lab_pin.sym} 300 620 0 0 {name=l84 sig_type=std_logic lab=n7_1}
C {lab_pin.sym} 300 640 0 0 {name=l85 sig_type=std_logic lab=S6}
C {lab_pin.sym} 300 660 0 0 {name=l86 sig_type=std_logic lab=SB6}
C {lab_pin.sym} 420 560 0 1 {name=l87 sig_type=std_logic lab=n6_0}
C {dcdl/line_mux.sym} 1320 560 0 0 {name=xm6_1}
C {lab_pin.sym} 1260 560 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 580 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 600 0 0 {name=l90 sig_type=std_logic lab=n7_2}
C {lab_pin.sym} 1260 620 0 0 {name=l91 sig_type=std_logic lab=n7_3}
C {lab_pin.sym} 1260 640 0 0 {name=l92 sig_type=std_logic lab=SB6}
C {lab_pin.sym} 1260 660 0 0 {name=l93 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1380 560 0 1 {name=l94 sig_type=std_logic lab=n6_1}
C {dcdl/line_mux.sym} 840 820 0 0 {name=xm5}
C {lab_pin.sym} 780 820 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 840 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 860 0 0 {name=l97 sig_type=std_logic lab=n6_0}
C {lab_pin.sym} 780 880 0 0 {name=l98 sig_type=std_logic lab=n6_1}
C {lab_pin.sym} 780 900 0 0 {name=l99 sig_type=std_logic lab=S5}
C {lab_pin.sym} 780 920 0 0 {name=l100 sig_type=std_logic lab=SB5}
C {lab_pin.sym} 900 820 0 1 {name=l101 sig_type=std_logic lab=O}
