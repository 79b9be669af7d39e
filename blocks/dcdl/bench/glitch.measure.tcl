# dcdl glitch count (glitch.spice).  For each run: the switches must lie in their quiet window
# (checked on the tap-output net: a switch outside it is a bench error, not a glitch), then every
# OUT crossing is paired, in order, with IN's crossing of the same direction.  A glitch is:
#   - a crossing pair of different directions, or an OUT crossing with no IN crossing (extra
#     edge), or an IN crossing whose OUT edge never came (lost edge);
#   - a delay off the others of its edge and code phase (before / between / after the switches) by
#     more than half a tap (a mispaired edge is off by about half a period; the first edges after
#     the DC start differ by some ps: history), or a phase's delay (its last, settled edge) moved
#     the wrong way or by a wrong amount for the code step;
#   - OUT not reaching 10 % / 90 % of VDD between two crossings (a runt).
# Results: glitches@<run> (count), and the delays seen, d<e>@<run>_p<phase> (ps).
set vdd [dict get $info vdd]
set vm [expr {$vdd / 2.0}]
set tap [dict get $m tap_est]
proc crossings {t v level} {
    set out {}
    set prev [lindex $v 0]
    for {set i 1} {$i < [llength $t]} {incr i} {
        set x [lindex $v $i]
        if {($prev - $level) * ($x - $level) < 0 || ($x == $level && $prev != $level)} {
            set t0 [lindex $t [expr {$i - 1}]]; set t1 [lindex $t $i]
            set tc [expr {$t0 + ($level - $prev) * ($t1 - $t0) / ($x - $prev)}]
            lappend out [list $tc [expr {$x > $prev ? "r" : "f"}]]
        }
        set prev $x
    }
    return $out
}
# a runt: between two OUT crossings the waveform must reach the far rail (10 % / 90 %)
proc runts {t v cr vdd} {
    set n 0
    set bounds [concat [list [lindex $t 0]] [lmap c $cr {lindex $c 0}] [list [lindex $t end]]]
    for {set j 0} {$j < [llength $bounds] - 1} {incr j} {
        set a [lindex $bounds $j]; set b [lindex $bounds [expr {$j + 1}]]
        set lo 1e9; set hi -1e9
        foreach tt $t vv $v {
            if {$tt > $a && $tt < $b} { set lo [expr {min($lo, $vv)}]; set hi [expr {max($hi, $vv)}] }
        }
        if {$hi < -1e8} continue
        # the segment sits on one side of VDD/2: it must reach that side's rail
        if {$hi > $vdd / 2.0 && $lo > $vdd / 2.0 && $hi < 0.9 * $vdd} { incr n }
        if {$lo < $vdd / 2.0 && $hi < $vdd / 2.0 && $lo > 0.1 * $vdd} { incr n }
    }
    return $n
}
# pair and classify; phase of an edge: which code held when it passed the selected tap (about
# tin + (k+1) taps), 0 before tsw1, 1 between, 2 after tsw2; expect: the step in taps per phase
proc glitchrun {name tin tout k sw step tend} {
    upvar tap tap
    set g 0
    # lost edges: IN edges whose OUT edge was due before the run's end (a generous bound on the
    # delay: (k + 2) taps x 1.3 + 2 ns) but did not come; extra: more OUT edges than IN edges
    set due 0
    foreach ci $tin { if {[lindex $ci 0] + 1.3 * ($k + 2) * $tap + 2e-9 < $tend} { incr due } }
    if {[llength $tout] < $due} { incr g [expr {$due - [llength $tout]}] }
    if {[llength $tout] > [llength $tin]} { incr g [expr {[llength $tout] - [llength $tin]}] }
    foreach ci $tin co $tout {
        if {$co eq ""} break
        lassign $ci ti di; lassign $co to do
        if {$di ne $do} { incr g; continue }
        set arr [expr {$ti + ($k + 1) * $tap}]
        set ph [expr {$arr < [lindex $sw 0] ? 0 : ($arr < [lindex $sw 1] ? 1 : 2)}]
        lappend dl($di,$ph) [expr {($to - $ti) * 1e12}]
    }
    set seen {}
    foreach key [array names dl] {
        set v $dl($key)
        set mu [expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}]
        if {$mu > 0.5 * $tap * 1e12} { incr g }
        dict set seen $key [lindex $v end]
        result d[lindex [split $key ,] 0]@${name}_p[lindex [split $key ,] 1] [lindex $v end]
    }
    # the phases' delays: phase 1 differs from 0 and 2 by the step (taps, sign), within half a tap
    foreach e {r f} {
        foreach {p q s} [list 0 1 $step 2 1 $step] {
            if {[dict exists $seen $e,$p] && [dict exists $seen $e,$q]} {
                set dd [expr {([dict get $seen $e,$q] - [dict get $seen $e,$p]) / ($tap * 1e12)}]
                if {abs($dd - $s) > 0.5 * abs($s) + 0.5} { incr g }
            }
        }
    }
    return $g
}
foreach run {t127 t15} k {127 15} {
    set w [wave::load glitch_$run.txt]
    set t [dict get $w time]
    set sw [list [dict get $m tsw1@$run] [dict get $m tsw2@$run]]
    # the quiet window: no edge at the tap-output net from 2 taps + 100 ps before a switch to 100 ps after
    foreach s $sw {
        foreach c [crossings $t [dict get $w v(xdut.xw.t$k)] $vm] {
            set tc [lindex $c 0]
            if {$tc > $s - 2 * $tap - 100e-12 && $tc < $s + 100e-12} {
                error "$run: the switch at [format %.3f [expr {$s * 1e9}]] ns is not in a quiet window (tap-output edge at [format %.3f [expr {$tc * 1e9}]] ns)"
            }
        }
    }
    set tin [crossings $t [dict get $w v(in)] $vm]
    set tout [crossings $t [dict get $w v(out)] $vm]
    set g [glitchrun $run $tin $tout $k $sw 1.0 [lindex $t end]]
    incr g [runts $t [dict get $w v(out)] $tout $vdd]
    result glitches@$run $g
}
# wake: 255 -> 0 before the first burst, 0 -> 255 in the parked gap; phase 0 = code 0 (burst 1),
# phase 1 = code 255 (burst 2): expect D(255) - D(0) = 255 taps (within half)
set w [wave::load glitch_wake.txt]
set t [dict get $w time]
set t2 [dict get $m tsw2@wake]
set tin [crossings $t [dict get $w v(in)] $vm]
set tout [crossings $t [dict get $w v(out)] $vm]
set g 0
if {[llength $tout] != [llength $tin]} { incr g [expr {abs([llength $tout] - [llength $tin])}] }
foreach ci $tin co $tout {
    if {$ci eq "" || $co eq ""} break
    lassign $ci ti di; lassign $co to do
    if {$di ne $do} { incr g; continue }
    lappend dl($di,[expr {$ti < $t2 ? 0 : 1}]) [expr {($to - $ti) * 1e12}]
}
foreach key [array names dl] {
    set v $dl($key)
    if {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v] > 0.5 * $tap * 1e12} { incr g }
    result d[lindex [split $key ,] 0]@wake_p[lindex [split $key ,] 1] [lindex $v end]
}
foreach e {r f} {
    if {[info exists dl($e,0)] && [info exists dl($e,1)]} {
        set dd [expr {([lindex $dl($e,1) end] - [lindex $dl($e,0) end]) / ($tap * 1e12)}]
        if {abs($dd - 255) > 0.5 * 255} { incr g }
    } else { incr g }
}
# before the first burst OUT must not move at all (a switch of a settled line)
set first [expr {[llength $tin] ? [lindex $tin 0 0] : 1e9}]
foreach c $tout { if {[lindex $c 0] < $first} { incr g } }
incr g [runts $t [dict get $w v(out)] $tout $vdd]
result glitches@wake $g
