# Independent dcdl glitch count (glitch_i.spice): every OUT crossing of a switching run must be a
# crossing (same direction, within 3 ps) of the run at the old or at the new code; the switching
# run may not have fewer crossings than the expected set nor more; OUT reaches 5 %/95 % of VDD
# between crossings.  glitches@t127, glitches@t15, glitches@wake (counts).
set vdd [dict get $info vdd]
set vm [expr {$vdd / 2.0}]
proc xings {file} {
    upvar vm vm
    set w [wave::load $file]
    set t [dict get $w time]; set v [dict get $w v(out)]
    set r {}
    for {set i 1} {$i < [llength $t]} {incr i} {
        set a [lindex $v [expr {$i - 1}]]; set b [lindex $v $i]
        if {($a - $vm) * ($b - $vm) < 0} {
            set ta [lindex $t [expr {$i - 1}]]; set tb [lindex $t $i]
            lappend r [list [expr {$ta + ($vm - $a) * ($tb - $ta) / ($b - $a)}] [expr {$b > $a}]]
        }
    }
    return [list $r $t $v]
}
proc unmatched {sw refs} {
    set n 0
    foreach c $sw {
        lassign $c tc dc
        set ok 0
        foreach r $refs { lassign $r tr dr; if {$dr == $dc && abs($tr - $tc) < 3e-12} { set ok 1; break } }
        if {!$ok} { incr n }
    }
    return $n
}
proc swing {t v cr vdd} {
    # the extremes between consecutive crossings must reach the rails (5 % / 95 %)
    set n 0; set j 0
    set edges [concat [lmap c $cr {lindex $c 0}] [list 1e9]]
    set lo 1e9; set hi -1e9; set seg 0
    foreach tt $t vv $v {
        if {$tt > [lindex $edges $seg]} {
            if {$seg > 0 && !($hi > 0.95 * $vdd || $lo < 0.05 * $vdd)} { incr n }
            incr seg; set lo 1e9; set hi -1e9
        }
        set lo [expr {min($lo, $vv)}]; set hi [expr {max($hi, $vv)}]
    }
    return $n
}
foreach tr {127 15} {
    lassign [xings gi_t${tr}_old.txt] old
    lassign [xings gi_t${tr}_new.txt] new
    lassign [xings gi_t${tr}_sw.txt] sw t v
    set g [unmatched $sw [concat $old $new]]
    set lo [expr {min([llength $old], [llength $new])}]; set hi [expr {max([llength $old], [llength $new])}]
    if {[llength $sw] < $lo} { incr g [expr {$lo - [llength $sw]}] }
    if {[llength $sw] > $hi} { incr g [expr {[llength $sw] - $hi}] }
    incr g [swing $t $v $sw $vdd]
    result glitches@t$tr $g
}
lassign [xings gi_wake_old.txt] old
lassign [xings gi_wake_new.txt] new
lassign [xings gi_wake_sw.txt] sw t v
set k2 [dict get $m sw_b@wake]
set exp [concat $old [lmap c $new { expr {[lindex $c 0] > $k2 ? $c : [continue]} }]]
set g [unmatched $sw $exp]
incr g [expr {abs([llength $sw] - [llength $exp])}]
incr g [swing $t $v $sw $vdd]
result glitches@wake $g
