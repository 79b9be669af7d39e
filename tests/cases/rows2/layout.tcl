# Supply-by-metal gate case (flow/lvs.tcl + flow/supplies.py), drawn with the row helpers of
# flow/maglib.tcl: two hd rows, row 1 flipped (the VPWR rail at y 2.72 shared), an inv_1
# and a tap cell in each (kit cells by reference), x1.Y -> x2.A on met2.  The two VGND
# rails (y 0 and 5.44) are joined by ml::rail_strap (met2 at x 2.6) unless ::P(strap)=0:
# then they meet only through the tap cells and the substrate, which extraction (and LVS)
# cannot tell from a metal connection; the supply check must fail.
if {![info exists ::P(strap)]} { set ::P(strap) 1 }
ml::begin um
set L sky130_fd_sc_hd__
ml::rowset r 0 0 2
ml::place r 0 0 ${L}inv_1 x1
ml::place r 1 2 ${L}inv_1 x2
ml::taps r 0 {5}
ml::taps r 1 {5}
set xe [ml::site_x r 6]
ml::rails r 0 $xe
ml::nwell r 0 $xe
if {$::P(strap)} { ml::rail_strap r VGND 2.6 }
# x1.Y (li, x 0.82..0.99, y 1.105..1.275) -> x2.A (flipped at site 2: x 1.28..1.45, y 4.165..4.335)
ml::via 0.905 1.19 li m2
ml::vwire m2 0.905 1.19 4.25 0.26
ml::hwire m2 0.905 1.365 4.25 0.26
ml::via 1.365 4.25 li m2
ml::pin a 1 li 0.36 1.105 0.53 1.275 -use signal
ml::pin y 2 li [expr {0.92+0.82}] 4.165 [expr {0.92+0.99}] 4.335 -class output -use signal
ml::pin vpwr 3 m1 0.145 2.635 0.315 2.805 -use power
ml::pin vgnd 4 m1 0.145 -0.085 0.315 0.085 -use ground
ml::end
