v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {line_ctl: the selector tree's control pairs; level j (root 0 ... leaves' parents 7) takes Gray bit C(7-j).
Drive grows toward the leaves (128 nodes at level 7).} -300 -600 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p7 lab=VDD}
C {lab_pin.sym} -300 -400 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} -300 -360 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p11 lab=C7}
C {lab_pin.sym} -300 -320 0 1 {name=l3 sig_type=std_logic lab=C7}
C {ipin.sym} -300 -280 0 0 {name=p13 lab=C6}
C {lab_pin.sym} -300 -280 0 1 {name=l4 sig_type=std_logic lab=C6}
C {ipin.sym} -300 -240 0 0 {name=p15 lab=C5}
C {lab_pin.sym} -300 -240 0 1 {name=l5 sig_type=std_logic lab=C5}
C {ipin.sym} -300 -200 0 0 {name=p17 lab=C4}
C {lab_pin.sym} -300 -200 0 1 {name=l6 sig_type=std_logic lab=C4}
C {ipin.sym} -300 -160 0 0 {name=p19 lab=C3}
C {lab_pin.sym} -300 -160 0 1 {name=l7 sig_type=std_logic lab=C3}
C {ipin.sym} -300 -120 0 0 {name=p21 lab=C2}
C {lab_pin.sym} -300 -120 0 1 {name=l8 sig_type=std_logic lab=C2}
C {ipin.sym} -300 -80 0 0 {name=p23 lab=C1}
C {lab_pin.sym} -300 -80 0 1 {name=l9 sig_type=std_logic lab=C1}
C {ipin.sym} -300 -40 0 0 {name=p25 lab=C0}
C {lab_pin.sym} -300 -40 0 1 {name=l10 sig_type=std_logic lab=C0}
C {opin.sym} 700 0 0 0 {name=p27 lab=S0}
C {lab_pin.sym} 700 0 0 0 {name=l11 sig_type=std_logic lab=S0}
C {opin.sym} 700 40 0 0 {name=p29 lab=S1}
C {lab_pin.sym} 700 40 0 0 {name=l12 sig_type=std_logic lab=S1}
C {opin.sym} 700 80 0 0 {name=p31 lab=S2}
C {lab_pin.sym} 700 80 0 0 {name=l13 sig_type=std_logic lab=S2}
C {opin.sym} 700 120 0 0 {name=p33 lab=S3}
C {lab_pin.sym} 700 120 0 0 {name=l14 sig_type=std_logic lab=S3}
C {opin.sym} 700 160 0 0 {name=p35 lab=S4}
C {lab_pin.sym} 700 160 0 0 {name=l15 sig_type=std_logic lab=S4}
C {opin.sym} 700 200 0 0 {name=p37 lab=S5}
C {lab_pin.sym} 700 200 0 0 {name=l16 sig_type=std_logic lab=S5}
C {opin.sym} 700 240 0 0 {name=p39 lab=S6}
C {lab_pin.sym} 700 240 0 0 {name=l17 sig_type=std_logic lab=S6}
C {opin.sym} 700 280 0 0 {name=p41 lab=S7}
C {lab_pin.sym} 700 280 0 0 {name=l18 sig_type=std_logic lab=S7}
C {opin.sym} 700 320 0 0 {name=p43 lab=SB0}
C {lab_pin.sym} 700 320 0 0 {name=l19 sig_type=std_logic lab=SB0}
C {opin.sym} 700 360 0 0 {name=p45 lab=SB1}
C {lab_pin.sym} 700 360 0 0 {name=l20 sig_type=std_logic lab=SB1}
C {opin.sym} 700 400 0 0 {name=p47 lab=SB2}
C {lab_pin.sym} 700 400 0 0 {name=l21 sig_type=std_logic lab=SB2}
C {opin.sym} 700 440 0 0 {name=p49 lab=SB3}
C {lab_pin.sym} 700 440 0 0 {name=l22 sig_type=std_logic lab=SB3}
C {opin.sym} 700 480 0 0 {name=p51 lab=SB4}
C {lab_pin.sym} 700 480 0 0 {name=l23 sig_type=std_logic lab=SB4}
C {opin.sym} 700 520 0 0 {name=p53 lab=SB5}
C {lab_pin.sym} 700 520 0 0 {name=l24 sig_type=std_logic lab=SB5}
C {opin.sym} 700 560 0 0 {name=p55 lab=SB6}
C {lab_pin.sym} 700 560 0 0 {name=l25 sig_type=std_logic lab=SB6}
C {opin.sym} 700 600 0 0 {name=p57 lab=SB7}
C {lab_pin.sym} 700 600 0 0 {name=l26 sig_type=std_logic lab=SB7}
C {sky130_stdcells/buf_1.sym} 100 0 0 0 {name=xbs0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 0 0 0 {name=l27 sig_type=std_logic lab=C7}
C {lab_pin.sym} 140 0 0 1 {name=l28 sig_type=std_logic lab=S0}
C {sky130_stdcells/inv_1.sym} 400 0 0 0 {name=xbi0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 0 0 0 {name=l29 sig_type=std_logic lab=C7}
C {lab_pin.sym} 440 0 0 1 {name=l30 sig_type=std_logic lab=SB0}
C {sky130_stdcells/buf_1.sym} 100 120 0 0 {name=xbs1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 120 0 0 {name=l31 sig_type=std_logic lab=C6}
C {lab_pin.sym} 140 120 0 1 {name=l32 sig_type=std_logic lab=S1}
C {sky130_stdcells/inv_1.sym} 400 120 0 0 {name=xbi1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 120 0 0 {name=l33 sig_type=std_logic lab=C6}
C {lab_pin.sym} 440 120 0 1 {name=l34 sig_type=std_logic lab=SB1}
C {sky130_stdcells/buf_1.sym} 100 240 0 0 {name=xbs2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 240 0 0 {name=l35 sig_type=std_logic lab=C5}
C {lab_pin.sym} 140 240 0 1 {name=l36 sig_type=std_logic lab=S2}
C {sky130_stdcells/inv_1.sym} 400 240 0 0 {name=xbi2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 240 0 0 {name=l37 sig_type=std_logic lab=C5}
C {lab_pin.sym} 440 240 0 1 {name=l38 sig_type=std_logic lab=SB2}
C {sky130_stdcells/buf_1.sym} 100 360 0 0 {name=xbs3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 360 0 0 {name=l39 sig_type=std_logic lab=C4}
C {lab_pin.sym} 140 360 0 1 {name=l40 sig_type=std_logic lab=S3}
C {sky130_stdcells/inv_1.sym} 400 360 0 0 {name=xbi3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 360 0 0 {name=l41 sig_type=std_logic lab=C4}
C {lab_pin.sym} 440 360 0 1 {name=l42 sig_type=std_logic lab=SB3}
C {sky130_stdcells/buf_1.sym} 100 480 0 0 {name=xbs4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 480 0 0 {name=l43 sig_type=std_logic lab=C3}
C {lab_pin.sym} 140 480 0 1 {name=l44 sig_type=std_logic lab=S4}
C {sky130_stdcells/inv_1.sym} 400 480 0 0 {name=xbi4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 480 0 0 {name=l45 sig_type=std_logic lab=C3}
C {lab_pin.sym} 440 480 0 1 {name=l46 sig_type=std_logic lab=SB4}
C {sky130_stdcells/buf_2.sym} 100 600 0 0 {name=xbs5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 600 0 0 {name=l47 sig_type=std_logic lab=C2}
C {lab_pin.sym} 140 600 0 1 {name=l48 sig_type=std_logic lab=S5}
C {sky130_stdcells/inv_2.sym} 400 600 0 0 {name=xbi5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 600 0 0 {name=l49 sig_type=std_logic lab=C2}
C {lab_pin.sym} 440 600 0 1 {name=l50 sig_type=std_logic lab=SB5}
C {sky130_stdcells/buf_2.sym} 100 720 0 0 {name=xbs6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 720 0 0 {name=l51 sig_type=std_logic lab=C1}
C {lab_pin.sym} 140 720 0 1 {name=l52 sig_type=std_logic lab=S6}
C {sky130_stdcells/inv_2.sym} 400 720 0 0 {name=xbi6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 720 0 0 {name=l53 sig_type=std_logic lab=C1}
C {lab_pin.sym} 440 720 0 1 {name=l54 sig_type=std_logic lab=SB6}
C {sky130_stdcells/buf_4.sym} 100 840 0 0 {name=xbs7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 840 0 0 {name=l55 sig_type=std_logic lab=C0}
C {lab_pin.sym} 140 840 0 1 {name=l56 sig_type=std_logic lab=S7}
C {sky130_stdcells/inv_4.sym} 400 840 0 0 {name=xbi7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 840 0 0 {name=l57 sig_type=std_logic lab=C0}
C {lab_pin.sym} 440 840 0 1 {name=l58 sig_type=std_logic lab=SB7}
