v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcdl_slice: 4 taps in series (IN -> x0 -> x1 -> x2 -> x3), dummy tap xd loads tap 3 like every other tap.
Tap outputs T0..T3 feed only the next tap; the selector sees each tap's isolated copy TB0..TB3 (tap pin Z).
Selector (kit cells by reference), four identical paths TB<k> -> xg<k> (nor2_1 gate, G<k> = !TB<k> when selected, else 0)
-> xe<k> (einvn_2 tri-state inverter onto the shared node SN) -> xo (clkbuf_2) -> OUT.  EB<k> = nand2 of the code bits,
low only for code k, enables xe<k> and opens gate xg<k>; unselected taps never reach the einvn inputs (no code-dependent kick on SN).
CODE 0 = minimum delay (one tap + selector); each code step adds one tap.} -300 -520 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -300 -300 0 0 {name=l_42912237 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -300 -260 0 0 {name=l_64097909 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=IN}
C {lab_pin.sym} -300 -220 0 1 {name=l_6470189 sig_type=std_logic lab=IN}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=CODE[1:0]}
C {lab_pin.sym} -300 -180 0 1 {name=l_86225368 sig_type=std_logic lab=CODE[1:0]}
C {opin.sym} -300 -140 0 0 {name=p5 lab=OUT}
C {lab_pin.sym} -300 -140 0 0 {name=l_23728334 sig_type=std_logic lab=OUT}
C {dcdl_slice/dcdl_tap.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -60 0 0 0 {name=l_10717505 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 20 0 0 {name=l_63796930 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 40 0 0 {name=l_5742235 sig_type=std_logic lab=IN}
C {lab_pin.sym} 60 0 0 1 {name=l_36062931 sig_type=std_logic lab=T0}
C {dcdl_slice/dcdl_tap.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 140 0 0 0 {name=l_62987741 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 20 0 0 {name=l_9413857 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 40 0 0 {name=l_50456278 sig_type=std_logic lab=T0}
C {lab_pin.sym} 260 0 0 1 {name=l_30110698 sig_type=std_logic lab=T1}
C {dcdl_slice/dcdl_tap.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 340 0 0 0 {name=l_21425320 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 20 0 0 {name=l_89590412 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 40 0 0 {name=l_5919814 sig_type=std_logic lab=T1}
C {lab_pin.sym} 460 0 0 1 {name=l_52918573 sig_type=std_logic lab=T2}
C {dcdl_slice/dcdl_tap.sym} 600 0 0 0 {name=x3}
C {lab_pin.sym} 540 0 0 0 {name=l_85481730 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 20 0 0 {name=l_36150783 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 40 0 0 {name=l_39203536 sig_type=std_logic lab=T2}
C {lab_pin.sym} 660 0 0 1 {name=l_25424776 sig_type=std_logic lab=T3}
C {dcdl_slice/dcdl_tap.sym} 800 0 0 0 {name=xd}
C {lab_pin.sym} 740 0 0 0 {name=l_16410229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 20 0 0 {name=l_207193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 40 0 0 {name=l_79355192 sig_type=std_logic lab=T3}
C {lab_pin.sym} 860 0 0 1 {name=l_89553108 sig_type=std_logic lab=TD}
C {lab_pin.sym} 60 20 0 1 {name=l_zx0 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 260 20 0 1 {name=l_zx1 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 460 20 0 1 {name=l_zx2 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 660 20 0 1 {name=l_zx3 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 860 20 0 1 {name=l_zxd sig_type=std_logic lab=TDB}
C {sky130_stdcells/einvn_2.sym} 0 300 0 0 {name=xe0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 300 0 0 {name=l_ea0 sig_type=std_logic lab=G0}
C {lab_pin.sym} -40 340 0 0 {name=l_et0 sig_type=std_logic lab=EB0}
C {lab_pin.sym} 40 300 0 1 {name=l_ez0 sig_type=std_logic lab=SN}
C {sky130_stdcells/nand2_1.sym} 0 500 0 0 {name=xn0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 480 0 0 {name=l_na0 sig_type=std_logic lab=C0B}
C {lab_pin.sym} -60 520 0 0 {name=l_nb0 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 60 500 0 1 {name=l_ny0 sig_type=std_logic lab=EB0}
C {sky130_stdcells/einvn_2.sym} 200 300 0 0 {name=xe1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 300 0 0 {name=l_ea1 sig_type=std_logic lab=G1}
C {lab_pin.sym} 160 340 0 0 {name=l_et1 sig_type=std_logic lab=EB1}
C {lab_pin.sym} 240 300 0 1 {name=l_ez1 sig_type=std_logic lab=SN}
C {sky130_stdcells/nand2_1.sym} 200 500 0 0 {name=xn1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 480 0 0 {name=l_na1 sig_type=std_logic lab=CODE[0]}
C {lab_pin.sym} 140 520 0 0 {name=l_nb1 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 260 500 0 1 {name=l_ny1 sig_type=std_logic lab=EB1}
C {sky130_stdcells/einvn_2.sym} 400 300 0 0 {name=xe2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 300 0 0 {name=l_ea2 sig_type=std_logic lab=G2}
C {lab_pin.sym} 360 340 0 0 {name=l_et2 sig_type=std_logic lab=EB2}
C {lab_pin.sym} 440 300 0 1 {name=l_ez2 sig_type=std_logic lab=SN}
C {sky130_stdcells/nand2_1.sym} 400 500 0 0 {name=xn2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 480 0 0 {name=l_na2 sig_type=std_logic lab=C0B}
C {lab_pin.sym} 340 520 0 0 {name=l_nb2 sig_type=std_logic lab=CODE[1]}
C {lab_pin.sym} 460 500 0 1 {name=l_ny2 sig_type=std_logic lab=EB2}
C {sky130_stdcells/einvn_2.sym} 600 300 0 0 {name=xe3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 300 0 0 {name=l_ea3 sig_type=std_logic lab=G3}
C {lab_pin.sym} 560 340 0 0 {name=l_et3 sig_type=std_logic lab=EB3}
C {lab_pin.sym} 640 300 0 1 {name=l_ez3 sig_type=std_logic lab=SN}
C {sky130_stdcells/nand2_1.sym} 600 500 0 0 {name=xn3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 480 0 0 {name=l_na3 sig_type=std_logic lab=CODE[0]}
C {lab_pin.sym} 540 520 0 0 {name=l_nb3 sig_type=std_logic lab=CODE[1]}
C {lab_pin.sym} 660 500 0 1 {name=l_ny3 sig_type=std_logic lab=EB3}
C {sky130_stdcells/inv_1.sym} 900 500 0 0 {name=xi0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 500 0 0 {name=l_ia0 sig_type=std_logic lab=CODE[0]}
C {lab_pin.sym} 940 500 0 1 {name=l_iy0 sig_type=std_logic lab=C0B}
C {sky130_stdcells/inv_1.sym} 1100 500 0 0 {name=xi1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1060 500 0 0 {name=l_ia1 sig_type=std_logic lab=CODE[1]}
C {lab_pin.sym} 1140 500 0 1 {name=l_iy1 sig_type=std_logic lab=C1B}
C {sky130_stdcells/clkbuf_2.sym} 900 300 0 0 {name=xo VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 300 0 0 {name=l_oa sig_type=std_logic lab=SN}
C {lab_pin.sym} 940 300 0 1 {name=l_oy sig_type=std_logic lab=OUT}
C {sky130_stdcells/nor2_1.sym} 0 700 0 0 {name=xg0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 680 0 0 {name=l_ga0 sig_type=std_logic lab=TB0}
C {lab_pin.sym} -60 720 0 0 {name=l_gb0 sig_type=std_logic lab=EB0}
C {lab_pin.sym} 60 700 0 1 {name=l_gy0 sig_type=std_logic lab=G0}
C {sky130_stdcells/nor2_1.sym} 200 700 0 0 {name=xg1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 680 0 0 {name=l_ga1 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 140 720 0 0 {name=l_gb1 sig_type=std_logic lab=EB1}
C {lab_pin.sym} 260 700 0 1 {name=l_gy1 sig_type=std_logic lab=G1}
C {sky130_stdcells/nor2_1.sym} 400 700 0 0 {name=xg2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 340 680 0 0 {name=l_ga2 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 340 720 0 0 {name=l_gb2 sig_type=std_logic lab=EB2}
C {lab_pin.sym} 460 700 0 1 {name=l_gy2 sig_type=std_logic lab=G2}
C {sky130_stdcells/nor2_1.sym} 600 700 0 0 {name=xg3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 680 0 0 {name=l_ga3 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 540 720 0 0 {name=l_gb3 sig_type=std_logic lab=EB3}
C {lab_pin.sym} 660 700 0 1 {name=l_gy3 sig_type=std_logic lab=G3}
