v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line_gate: group enables of the 8-bit line, GE_h = 1 when the coarse step n >= 8(h-1), from the
Gray bits G7..G3 = CODE[7:3] (the selected group and the next one run; groups 0 and 1 always do).
Recursive thermometer of a Gray word: T_m(t) = g OR T_(m-1)(t) for t <= 2^(m-1), else g AND NOT T_(m-1)(2^m - t).
Each Gray bit reaches each output by one path only: no hazard when one bit changes (a +-1 code step).} -300 -600 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p7 lab=VDD}
C {lab_pin.sym} -300 -400 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} -300 -360 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p11 lab=G7}
C {lab_pin.sym} -300 -320 0 1 {name=l3 sig_type=std_logic lab=G7}
C {ipin.sym} -300 -280 0 0 {name=p13 lab=G6}
C {lab_pin.sym} -300 -280 0 1 {name=l4 sig_type=std_logic lab=G6}
C {ipin.sym} -300 -240 0 0 {name=p15 lab=G5}
C {lab_pin.sym} -300 -240 0 1 {name=l5 sig_type=std_logic lab=G5}
C {ipin.sym} -300 -200 0 0 {name=p17 lab=G4}
C {lab_pin.sym} -300 -200 0 1 {name=l6 sig_type=std_logic lab=G4}
C {ipin.sym} -300 -160 0 0 {name=p19 lab=G3}
C {lab_pin.sym} -300 -160 0 1 {name=l7 sig_type=std_logic lab=G3}
C {opin.sym} 1500 -120 0 0 {name=p21 lab=GE2}
C {lab_pin.sym} 1500 -120 0 0 {name=l8 sig_type=std_logic lab=GE2}
C {opin.sym} 1500 -80 0 0 {name=p23 lab=GE3}
C {lab_pin.sym} 1500 -80 0 0 {name=l9 sig_type=std_logic lab=GE3}
C {opin.sym} 1500 -40 0 0 {name=p25 lab=GE4}
C {lab_pin.sym} 1500 -40 0 0 {name=l10 sig_type=std_logic lab=GE4}
C {opin.sym} 1500 0 0 0 {name=p27 lab=GE5}
C {lab_pin.sym} 1500 0 0 0 {name=l11 sig_type=std_logic lab=GE5}
C {opin.sym} 1500 40 0 0 {name=p29 lab=GE6}
C {lab_pin.sym} 1500 40 0 0 {name=l12 sig_type=std_logic lab=GE6}
C {opin.sym} 1500 80 0 0 {name=p31 lab=GE7}
C {lab_pin.sym} 1500 80 0 0 {name=l13 sig_type=std_logic lab=GE7}
C {opin.sym} 1500 120 0 0 {name=p33 lab=GE8}
C {lab_pin.sym} 1500 120 0 0 {name=l14 sig_type=std_logic lab=GE8}
C {opin.sym} 1500 160 0 0 {name=p35 lab=GE9}
C {lab_pin.sym} 1500 160 0 0 {name=l15 sig_type=std_logic lab=GE9}
C {opin.sym} 1500 200 0 0 {name=p37 lab=GE10}
C {lab_pin.sym} 1500 200 0 0 {name=l16 sig_type=std_logic lab=GE10}
C {opin.sym} 1500 240 0 0 {name=p39 lab=GE11}
C {lab_pin.sym} 1500 240 0 0 {name=l17 sig_type=std_logic lab=GE11}
C {opin.sym} 1500 280 0 0 {name=p41 lab=GE12}
C {lab_pin.sym} 1500 280 0 0 {name=l18 sig_type=std_logic lab=GE12}
C {opin.sym} 1500 320 0 0 {name=p43 lab=GE13}
C {lab_pin.sym} 1500 320 0 0 {name=l19 sig_type=std_logic lab=GE13}
C {opin.sym} 1500 360 0 0 {name=p45 lab=GE14}
C {lab_pin.sym} 1500 360 0 0 {name=l20 sig_type=std_logic lab=GE14}
C {opin.sym} 1500 400 0 0 {name=p47 lab=GE15}
C {lab_pin.sym} 1500 400 0 0 {name=l21 sig_type=std_logic lab=GE15}
C {opin.sym} 1500 440 0 0 {name=p49 lab=GE16}
C {lab_pin.sym} 1500 440 0 0 {name=l22 sig_type=std_logic lab=GE16}
C {opin.sym} 1500 480 0 0 {name=p51 lab=GE17}
C {lab_pin.sym} 1500 480 0 0 {name=l23 sig_type=std_logic lab=GE17}
C {opin.sym} 1500 520 0 0 {name=p53 lab=GE18}
C {lab_pin.sym} 1500 520 0 0 {name=l24 sig_type=std_logic lab=GE18}
C {opin.sym} 1500 560 0 0 {name=p55 lab=GE19}
C {lab_pin.sym} 1500 560 0 0 {name=l25 sig_type=std_logic lab=GE19}
C {opin.sym} 1500 600 0 0 {name=p57 lab=GE20}
C {lab_pin.sym} 1500 600 0 0 {name=l26 sig_type=std_logic lab=GE20}
C {opin.sym} 1500 640 0 0 {name=p59 lab=GE21}
C {lab_pin.sym} 1500 640 0 0 {name=l27 sig_type=std_logic lab=GE21}
C {opin.sym} 1500 680 0 0 {name=p61 lab=GE22}
C {lab_pin.sym} 1500 680 0 0 {name=l28 sig_type=std_logic lab=GE22}
C {opin.sym} 1500 720 0 0 {name=p63 lab=GE23}
C {lab_pin.sym} 1500 720 0 0 {name=l29 sig_type=std_logic lab=GE23}
C {opin.sym} 1500 760 0 0 {name=p65 lab=GE24}
C {lab_pin.sym} 1500 760 0 0 {name=l30 sig_type=std_logic lab=GE24}
C {opin.sym} 1500 800 0 0 {name=p67 lab=GE25}
C {lab_pin.sym} 1500 800 0 0 {name=l31 sig_type=std_logic lab=GE25}
C {opin.sym} 1500 840 0 0 {name=p69 lab=GE26}
C {lab_pin.sym} 1500 840 0 0 {name=l32 sig_type=std_logic lab=GE26}
C {opin.sym} 1500 880 0 0 {name=p71 lab=GE27}
C {lab_pin.sym} 1500 880 0 0 {name=l33 sig_type=std_logic lab=GE27}
C {opin.sym} 1500 920 0 0 {name=p73 lab=GE28}
C {lab_pin.sym} 1500 920 0 0 {name=l34 sig_type=std_logic lab=GE28}
C {opin.sym} 1500 960 0 0 {name=p75 lab=GE29}
C {lab_pin.sym} 1500 960 0 0 {name=l35 sig_type=std_logic lab=GE29}
C {opin.sym} 1500 1000 0 0 {name=p77 lab=GE30}
C {lab_pin.sym} 1500 1000 0 0 {name=l36 sig_type=std_logic lab=GE30}
C {opin.sym} 1500 1040 0 0 {name=p79 lab=GE31}
C {lab_pin.sym} 1500 1040 0 0 {name=l37 sig_type=std_logic lab=GE31}
C {sky130_stdcells/or2_1.sym} 0 0 0 0 {name=xt2_1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -20 0 0 {name=l38 sig_type=std_logic lab=G4}
C {lab_pin.sym} -60 20 0 0 {name=l39 sig_type=std_logic lab=G3}
C {lab_pin.sym} 60 0 0 1 {name=l40 sig_type=std_logic lab=t2_1}
C {sky130_stdcells/or2_1.sym} 220 0 0 0 {name=xt3_1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -20 0 0 {name=l41 sig_type=std_logic lab=G5}
C {lab_pin.sym} 160 20 0 0 {name=l42 sig_type=std_logic lab=t2_1}
C {lab_pin.sym} 280 0 0 1 {name=l43 sig_type=std_logic lab=t3_1}
C {sky130_stdcells/or2_1.sym} 440 0 0 0 {name=xt4_1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 380 -20 0 0 {name=l44 sig_type=std_logic lab=G6}
C {lab_pin.sym} 380 20 0 0 {name=l45 sig_type=std_logic lab=t3_1}
C {lab_pin.sym} 500 0 0 1 {name=l46 sig_type=std_logic lab=t4_1}
C {sky130_stdcells/or2_1.sym} 660 0 0 0 {name=xGE2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 -20 0 0 {name=l47 sig_type=std_logic lab=G7}
C {lab_pin.sym} 600 20 0 0 {name=l48 sig_type=std_logic lab=t4_1}
C {lab_pin.sym} 720 0 0 1 {name=l49 sig_type=std_logic lab=GE2}
C {sky130_stdcells/or2_1.sym} 880 0 0 0 {name=xt3_2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 820 -20 0 0 {name=l50 sig_type=std_logic lab=G5}
C {lab_pin.sym} 820 20 0 0 {name=l51 sig_type=std_logic lab=G4}
C {lab_pin.sym} 940 0 0 1 {name=l52 sig_type=std_logic lab=t3_2}
C {sky130_stdcells/or2_1.sym} 1100 0 0 0 {name=xt4_2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 -20 0 0 {name=l53 sig_type=std_logic lab=G6}
C {lab_pin.sym} 1040 20 0 0 {name=l54 sig_type=std_logic lab=t3_2}
C {lab_pin.sym} 1160 0 0 1 {name=l55 sig_type=std_logic lab=t4_2}
C {sky130_stdcells/or2_1.sym} 0 120 0 0 {name=xGE3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 100 0 0 {name=l56 sig_type=std_logic lab=G7}
C {lab_pin.sym} -60 140 0 0 {name=l57 sig_type=std_logic lab=t4_2}
C {lab_pin.sym} 60 120 0 1 {name=l58 sig_type=std_logic lab=GE3}
C {sky130_stdcells/nor2b_1.sym} 220 120 0 0 {name=xt2_3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 100 0 0 {name=l59 sig_type=std_logic lab=G3}
C {lab_pin.sym} 160 140 0 0 {name=l60 sig_type=std_logic lab=G4}
C {lab_pin.sym} 280 120 0 1 {name=l61 sig_type=std_logic lab=t2_3}
C {sky130_stdcells/or2_1.sym} 440 120 0 0 {name=xt3_3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 380 100 0 0 {name=l62 sig_type=std_logic lab=G5}
C {lab_pin.sym} 380 140 0 0 {name=l63 sig_type=std_logic lab=t2_3}
C {lab_pin.sym} 500 120 0 1 {name=l64 sig_type=std_logic lab=t3_3}
C {sky130_stdcells/or2_1.sym} 660 120 0 0 {name=xt4_3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 100 0 0 {name=l65 sig_type=std_logic lab=G6}
C {lab_pin.sym} 600 140 0 0 {name=l66 sig_type=std_logic lab=t3_3}
C {lab_pin.sym} 720 120 0 1 {name=l67 sig_type=std_logic lab=t4_3}
C {sky130_stdcells/or2_1.sym} 880 120 0 0 {name=xGE4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 820 100 0 0 {name=l68 sig_type=std_logic lab=G7}
C {lab_pin.sym} 820 140 0 0 {name=l69 sig_type=std_logic lab=t4_3}
C {lab_pin.sym} 940 120 0 1 {name=l70 sig_type=std_logic lab=GE4}
C {sky130_stdcells/or2_1.sym} 1100 120 0 0 {name=xt4_4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 100 0 0 {name=l71 sig_type=std_logic lab=G6}
C {lab_pin.sym} 1040 140 0 0 {name=l72 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1160 120 0 1 {name=l73 sig_type=std_logic lab=t4_4}
C {sky130_stdcells/or2_1.sym} 0 240 0 0 {name=xGE5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 220 0 0 {name=l74 sig_type=std_logic lab=G7}
C {lab_pin.sym} -60 260 0 0 {name=l75 sig_type=std_logic lab=t4_4}
C {lab_pin.sym} 60 240 0 1 {name=l76 sig_type=std_logic lab=GE5}
C {sky130_stdcells/nor2b_1.sym} 220 240 0 0 {name=xt3_5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 220 0 0 {name=l77 sig_type=std_logic lab=t2_3}
C {lab_pin.sym} 160 260 0 0 {name=l78 sig_type=std_logic lab=G5}
C {lab_pin.sym} 280 240 0 1 {name=l79 sig_type=std_logic lab=t3_5}
C {sky130_stdcells/or2_1.sym} 440 240 0 0 {name=xt4_5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 380 220 0 0 {name=l80 sig_type=std_logic lab=G6}
C {lab_pin.sym} 380 260 0 0 {name=l81 sig_type=std_logic lab=t3_5}
C {lab_pin.sym} 500 240 0 1 {name=l82 sig_type=std_logic lab=t4_5}
C {sky130_stdcells/or2_1.sym} 660 240 0 0 {name=xGE6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 220 0 0 {name=l83 sig_type=std_logic lab=G7}
C {lab_pin.sym} 600 260 0 0 {name=l84 sig_type=std_logic lab=t4_5}
C {lab_pin.sym} 720 240 0 1 {name=l85 sig_type=std_logic lab=GE6}
C {sky130_stdcells/nor2b_1.sym} 880 240 0 0 {name=xt3_6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 820 220 0 0 {name=l86 sig_type=std_logic lab=G4}
C {lab_pin.sym} 820 260 0 0 {name=l87 sig_type=std_logic lab=G5}
C {lab_pin.sym} 940 240 0 1 {name=l88 sig_type=std_logic lab=t3_6}
C {sky130_stdcells/or2_1.sym} 1100 240 0 0 {name=xt4_6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 220 0 0 {name=l89 sig_type=std_logic lab=G6}
C {lab_pin.sym} 1040 260 0 0 {name=l90 sig_type=std_logic lab=t3_6}
C {lab_pin.sym} 1160 240 0 1 {name=l91 sig_type=std_logic lab=t4_6}
C {sky130_stdcells/or2_1.sym} 0 360 0 0 {name=xGE7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 340 0 0 {name=l92 sig_type=std_logic lab=G7}
C {lab_pin.sym} -60 380 0 0 {name=l93 sig_type=std_logic lab=t4_6}
C {lab_pin.sym} 60 360 0 1 {name=l94 sig_type=std_logic lab=GE7}
C {sky130_stdcells/nor2b_1.sym} 220 360 0 0 {name=xt3_7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 340 0 0 {name=l95 sig_type=std_logic lab=t2_1}
C {lab_pin.sym} 160 380 0 0 {name=l96 sig_type=std_logic lab=G5}
C {lab_pin.sym} 280 360 0 1 {name=l97 sig_type=std_logic lab=t3_7}
C {sky130_stdcells/or2_1.sym} 440 360 0 0 {name=xt4_7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 380 340 0 0 {name=l98 sig_type=std_logic lab=G6}
C {lab_pin.sym} 380 380 0 0 {name=l99 sig_type=std_logic lab=t3_7}
C {lab_pin.sym} 500 360 0 1 {name=l100 sig_type=std_logic lab=t4_7}
C {sky130_stdcells/or2_1.sym} 660 360 0 0 {name=xGE8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 340 0 0 {name=l101 sig_type=std_logic lab=G7}
C {lab_pin.sym} 600 380 0 0 {name=l102 sig_type=std_logic lab=t4_7}
C {lab_pin.sym} 720 360 0 1 {name=l103 sig_type=std_logic lab=GE8}
C {sky130_stdcells/or2_1.sym} 880 360 0 0 {name=xGE9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 820 340 0 0 {name=l104 sig_type=std_logic lab=G7}
C {lab_pin.sym} 820 380 0 0 {name=l105 sig_type=std_logic lab=G6}
C {lab_pin.sym} 940 360 0 1 {name=l106 sig_type=std_logic lab=GE9}
C {sky130_stdcells/nor2b_1.sym} 1100 360 0 0 {name=xt4_9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 340 0 0 {name=l107 sig_type=std_logic lab=t3_7}
C {lab_pin.sym} 1040 380 0 0 {name=l108 sig_type=std_logic lab=G6}
C {lab_pin.sym} 1160 360 0 1 {name=l109 sig_type=std_logic lab=t4_9}
C {sky130_stdcells/or2_1.sym} 0 480 0 0 {name=xGE10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 460 0 0 {name=l110 sig_type=std_logic lab=G7}
C {lab_pin.sym} -60 500 0 0 {name=l111 sig_type=std_logic lab=t4_9}
C {lab_pin.sym} 60 480 0 1 {name=l112 sig_type=std_logic lab=GE10}
C {sky130_stdcells/nor2b_1.sym} 220 480 0 0 {name=xt4_10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 460 0 0 {name=l113 sig_type=std_logic lab=t3_6}
C {lab_pin.sym} 160 500 0 0 {name=l114 sig_type=std_logic lab=G6}
C {lab_pin.sym} 280 480 0 1 {name=l115 sig_type=std_logic lab=t4_10}
C {sky130_stdcells/or2_1.sym} 440 480 0 0 {name=xGE11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 380 460 0 0 {name=l116 sig_type=std_logic lab=G7}
C {lab_pin.sym} 380 500 0 0 {name=l117 sig_type=std_logic lab=t4_10}
C {lab_pin.sym} 500 480 0 1 {name=l118 sig_type=std_logic lab=GE11}
C {sky130_stdcells/nor2b_1.sym} 660 480 0 0 {name=xt4_11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 460 0 0 {name=l119 sig_type=std_logic lab=t3_5}
C {lab_pin.sym} 600 500 0 0 {name=l120 sig_type=std_logic lab=G6}
C {lab_pin.sym} 720 480 0 1 {name=l121 sig_type=std_logic lab=t4_11}
C {sky130_stdcells/or2_1.sym} 880 480 0 0 {name=xGE12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 820 460 0 0 {name=l122 sig_type=std_logic lab=G7}
C {lab_pin.sym} 820 500 0 0 {name=l123 sig_type=std_logic lab=t4_11}
C {lab_pin.sym} 940 480 0 1 {name=l124 sig_type=std_logic lab=GE12}
C {sky130_stdcells/nor2b_1.sym} 1100 480 0 0 {name=xt4_12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 460 0 0 {name=l125 sig_type=std_logic lab=G5}
C {lab_pin.sym} 1040 500 0 0 {name=l126 sig_type=std_logic lab=G6}
C {lab_pin.sym} 1160 480 0 1 {name=l127 sig_type=std_logic lab=t4_12}
C {sky130_stdcells/or2_1.sym} 0 600 0 0 {name=xGE13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 580 0 0 {name=l128 sig_type=std_logic lab=G7}
C {lab_pin.sym} -60 620 0 0 {name=l129 sig_type=std_logic lab=t4_12}
C {lab_pin.sym} 60 600 0 1 {name=l130 sig_type=std_logic lab=GE13}
C {sky130_stdcells/nor2b_1.sym} 220 600 0 0 {name=xt4_13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 580 0 0 {name=l131 sig_type=std_logic lab=t3_3}
C {lab_pin.sym} 160 620 0 0 {name=l132 sig_type=std_logic lab=G6}
C {lab_pin.sym} 280 600 0 1 {name=l133 sig_type=std_logic lab=t4_13}
C {sky130_stdcells/or2_1.sym} 440 600 0 0 {name=xGE14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 380 580 0 0 {name=l134 sig_type=std_logic lab=G7}
C {lab_pin.sym} 380 620 0 0 {name=l135 sig_type=std_logic lab=t4_13}
C {lab_pin.sym} 500 600 0 1 {name=l136 sig_type=std_logic lab=GE14}
C {sky130_stdcells/nor2b_1.sym} 660 600 0 0 {name=xt4_14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 580 0 0 {name=l137 sig_type=std_logic lab=t3_2}
C {lab_pin.sym} 600 620 0 0 {name=l138 sig_type=std_logic lab=G6}
C {lab_pin.sym} 720 600 0 1 {name=l139 sig_type=std_logic lab=t4_14}
C {sky130_stdcells/or2_1.sym} 880 600 0 0 {name=xGE15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 820 580 0 0 {name=l140 sig_type=std_logic lab=G7}
C {lab_pin.sym} 820 620 0 0 {name=l141 sig_type=std_logic lab=t4_14}
C {lab_pin.sym} 940 600 0 1 {name=l142 sig_type=std_logic lab=GE15}
C {sky130_stdcells/nor2b_1.sym} 1100 600 0 0 {name=xt4_15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 580 0 0 {name=l143 sig_type=std_logic lab=t3_1}
C {lab_pin.sym} 1040 620 0 0 {name=l144 sig_type=std_logic lab=G6}
C {lab_pin.sym} 1160 600 0 1 {name=l145 sig_type=std_logic lab=t4_15}
C {sky130_stdcells/or2_1.sym} 0 720 0 0 {name=xGE16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 700 0 0 {name=l146 sig_type=std_logic lab=G7}
C {lab_pin.sym} -60 740 0 0 {name=l147 sig_type=std_logic lab=t4_15}
C {lab_pin.sym} 60 720 0 1 {name=l148 sig_type=std_logic lab=GE16}
C {sky130_stdcells/nor2b_1.sym} 220 720 0 0 {name=xGE18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 700 0 0 {name=l149 sig_type=std_logic lab=t4_15}
C {lab_pin.sym} 160 740 0 0 {name=l150 sig_type=std_logic lab=G7}
C {lab_pin.sym} 280 720 0 1 {name=l151 sig_type=std_logic lab=GE18}
C {sky130_stdcells/nor2b_1.sym} 440 720 0 0 {name=xGE19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 380 700 0 0 {name=l152 sig_type=std_logic lab=t4_14}
C {lab_pin.sym} 380 740 0 0 {name=l153 sig_type=std_logic lab=G7}
C {lab_pin.sym} 500 720 0 1 {name=l154 sig_type=std_logic lab=GE19}
C {sky130_stdcells/nor2b_1.sym} 660 720 0 0 {name=xGE20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 700 0 0 {name=l155 sig_type=std_logic lab=t4_13}
C {lab_pin.sym} 600 740 0 0 {name=l156 sig_type=std_logic lab=G7}
C {lab_pin.sym} 720 720 0 1 {name=l157 sig_type=std_logic lab=GE20}
C {sky130_stdcells/nor2b_1.sym} 880 720 0 0 {name=xGE21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 820 700 0 0 {name=l158 sig_type=std_logic lab=t4_12}
C {lab_pin.sym} 820 740 0 0 {name=l159 sig_type=std_logic lab=G7}
C {lab_pin.sym} 940 720 0 1 {name=l160 sig_type=std_logic lab=GE21}
C {sky130_stdcells/nor2b_1.sym} 1100 720 0 0 {name=xGE22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 700 0 0 {name=l161 sig_type=std_logic lab=t4_11}
C {lab_pin.sym} 1040 740 0 0 {name=l162 sig_type=std_logic lab=G7}
C {lab_pin.sym} 1160 720 0 1 {name=l163 sig_type=std_logic lab=GE22}
C {sky130_stdcells/nor2b_1.sym} 0 840 0 0 {name=xGE23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 820 0 0 {name=l164 sig_type=std_logic lab=t4_10}
C {lab_pin.sym} -60 860 0 0 {name=l165 sig_type=std_logic lab=G7}
C {lab_pin.sym} 60 840 0 1 {name=l166 sig_type=std_logic lab=GE23}
C {sky130_stdcells/nor2b_1.sym} 220 840 0 0 {name=xGE24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 820 0 0 {name=l167 sig_type=std_logic lab=t4_9}
C {lab_pin.sym} 160 860 0 0 {name=l168 sig_type=std_logic lab=G7}
C {lab_pin.sym} 280 840 0 1 {name=l169 sig_type=std_logic lab=GE24}
C {sky130_stdcells/nor2b_1.sym} 440 840 0 0 {name=xGE25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 380 820 0 0 {name=l170 sig_type=std_logic lab=G6}
C {lab_pin.sym} 380 860 0 0 {name=l171 sig_type=std_logic lab=G7}
C {lab_pin.sym} 500 840 0 1 {name=l172 sig_type=std_logic lab=GE25}
C {sky130_stdcells/nor2b_1.sym} 660 840 0 0 {name=xGE26 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 820 0 0 {name=l173 sig_type=std_logic lab=t4_7}
C {lab_pin.sym} 600 860 0 0 {name=l174 sig_type=std_logic lab=G7}
C {lab_pin.sym} 720 840 0 1 {name=l175 sig_type=std_logic lab=GE26}
C {sky130_stdcells/nor2b_1.sym} 880 840 0 0 {name=xGE27 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 820 820 0 0 {name=l176 sig_type=std_logic lab=t4_6}
C {lab_pin.sym} 820 860 0 0 {name=l177 sig_type=std_logic lab=G7}
C {lab_pin.sym} 940 840 0 1 {name=l178 sig_type=std_logic lab=GE27}
C {sky130_stdcells/nor2b_1.sym} 1100 840 0 0 {name=xGE28 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1040 820 0 0 {name=l179 sig_type=std_logic lab=t4_5}
C {lab_pin.sym} 1040 860 0 0 {name=l180 sig_type=std_logic lab=G7}
C {lab_pin.sym} 1160 840 0 1 {name=l181 sig_type=std_logic lab=GE28}
C {sky130_stdcells/nor2b_1.sym} 0 960 0 0 {name=xGE29 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 940 0 0 {name=l182 sig_type=std_logic lab=t4_4}
C {lab_pin.sym} -60 980 0 0 {name=l183 sig_type=std_logic lab=G7}
C {lab_pin.sym} 60 960 0 1 {name=l184 sig_type=std_logic lab=GE29}
C {sky130_stdcells/nor2b_1.sym} 220 960 0 0 {name=xGE30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 940 0 0 {name=l185 sig_type=std_logic lab=t4_3}
C {lab_pin.sym} 160 980 0 0 {name=l186 sig_type=std_logic lab=G7}
C {lab_pin.sym} 280 960 0 1 {name=l187 sig_type=std_logic lab=GE30}
C {sky130_stdcells/nor2b_1.sym} 440 960 0 0 {name=xGE31 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 380 940 0 0 {name=l188 sig_type=std_logic lab=t4_2}
C {lab_pin.sym} 380 980 0 0 {name=l189 sig_type=std_logic lab=G7}
C {lab_pin.sym} 500 960 0 1 {name=l190 sig_type=std_logic lab=GE31}
C {sky130_stdcells/buf_1.sym} 660 960 0 0 {name=xb17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 620 960 0 0 {name=l191 sig_type=std_logic lab=G7}
C {lab_pin.sym} 700 960 0 1 {name=l192 sig_type=std_logic lab=GE17}
