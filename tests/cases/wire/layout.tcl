# PEX gate case: a bare met1 wire (20 x 0.3 um) with one port and no device.
# Magic's extresist only resists nets that connect devices, so the extracted
# netlist has C but no R: flow/pex.tcl must FAIL it (a silent zero).
box 0um 0um 20um 0.3um; paint metal1
box 0um 0um 0.3um 0.3um; label a center metal1; port make
