# Gate case for the shared layout helpers (flow/maglib.tcl): everything they draw must be
# DRC clean in both tools.  Three hd rows (row 1 flipped, row 2 upright again), 40 sites
# (18.4 um, more than one latch-up reach), tap cells at ml::tap_sites, kit cells by
# reference upright, flipped and mirrored in x (-flipx 1), both rail nets strapped
# (VGND on met2, VPWR on met3), via stacks li -> m1 .. m4 and tap contacts, and a
# closed contacted p+ ring (ml::ring) strapped to VGND.  Pins through ml::pin.
ml::begin um
set L sky130_fd_sc_hd__
set ns 40
ml::rowset r 0 0 3
set xe [ml::site_x r $ns]
foreach row {0 1 2} {
    set taps [ml::tap_sites r 0 [expr {$ns - 1}]]
    ml::taps r $row $taps
    # fill between the taps: inv_1 (3 sites) and nand2_1 (3 sites), every other one mirrored
    set i 0
    foreach a [lrange $taps 0 end-1] b [lrange $taps 1 end] {
        for {set s [expr {$a + 1}]} {$s + 3 <= $b} {incr s 3} {
            set c [expr {$i % 2 ? "nand2_1" : "inv_1"}]
            ml::place r $row $s $L$c x${row}_$s -flipx [expr {($i / 2) % 2}]
            incr i
        }
    }
}
ml::rails r 0 $xe
ml::nwell r 0 $xe
ml::rail_strap r VGND 0.23 -layer m2
ml::rail_strap r VPWR [expr {$xe - 0.23}] -layer m3 -width 0.4
# via stacks above the rows: li -> m1 .. m4 (a li wire below, a wire of the top layer
# above: the end pads alone are below the area rules), a p+ tap and an n+ tap (in an
# n-well) up to met1
set y0 10.0
foreach to {m1 m2 m3 m4} x {1 3 5 7} {
    ml::hwire li [expr {$x - 0.6}] $x $y0 0.17
    ml::via $x $y0 li $to
    ml::hwire $to $x [expr {$x + 1.0}] $y0 0.4
}
ml::via 9 10 ptap m1
ml::hwire m1 9 10 10 0.3
ml::rect nwell 10.9 10.4 12.1 11.6
ml::via 11.5 11 ntap m1
ml::hwire m1 11.5 12.5 11 0.3
# a closed contacted p+ ring (0.47 wide, outer 6 x 4 um) at x 2..8, y 12..16, strapped by
# met2 to the VGND strap at x 0.23
ml::ring 2 12 8 16 0.47 psubdiff
ml::via 2.235 14 m1 m2
ml::hwire m2 0.23 2.235 14 0.32
ml::vwire m2 0.23 5.44 14 0.32
ml::pin VPWR 1 m1 [expr {$xe - 0.6}] 2.48 $xe 2.96
ml::pin VGND 2 m1 0 -0.24 0.6 0.24
ml::end
