* trimlib test netlist: a device the kit does not have (a misspelt FET name).
.subckt inv A Y VDD VSS
X1 M A VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
X2 M A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
x3 VDD VSS M Y half
.ends
.subckt half VDD VSS A Y
X4 Y A VDD VDD sky130_fd_pr__pfet_1v8 L=0.175 W=2 nf=2 m=1
X5 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.65 nf=1 m=1
.ends
