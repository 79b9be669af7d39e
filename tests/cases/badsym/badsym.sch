v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/no_such_device.sym} 0 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} -20 100 0 0 {name=p1 lab=in}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/opin.sym} 20 70 0 0 {name=p2 lab=out}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=out}
C {devices/iopin.sym} 20 -30 0 0 {name=p3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} 20 130 0 0 {name=p4 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=vss}
