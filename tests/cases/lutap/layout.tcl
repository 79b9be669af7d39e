# Latch-up gate case (Magic LU.2/LU.3: every n-diff within 15 um of a p-tap, every p-diff
# within 15 um of an n-tap in its well), drawn with the row helpers of flow/maglib.tcl:
# one upright hd row, its met1 rails and a continuous n-well, a tap cell
# (sky130_fd_sc_hd__tapvpwrvgnd_1) at site 0 and an inv_1 with its left edge at ::P(x) um
# (off the site grid, so the distance steps by 0.005 um).  The kit's cells by reference.
if {![info exists ::P(x)]} { set ::P(x) 10.0 }
ml::begin um
ml::rowset r 0 0 1
set L sky130_fd_sc_hd__
ml::taps r 0 {0}
ml::inst ${L}inv_1 $::P(x) 0 xi
set xe [expr {$::P(x) + [ml::cellwidth ${L}inv_1]}]
ml::rails r 0 $xe
ml::nwell r 0 $xe
ml::pin VPWR 1 m1 0 2.48 0.4 2.96
ml::pin VGND 2 m1 0 -0.24 0.4 0.24
ml::end
