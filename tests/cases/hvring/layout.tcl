# Guard-ring gate case: a 5 V pfet (kit generator, guard 1 = n+ ring in its n-well)
# and a 5 V nfet, both inside a hand-drawn p+ substrate ring 0.47 um wide.
# ::P(ring)=0 leaves the p+ ring out; ::P(contacts)=0 draws it without licon/li;
# ::P(gap)=<um> cuts the ring's left side open over that width (0.005 = one grid).
# ::P(nguard)=0 draws the pfet without its n+ ring.
foreach {k v} {ring 1 contacts 1 gap 0 nguard 1} { if {![info exists ::P($k)]} { set ::P($k) $v } }
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 p1 w 1.0 l 0.5 guard $::P(nguard)
select cell p1; set pb [box values]
box values [expr {[lindex $pb 2] + 400}] 0 [expr {[lindex $pb 2] + 400}] 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 n1 w 1.0 l 0.5 guard 0
select top cell; lassign [box values] x1 y1 x2 y2
select clear
# ring inner edge 0.8 um (160 units) outside everything, 0.47 um (94) wide
set i1 [expr {$x1-160}]; set j1 [expr {$y1-160}]; set i2 [expr {$x2+160}]; set j2 [expr {$y2+160}]
set o1 [expr {$i1-94}]; set p1 [expr {$j1-94}]; set o2 [expr {$i2+94}]; set p2 [expr {$j2+94}]
proc side {a b c d inset layer} { box values [expr {$a+$inset}] [expr {$b+$inset}] [expr {$c-$inset}] [expr {$d-$inset}]; paint $layer }
if {$::P(ring)} {
    foreach {a b c d} [list $o1 $p1 $o2 $j1  $o1 $j2 $o2 $p2  $o1 $p1 $i1 $p2  $i2 $p1 $o2 $p2] {
        side $a $b $c $d 0 mvpsubdiff
        if {$::P(contacts)} { side $a $b $c $d 30 mvpsubdiffcont; side $a $b $c $d 15 locali }
    }
    if {$::P(gap) > 0} {
        set g [expr {round($::P(gap)/0.005)}]; set ym [expr {($j1+$j2)/2}]
        box values $o1 $ym $i1 [expr {$ym+$g}]; erase mvpsubdiff; erase mvpsubdiffcont; erase locali
    }
}
