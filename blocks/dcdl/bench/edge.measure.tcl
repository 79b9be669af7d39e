# dcdl independent figures (edge.spice): every crossing found here from each part's wrdata table
# (edge.txt), each assigned to its pulse here by the time edge.stim.tcl predicted for it (edge.sched),
# every figure composed here again; nothing from ngspice's meas, nothing from pulses.tcl / train.tcl.
#   taps: every tap's crossings of VDD/2 by the segment pulses (and the pulse at the line's end);
#         IN -> tap j composed segment by segment, each segment's offset the mean over the taps around
#         its start (its pulse's third tap on) that it and the segment before both read (their spread:
#         the seam, > 0.5 ps an error); IN -> OUT at 255: IN -> tap 255 plus the last segment's
#         tap 255 -> OUT, no other pulse moving a tap that feeds an unselected input of path 255 then
#   mid:  127 and 128: IN -> OUT of the spaced pulses from IN (an injected one: IN -> tap (taps)
#         plus its own tap -> OUT)
#   low:  0 (fine 0..7), 1 and the codes around the lock code: IN -> OUT of their first reading
# Each pulse of mid and low owns OUT from its code change to the next one: one falling and one rising
# crossing, OUT at the rails (10 %) 0.25 ns away from them, Y following; anything else is a glitch of
# that window (a lost, extra or runt edge).  The placement itself is checked from the waveforms (an
# error, never a glitch): before each change the pulse before has left OUT and every tap the change
# may select (and the gate it opens), the select lines it moves crossed before the next pulse reached
# the lowest of those taps; a FINE change came fset before the pulse reached the fine stage (taken at
# ffrac of its tap -> OUT time); while a reading crosses the selector, no other pulse moves a tap
# that feeds an unselected input of its path.  A column missing, a pulse lost at a tap, an edge
# count not as expected: an error.
# Keys (as delay.measure.tcl's, those spec/xcheck.tsv compares): range tap step@t<j>_<e> step@c<k>_<e>
# nonmono ins@<e> sel_delay@<e> fine_step@f<j>_<e> fine_range@<e> dpw_rel dpw_sel inl@t<j>_<e>
# inl@c<k>_<e> glitches pwx pwx0 xpw pwmove_<p1|p15|m15> step_lock (e = r|f, IN's edge; ps unless ns: range sel_delay ins; %:
# dpw_rel fine_range).  The readings behind them go to detail.tsv in the run folder.
namespace eval edge {
    variable vdd [dict get $::info vdd]
    variable vm [expr {[dict get $::info vdd] / 2.0}]
    variable guard 0.25e-9   ;# OUT at the rails this far from its edges
    variable fset 0.6e-9     ;# as edge.stim.tcl
    variable ffrac 0.7
    variable side 0.15e-9    ;# no other pulse at a tap feeding an unselected input of a reading's path this near its edges (within 0.12 ns it moved the code-0 fall by 0.7 ps: measured at tt)
}

# ---- reading
# wrdata table (wr_singlescale, wr_vecnames): dict column -> list of values
proc edge::table {file} {
    if {![file readable $file]} { error "no waveform table $file" }
    set fh [open $file]
    gets $fh hdr
    set cols [regexp -all -inline {\S+} $hdr]
    if {[lindex $cols 0] ne "time"} { close $fh; error "$file: no time column first (header '[string range $hdr 0 60]')" }
    set n [llength $cols]
    foreach c $cols { set D($c) {} }
    set rows 0
    while {[gets $fh line] >= 0} {
        set v [regexp -all -inline {\S+} $line]
        if {![llength $v]} continue
        if {[llength $v] != $n} { close $fh; error "$file: a row of [llength $v] values under $n columns" }
        foreach c $cols x $v { lappend D($c) $x }
        incr rows
    }
    close $fh
    if {$rows < 10} { error "$file: only $rows rows" }
    array get D
}
proc edge::col {tab c file} {
    if {![dict exists $tab $c]} { error "$file: no column $c" }
    dict get $tab $c
}
# the schedule a part's stimulus wrote: dict model, pulses (list of dicts)
proc edge::sched {dir} {
    set f [file join $dir edge.sched]
    if {![file readable $f]} { error "no schedule $f" }
    set model ""; set pulses {}
    foreach l [split [string trim [zidal::read_file $f]] \n] {
        switch -- [lindex $l 0] {
            model { set model [lrange $l 1 end] }
            pulse { lappend pulses [lrange $l 1 end] }
            default { error "$f: line '[string range $l 0 40]'" }
        }
    }
    if {$model eq "" || ![llength $pulses]} { error "$f: no model or no pulse" }
    dict create model $model pulses $pulses
}
proc edge::tapcol {j} {
    expr {$j % 8 == 7 ? "v(xdut.xw.t$j)" : "v(xdut.xw.xo[expr {$j / 8}].t[expr {$j % 8}])"}
}

# ---- crossings of a level: list of {time f|r}.  Between samples i-1 and i, the time where the
# waveform crosses, by inverse quadratic interpolation through three samples (i-2..i and i-1..i+1,
# the mean of those monotonic there and landing inside the interval), else linearly.
proc edge::iq {x0 x1 x2 y0 y1 y2 L} {
    if {!(($y0 < $y1 && $y1 < $y2) || ($y0 > $y1 && $y1 > $y2))} { return "" }
    expr {$x0 * ($L - $y1) * ($L - $y2) / (($y0 - $y1) * ($y0 - $y2)) +
          $x1 * ($L - $y0) * ($L - $y2) / (($y1 - $y0) * ($y1 - $y2)) +
          $x2 * ($L - $y0) * ($L - $y1) / (($y2 - $y0) * ($y2 - $y1))}
}
proc edge::cross {t v L} {
    set out {}
    set n [llength $v]
    set up [expr {[lindex $v 0] > $L}]
    for {set i 1} {$i < $n} {incr i} {
        set b [lindex $v $i]
        if {($b > $L) == $up} continue
        set up [expr {!$up}]
        set a [lindex $v [expr {$i - 1}]]
        set ta [lindex $t [expr {$i - 1}]]; set tb [lindex $t $i]
        set est {}
        if {$i >= 2} {
            set x [edge::iq [lindex $t [expr {$i - 2}]] $ta $tb [lindex $v [expr {$i - 2}]] $a $b $L]
            if {$x ne "" && $x >= $ta && $x <= $tb} { lappend est $x }
        }
        if {$i + 1 < $n} {
            set x [edge::iq $ta $tb [lindex $t [expr {$i + 1}]] $a $b [lindex $v [expr {$i + 1}]] $L]
            if {$x ne "" && $x >= $ta && $x <= $tb} { lappend est $x }
        }
        if {[llength $est]} {
            set x [expr {[tcl::mathop::+ {*}$est] / [llength $est]}]
        } else {
            set x [expr {$ta + ($L - $a) / double($b - $a) * ($tb - $ta)}]
        }
        lappend out [list $x [expr {$up ? "r" : "f"}]]
    }
    return $out
}
proc edge::only {xs e} { lmap x $xs { expr {[lindex $x 1] eq $e ? [lindex $x 0] : [continue]} } }
proc edge::within {xs a b} { lmap x $xs { expr {[lindex $x 0] >= $a && [lindex $x 0] < $b ? $x : [continue]} } }
# the one crossing of edge e within +-tol of time p (an error if none or several)
proc edge::near {xs e p tol what} {
    set h [lmap x $xs { expr {[lindex $x 1] eq $e && abs([lindex $x 0] - $p) <= $tol ? [lindex $x 0] : [continue]} }]
    if {[llength $h] != 1} {
        error "$what: [llength $h] [expr {$e eq "f" ? "falling" : "rising"}] crossings within [format %.2f [expr {$tol * 1e9}]] ns of [format %.4f [expr {$p * 1e9}]] ns, want 1"
    }
    lindex $h 0
}
# value of a waveform at time x (linear between samples)
proc edge::at {t v x} {
    set n [llength $t]
    set lo 0; set hi [expr {$n - 1}]
    if {$x <= [lindex $t 0]} { return [lindex $v 0] }
    if {$x >= [lindex $t end]} { return [lindex $v end] }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $t $lo]; set tb [lindex $t $hi]
    expr {[lindex $v $lo] + ([lindex $v $hi] - [lindex $v $lo]) * ($x - $ta) / ($tb - $ta)}
}

# ---- taps: the chain at 255.  Returns dict: tt {e j} (s, IN -> tap j), seam (s), seamat,
# d255 {e} (IN -> OUT), pw255 {out tap}, in {e}
proc edge::taps {dir} {
    variable vm
    set sc [edge::sched $dir]; set md [dict get $sc model]
    set tp [dict get $md tp]; set t0 [dict get $md t0]; set B [dict get $md bounds]; set ov [dict get $md over]
    set file [file join $dir edge.txt]
    set tab [edge::table $file]
    set t [edge::col $tab time $file]; set tend [lindex $t end]
    set res {}
    # IN: the one pulse from IN (segment 0's)
    foreach s {in xref} {
        set x [edge::cross $t [edge::col $tab v($s) $file] $vm]
        if {[join [lmap c $x {lindex $c 1}] ""] ne "fr"} { error "taps: [string toupper $s] crosses [join [lmap c $x {lindex $c 1}] ,], want one pulse" }
        dict set res $s f [lindex $x 0 0]; dict set res $s r [lindex $x 1 0]
    }
    # predicted crossings of each pulse at tap j
    set P {}
    foreach p [dict get $sc pulses] {
        set role [dict get $p role]
        dict set P $role $p
    }
    set ns [expr {[llength $B] - 1}]
    set lastseg seg[expr {$ns - 1}]
    for {set s 0} {$s < $ns} {incr s} { if {![dict exists $P seg$s]} { error "taps: no pulse seg$s in the schedule" } }
    if {![dict exists $P warm]} { error "taps: no pulse warm in the schedule" }
    proc ::edge::pred {p e j} {
        upvar 1 res res t0 t0 tp tp
        if {[dict get $p af] < 0} { return [expr {[dict get $res in $e] + $t0 + $j * $tp}] }
        set from [dict get $p [expr {$e eq "f" ? "af" : "ar"}]]
        if {$j < $from} { return "" }
        expr {($j - $from + 0.5) * $tp}
    }
    for {set j 0} {$j < 256} {incr j} {
        set x [edge::cross $t [edge::col $tab [edge::tapcol $j] $file] $vm]
        # every crossing belongs to exactly one pulse (its prediction within 1.2 ns), every pulse due
        # there before the run's end has its crossing
        set got {}
        foreach c $x {
            lassign $c tc e
            set who {}
            dict for {r p} $P {
                set pr [edge::pred $p $e $j]
                if {$pr ne "" && abs($tc - $pr) < 1.2e-9} { lappend who $r }
            }
            if {[llength $who] != 1} { error "taps: tap $j, the [expr {$e eq "f" ? "falling" : "rising"}] crossing at [format %.4f [expr {$tc * 1e9}]] ns belongs to [expr {[llength $who] ? [join $who { and }] : "no pulse"}]" }
            if {[dict exists $got [lindex $who 0] $e]} { error "taps: tap $j: two [expr {$e eq "f" ? "falling" : "rising"}] crossings of pulse [lindex $who 0]" }
            dict set got [lindex $who 0] $e $tc
        }
        dict for {r p} $P {
            foreach e {f r} {
                set pr [edge::pred $p $e $j]
                if {$pr eq "" || $pr > $tend - 0.3e-9} continue
                if {![dict exists $got $r $e]} { error "taps: pulse $r lost at tap $j (no [expr {$e eq "f" ? "falling" : "rising"}] crossing near [format %.4f [expr {$pr * 1e9}]] ns)" }
            }
        }
        set T($j) $got
    }
    rename ::edge::pred {}
    # composition: segment 0 from IN; segment s offset onto segment s-1 by the mean over the taps
    # af_s+2 .. B_s+over-1 that both read (their spread is the seam)
    set skip [dict get $md skip]
    set seam 0.0; set seamat ""
    foreach e {f r} {
        for {set j 0} {$j < [lindex $B 1] + $ov} {incr j} { set C(0,$j) [expr {[dict get $T($j) seg0 $e] - [dict get $res in $e]}] }
        for {set s 1} {$s < $ns} {incr s} {
            set b [lindex $B $s]
            set O {}
            for {set j [expr {$b - $skip + 2}]} {$j <= $b + $ov - 1} {incr j} { lappend O $j }
            set d [lmap j $O { expr {$C([expr {$s - 1}],$j) - [dict get $T($j) seg$s $e]} }]
            set off [expr {[tcl::mathop::+ {*}$d] / double([llength $d])}]
            foreach j $O x $d {
                if {abs($x - $off) > $seam} { set seam [expr {abs($x - $off)}]; set seamat "tap $j ($e), segments [expr {$s - 1}] and $s" }
            }
            set top [expr {$s + 1 < $ns ? [lindex $B [expr {$s + 1}]] + $ov - 1 : 255}]
            for {set j [lindex $O 0]} {$j <= $top} {incr j} { set C($s,$j) [expr {[dict get $T($j) seg$s $e] + $off}] }
        }
        for {set s 0} {$s < $ns} {incr s} {
            for {set j [lindex $B $s]} {$j < [lindex $B [expr {$s + 1}]]} {incr j} { dict set res tt $e $j $C($s,$j) }
        }
    }
    dict set res seam $seam; dict set res seamat $seamat
    # OUT: the pulse from the line's end, then the last segment's; nothing else
    set ox [edge::cross $t [edge::col $tab v(out) $file] $vm]
    if {[join [lmap c $ox {lindex $c 1}] ""] ne "frfr"} { error "taps: OUT crosses [join [lmap c $ox {lindex $c 1}] ,], want two pulses (the end's, $lastseg's)" }
    set sel0 [dict get $md sel0]
    foreach {r i} [list warm 0 $lastseg 2] {
        foreach e {f r} k {0 1} {
            set o [lindex $ox [expr {$i + $k}] 0]
            set tj [dict get $T(255) $r $e]
            if {$o < $tj || abs($o - $tj - $sel0) > 0.5e-9} { error "taps: OUT's [expr {$e eq "f" ? "falling" : "rising"}] edge at [format %.4f [expr {$o * 1e9}]] ns is not pulse $r's (tap 255 at [format %.4f [expr {$tj * 1e9}]] ns)" }
            dict set res out $r $e $o
        }
    }
    # no other pulse moved a tap feeding an unselected input of path 255 within `side` of the last
    # segment's pulse's edges at tap 255 (they would meet at that input's node of the tree)
    variable side
    foreach x [dict get $P $lastseg side] {
        dict for {r ee} $T($x) {
            if {$r eq $lastseg} continue
            dict for {e tc} $ee {
                foreach e2 {f r} {
                    if {abs($tc - [dict get $T(255) $lastseg $e2]) < $side} { error "taps: pulse $r moved tap $x (an unselected input of path 255) at [format %.3f [expr {$tc * 1e9}]] ns, near $lastseg's edge at tap 255" }
                }
            }
        }
    }
    foreach e {f r} { dict set res d255 $e [expr {[dict get $res tt $e 255] + [dict get $res out $lastseg $e] - [dict get $T(255) $lastseg $e]}] }
    dict set res pw255 out [expr {[dict get $res out $lastseg r] - [dict get $res out $lastseg f]}]
    dict set res pw255 tap [expr {[dict get $T(255) $lastseg r] - [dict get $T(255) $lastseg f]}]
    dict set res lock [dict get $md lock]
    return $res
}

# ---- a train (mid, low): each pulse's own-tap and OUT edges, its window's verdict, the placement
# checked.  Returns dict: pulses (the schedule's dicts with tap_f tap_r, and for a clean window
# out_f out_r y_f y_r; in_f in_r xref_f xref_r for a pulse from IN), glitches, why, moves, model
proc edge::train {dir} {
    variable vm; variable vdd; variable guard; variable fset; variable ffrac; variable side
    set sc [edge::sched $dir]; set md [dict get $sc model]
    set part [dict get $md part]
    set file [file join $dir edge.txt]
    set tab [edge::table $file]
    set t [edge::col $tab time $file]; set tend [lindex $t end]
    set ps [dict get $sc pulses]
    set n [llength $ps]
    foreach s {in out xref y} { set X($s) [edge::cross $t [edge::col $tab v($s) $file] $vm] }
    set vo [edge::col $tab v(out) $file]
    # IN and XREF: one pulse each per pulse launched from IN, in order, each IN fall where placed
    set fromin [lmap p $ps { expr {[dict get $p F] >= 0 ? $p : [continue]} }]
    foreach s {in xref} {
        set seq [join [lmap c $X($s) {lindex $c 1}] ""]
        if {$seq ne [string repeat fr [llength $fromin]]} { error "$part: [string toupper $s] crosses [string length $seq] times ([string range $seq 0 40]), want [llength $fromin] pulses" }
    }
    set glitches 0; set why {}; set moves 0; set out {}
    set ii 0
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $ps $i]
        set c [dict get $p code]; set S [dict get $p S]
        set w0 [expr {$S < 0 ? 0.0 : $S}]
        set w1 [expr {$i + 1 < $n ? [dict get [lindex $ps [expr {$i + 1}]] S] : $tend}]
        set what "$part pulse [expr {$i + 1}] ([dict get $p role], code $c fine [dict get $p fine])"
        set dt 0.0
        if {[dict get $p F] >= 0} {
            foreach s {in xref} {
                dict set p ${s}_f [lindex $X($s) [expr {2 * $ii}] 0]
                dict set p ${s}_r [lindex $X($s) [expr {2 * $ii + 1}] 0]
            }
            if {abs([dict get $p in_f] - [dict get $p F]) > 0.2e-9} { error "$what: IN fell at [format %.4f [expr {[dict get $p in_f] * 1e9}]] ns, placed at [format %.4f [expr {[dict get $p F] * 1e9}]] ns" }
            if {[dict get $p xref_f] < [dict get $p in_f] || [dict get $p xref_r] < [dict get $p in_r]} { error "$what: XREF before IN" }
            set dt [expr {[dict get $p in_f] - [dict get $p F]}]
            incr ii
        }
        # its own tap: the edges due there (0.5 ns either way)
        set tx [edge::cross $t [edge::col $tab [edge::tapcol $c] $file] $vm]
        dict set p tap_f [edge::near $tx f [expr {[dict get $p tapf] + $dt}] 0.5e-9 "$what at tap $c"]
        dict set p tap_r [edge::near $tx r [expr {[dict get $p tapr] + $dt}] 0.5e-9 "$what at tap $c"]
        # the placement: the pulse before gone from OUT, and for a new code every tap it may select
        # (and the gate it opens) quiet at the change, its select lines moved before the pulse reached
        # the first of those taps
        if {$S >= 0} {
            if {$i > 0} { incr moves }
            set q [expr {$i > 0 ? [lindex $out end] : {}}]
            if {[dict exists $q out_r] && [dict get $q out_r] > $S} { error "$what: the pulse before left OUT [format %.3f [expr {([dict get $q out_r] - $S) * 1e9}]] ns after the change" }
            set cp [expr {$i > 0 ? [dict get [lindex $ps [expr {$i - 1}]] code] : [dict get $md init]}]
            if {$c != $cp} {
                set vt [dict get $p via]
                if {[dict get $p gate] >= 0} { lappend vt [dict get $p gate] }
                set first ""
                foreach v $vt {
                    set vx [edge::cross $t [edge::col $tab [edge::tapcol $v] $file] $vm]
                    set before [edge::within $vx 0 $S]
                    if {[llength $before] && [lindex $before end 1] ne "r"} { error "$what: tap $v low at the change" }
                    if {[llength [edge::within $vx [expr {$S - 0.05e-9}] [expr {$S + 0.05e-9}]]]} { error "$what: tap $v moved at the change" }
                    if {$v in [dict get $p via]} {
                        set a [lindex [edge::only [edge::within $vx $S $tend] f] 0]
                        if {$a ne "" && ($first eq "" || $a < $first)} { set first $a }
                    }
                }
                if {$first eq ""} { error "$what: no tap the change may select was reached after it" }
                if {![llength [dict get $p lv]]} { error "$what: a new code with no select line moved" }
                foreach l [dict get $p lv] {
                    foreach ln [list s$l sb$l] {
                        set lx [edge::within [edge::cross $t [edge::col $tab v(xdut.xw.$ln) $file] $vm] [expr {$S - 0.02e-9}] $tend]
                        if {![llength $lx]} { error "$what: the change never moved [string toupper $ln]" }
                        if {[lindex $lx 0 0] > $first - 0.02e-9} { error "$what: [string toupper $ln] crossed [format %.3f [expr {([lindex $lx 0 0] - $S) * 1e9}]] ns after the change, when the pulse reached a selectable tap at [format %.3f [expr {($first - $S) * 1e9}]] ns" }
                    }
                }
            }
        }
        # OUT in the window
        set wx [edge::within $X(out) $w0 $w1]
        set bad {}
        if {[join [lmap x $wx {lindex $x 1}] ""] ne "fr"} {
            lappend bad "OUT crosses [join [lmap x $wx {lindex $x 1}] ,]"
        } else {
            set of [lindex $wx 0 0]; set or [lindex $wx 1 0]
            foreach {a b hi} [list $w0 [expr {$of - $guard}] 1 [expr {$of + $guard}] [expr {$or - $guard}] 0 [expr {$or + $guard}] $w1 1] {
                foreach tt $t vv $vo {
                    if {$tt < $a || $tt >= $b} continue
                    if {($hi && $vv < 0.9 * $vdd) || (!$hi && $vv > 0.1 * $vdd)} { lappend bad "OUT at [format %.3f $vv] V at [format %.4f [expr {$tt * 1e9}]] ns"; break }
                }
            }
            if {$of < [dict get $p tap_f] || $or < [dict get $p tap_r]} { lappend bad "OUT before the pulse's tap" }
            set yu [lindex [edge::only [edge::within $X(y) $of $w1] r] 0]
            set yd [lindex [edge::only [edge::within $X(y) $or $w1] f] 0]
            if {$yu eq "" || $yd eq ""} { lappend bad "Y does not follow OUT" }
            if {$bad eq ""} { dict set p out_f $of; dict set p out_r $or; dict set p y_f $yu; dict set p y_r $yd }
        }
        # a FINE change: the pulse reached the fine stage (ffrac of its tap -> OUT) fset after it at least
        set fp [expr {$i > 0 ? [dict get [lindex $ps [expr {$i - 1}]] fine] : 0}]
        if {$S >= 0 && $bad eq "" && [dict get $p fine] != $fp} {
            set arr [expr {[dict get $p tap_f] + $ffrac * ([dict get $p out_f] - [dict get $p tap_f])}]
            if {$arr < $S + $fset} { error "$what: the pulse reached the fine stage [format %.3f [expr {($arr - $S) * 1e9}]] ns after the FINE change (want [format %.2f [expr {$fset * 1e9}]])" }
        }
        # a reading: no other pulse moved a tap feeding an unselected input of its path within `side`
        # of its own edge at its tap (the two then meet at that input's node of the tree; its own
        # edges there, a tap's delay per tap away, excepted)
        if {$bad eq "" && [dict get $p role] ni {wake again}} {
            set tp [dict get $md tp]
            foreach x [dict get $p side] {
                foreach xc [edge::cross $t [edge::col $tab [edge::tapcol $x] $file] $vm] {
                    lassign $xc tc e
                    if {abs($tc - [dict get $p tap_$e] - ($x - $c) * $tp) < 0.25e-9} continue
                    foreach e2 {f r} {
                        if {abs($tc - [dict get $p tap_$e2]) < $side} { error "$what: tap $x (an unselected input of its path) moved at [format %.3f [expr {$tc * 1e9}]] ns, [format %.3f [expr {($tc - [dict get $p tap_$e2]) * 1e9}]] ns from the pulse's edge at its tap" }
                    }
                }
            }
        }
        if {$bad ne ""} { incr glitches; lappend why "$what: [join $bad {; }]" }
        lappend out $p
    }
    dict create pulses $out glitches $glitches why $why moves $moves model $md
}

# ---- the three parts
set names [lsort [lmap pd $parts {file tail $pd}]]
if {$names ne {low mid taps}} { error "want the parts low, mid and taps, have: $names" }
foreach pd $parts { set DIR([file tail $pd]) $pd }
set ch [edge::taps $DIR(taps)]
if {[dict get $ch seam] > 0.5e-12} { error "the chain's segments disagree by [format %.3f [expr {[dict get $ch seam] * 1e12}]] ps at [dict get $ch seamat]: an injected pulse does not run as one from IN there" }
set tr(mid) [edge::train $DIR(mid)]
set tr(low) [edge::train $DIR(low)]
set k [dict get $tr(low) model lock]
foreach x [list [dict get $ch lock] [dict get $tr(mid) model lock] [expr {[dict exists $m edge_lock] ? [dict get $m edge_lock] : -1}]] {
    if {$x != $k} { error "the parts disagree on the lock code ($x, $k)" }
}
set glitches [expr {[dict get $tr(mid) glitches] + [dict get $tr(low) glitches]}]
if {$glitches} { puts "edge glitches:\n  [join [concat [dict get $tr(mid) why] [dict get $tr(low) why]] "\n  "]" }
proc ps {x} { expr {$x * 1e12} }
set detail "key\tvalue\n"
proc detail {k v} { append ::detail "$k\t[format %.6g $v]\n" }

# the readings: the first clean pulse of each role
foreach part {mid low} {
    foreach p [dict get $tr($part) pulses] {
        set r [dict get $p role]
        if {$r eq "wake" || $r eq "again" || [info exists R($r)]} continue
        if {![dict exists $p out_f]} { error "no clean reading $r ($part): a glitch in its window" }
        set R($r) $p
    }
}
# tt(e,j) IN -> tap j (ps)
for {set j 0} {$j < 256} {incr j} { foreach e {f r} { set tt($e,$j) [ps [dict get $ch tt $e $j]] } }
# IN -> OUT at each measured code (ps), and PW(OUT) - PW(tap c) of the same pulse
set codes [lsort -integer -unique [concat 0 1 15 16 127 128 255 \
    [lmap c [list [expr {$k - 1}] $k [expr {$k + 1}]] { expr {$c >= 0 ? $c : [continue]} }]]]
foreach c $codes {
    if {$c == 255} {
        foreach e {f r} { set d($e,255) [ps [dict get $ch d255 $e]] }
        set selpw(255) [ps [expr {[dict get $ch pw255 out] - [dict get $ch pw255 tap]}]]
        continue
    }
    if {![info exists R(c$c)]} { error "no reading at code $c" }
    set p $R(c$c)
    foreach e {f r} {
        if {[dict get $p F] >= 0} {
            set d($e,$c) [ps [expr {[dict get $p out_$e] - [dict get $p in_$e]}]]
        } else {
            set d($e,$c) [expr {$tt($e,$c) + [ps [expr {[dict get $p out_$e] - [dict get $p tap_$e]}]]}]
        }
    }
    set selpw($c) [ps [expr {([dict get $p out_r] - [dict get $p out_f]) - ([dict get $p tap_r] - [dict get $p tap_f])}]]
}
foreach c $codes { foreach e {f r} { detail td$e@c$c $d($e,$c) }; detail selpw@c$c $selpw($c) }
foreach e {f r} { set slope($e) [expr {($d($e,255) - $d($e,0)) / 255.0}] }

result range [expr {min($d(r,255) - $d(r,0), $d(f,255) - $d(f,0)) / 1000.0}]
result tap [expr {($slope(r) + $slope(f)) / 2.0}]
foreach e {r f} { result sel_delay@$e [expr {($d($e,0) - $slope($e)) / 1000.0}] }
# insertion: Y (OUT inverted) less XREF at code 0, each edge of IN
set p $R(c0)
result ins@f [expr {([dict get $p y_f] - [dict get $p xref_f]) * 1e9}]
result ins@r [expr {([dict get $p y_r] - [dict get $p xref_r]) * 1e9}]
# the X reference against the path it copies: PW(OUT) - PW(XREF) of the same pulse at code 0
result pwx0 [ps [expr {([dict get $p out_r] - [dict get $p out_f]) - ([dict get $p xref_r] - [dict get $p xref_f])}]]
# steps and monotonicity: every tap, then the measured codes in order
set nonmono 0
for {set j 0} {$j < 255} {incr j} {
    foreach e {r f} {
        set s [expr {$tt($e,[expr {$j + 1}]) - $tt($e,$j)}]
        result step@t${j}_$e $s
        if {!($s > 0)} { incr nonmono }
    }
}
set pc ""
foreach c $codes {
    foreach e {r f} {
        if {[info exists d($e,[expr {$c + 1}])]} { result step@c${c}_$e [expr {$d($e,[expr {$c + 1}]) - $d($e,$c)}] }
        if {$pc ne "" && !($d($e,$c) > $d($e,$pc))} { incr nonmono }
    }
    set pc $c
}
result nonmono $nonmono
result step_lock [expr {(($d(r,[expr {$k + 1}]) - $d(r,$k)) + ($d(f,[expr {$k + 1}]) - $d(f,$k))) / 2.0}]
# INL: taps against the line through tap 0 and tap 255, codes against the line through codes 0 and 255
for {set j 0} {$j < 256} {incr j} {
    foreach e {r f} { result inl@t${j}_$e [expr {$tt($e,$j) - $tt($e,0) - $j / 255.0 * ($tt($e,255) - $tt($e,0))}] }
}
foreach c $codes { foreach e {r f} { result inl@c${c}_$e [expr {$d($e,$c) - $d($e,0) - $c * $slope($e)}] } }
# the fine stage at code 0: f1..f7, then fine 0 (c0)
foreach e {r f} {
    set fd(0) $d($e,0)
    for {set j 1} {$j < 8} {incr j} {
        if {![info exists R(f$j)]} { error "no reading at fine $j" }
        set fd($j) [ps [expr {[dict get $R(f$j) out_$e] - [dict get $R(f$j) in_$e]}]]
        detail td$e@f$j $fd($j)
    }
    for {set j 0} {$j < 7} {incr j} { result fine_step@f${j}_$e [expr {$fd([expr {$j + 1}]) - $fd($j)}] }
    result fine_range@$e [expr {100.0 * ($fd(7) - $fd(0)) / $slope($e)}]
}
# the taps' pulse-width change per tap (tap 0 to tap 255) in % of their mean tap
set tn [expr {(($tt(r,255) - $tt(r,0)) + ($tt(f,255) - $tt(f,0))) / 2.0 / 255.0}]
result dpw_rel [expr {100.0 * (($tt(r,255) - $tt(f,255)) - ($tt(r,0) - $tt(f,0))) / 255.0 / $tn}]
# the selector's pulse-width change: its spread over the measured codes
set sv [lsort -real [lmap c $codes {set selpw($c)}]]
result dpw_sel [expr {[lindex $sv end] - [lindex $sv 0]}]
# OUT against XREF at the lock code
set p $R(c$k)
result pwx [ps [expr {([dict get $p out_r] - [dict get $p out_f]) - ([dict get $p xref_r] - [dict get $p xref_f])}]]
# the X reference's own pulse-width change at the lock code, PW(XREF) - PW(IN)
result xpw [ps [expr {([dict get $p xref_r] - [dict get $p xref_f]) - ([dict get $p in_r] - [dict get $p in_f])}]]
# the phase move: OUT's pulse-width change (PW(OUT) - PW(IN)) at k+1, k+15, k-15 less k's
proc edge::pwc {p} { expr {([dict get $p out_r] - [dict get $p out_f]) - ([dict get $p in_r] - [dict get $p in_f])} }
foreach c [list [expr {$k + 1}] [expr {min(255, $k + 15)}] [expr {max(0, $k - 15)}]] n {p1 p15 m15} {
    if {![info exists R(c$c)]} { error "no reading at code $c (the phase move's $n)" }
    result pwmove_$n [ps [expr {[edge::pwc $R(c$c)] - [edge::pwc $p]}]]
}
result glitches $glitches
# the readings behind them (not figures)
detail code_lock $k
detail moves [expr {[dict get $tr(mid) moves] + [dict get $tr(low) moves]}]
detail seam [ps [dict get $ch seam]]
detail tapn $tn
for {set j 0} {$j < 256} {incr j} { foreach e {f r} { detail tt$e@t$j $tt($e,$j) } }
zidal::write_file detail.tsv $detail
