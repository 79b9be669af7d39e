# LVS gate case for kit standard cells: sky130_fd_sc_hd__inv_1 with a tap cell
# (tapvpwrvgnd_1 ties the n-well to VPWR and the substrate to VGND), compared at
# transistor level against the kit's sky130_fd_sc_hd spice.  Pins (µm) are painted in the
# top cell under their labels so they attach to the cell's pin shapes.
box 0 0 0 0;  getcell sky130_fd_sc_hd__inv_1
box 1.38um 0um 1.38um 0um; getcell sky130_fd_sc_hd__tapvpwrvgnd_1
proc pin {name layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer; label $name center $layer; port make }
pin a locali 0.36 1.105 0.53 1.275
pin y locali 0.82 1.105 0.99 1.275
pin vgnd metal1 0.145 -0.085 0.315 0.085
pin vpwr metal1 0.145 2.635 0.315 2.805
