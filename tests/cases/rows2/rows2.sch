v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vgnd VNB=vgnd VPB=vpwr VPWR=vpwr prefix=sky130_fd_sc_hd__ }
C {sky130_stdcells/inv_1.sym} 120 0 0 0 {name=x2 VGND=vgnd VNB=vgnd VPB=vpwr VPWR=vpwr prefix=sky130_fd_sc_hd__ }
C {devices/ipin.sym} -40 0 0 0 {name=p1 lab=a}
C {devices/lab_pin.sym} 40 0 0 0 {name=l1 lab=m}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 lab=m}
C {devices/opin.sym} 160 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -100 -60 0 0 {name=p3 lab=vpwr}
C {devices/iopin.sym} -100 60 0 0 {name=p4 lab=vgnd}
