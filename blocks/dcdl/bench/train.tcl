# blocks/dcdl/bench/train.tcl -- read one pulse train of the 8-bit line back (the run folder of a
# delay, mc or power deck placed by pulses.tcl: schedule.tsv and the wrdata table train.txt, columns
# time v(clk) v(in) v(out) v(xref), v(y) if the deck has it, and the selected taps' outputs).  Sourced by the measure
# scripts (flow/measure.tcl gives them wave::).
#   train::read <dir> <vdd> ?<file>?  -> dict (file: the wrdata table, train.txt unless given): pulses (a list, one dict per pulse: the schedule's i code fine
#       pw role L S E af ar, and in_f in_r xref_f xref_r (a pulse launched from IN) tap_f tap_r, and for a clean window out_f out_r and
#       y_f y_r (Y's edges after OUT's falling / rising one), times in s),
#       glitches (windows whose OUT is not one clean pulse), why (their list), moves (code changes)
# Each pulse i owns the window of OUT from its change S_i (0 for the first) to the next change:
# exactly one falling and one rising crossing of VDD/2 must lie in it, OUT at the rails (within 10 %)
# outside 0.3 ns around them; anything else is a glitch of that window (lost, extra or runt edge).
# The schedule itself is checked from the tap outputs (an error, never a glitch): a code change S_i
# must precede pulse i's edge at its own tap and fall on no edge there, and every select line it
# drives (if the train saved them) must have switched before that edge; after a change of FINE alone
# pulse i's OUT edge must come 0.4 ns after it at least (the fine stage quiet when it switched).
source [file join [file dirname [info script]] pulses.tcl]
namespace eval train {
    # two segments' pulses may disagree on a tap's delay by this much: seamtol (s) or seamrel of the
    # chain's mean tap, the larger.  The crossing times of a 7.5 ps max step scatter by ~0.1 ps, and a
    # pulse that follows another 4 ns later reads ~0.3 ps off (measured: 0.26 ps schematic at tt, 0.3
    # ps extracted at tt and ff); extracted at ss (249 ps taps) the pulses' different surroundings
    # (coupling) read up to 0.9 ps at a seam (0.35 % of a tap); an injected edge one tap from its
    # start is 1 ps off (pulses.tcl)
    variable seamtol 0.5e-12
    variable seamrel 0.005
}

# all crossings of level by a sampled waveform: list of {time fall|rise}
proc train::crossings {t v level} {
    set out {}
    set a [lindex $v 0]
    for {set i 1} {$i < [llength $t]} {incr i} {
        set b [lindex $v $i]
        if {($a > $level) != ($b > $level)} {
            set ta [lindex $t [expr {$i - 1}]]; set tb [lindex $t $i]
            lappend out [list [expr {$ta + ($level - $a) * ($tb - $ta) / double($b - $a)}] [expr {$b > $level ? "rise" : "fall"}]]
        }
        set a $b
    }
    return $out
}
# the spread of a list of numbers (greatest less least)
proc train::spread {l} { expr {[tcl::mathfunc::max {*}$l] - [tcl::mathfunc::min {*}$l]} }
# the extreme of v over [t1, t2] (samples inside): min or max
proc train::extreme {t v t1 t2 fn} {
    set x {}
    foreach tt $t vv $v { if {$tt >= $t1 && $tt <= $t2} { lappend x $vv } }
    if {$x eq ""} { return "" }
    tcl::mathfunc::$fn {*}$x
}

proc train::read {dir vdd {file train.txt}} {
    set sched [pulses::read [file join $dir schedule.tsv]]
    set w [wave::load [file join $dir $file]]
    foreach c {time v(clk) v(in) v(out) v(xref)} { if {![dict exists $w $c]} { error "$dir/$file: no column $c" } }
    set sigs {in xref}
    set hasy [dict exists $w v(y)]
    set t [dict get $w time]
    set vm [expr {$vdd / 2.0}]
    set n [llength $sched]
    set tend [lindex $t end]
    # IN, XREF: one pulse each per pulse launched from IN, in order (a pulse injected inside the line
    # at t = 0, af >= 0, has none: pulses.tcl)
    set nin 0
    foreach p $sched { if {[dict get $p af] < 0} { incr nin } }
    foreach sig $sigs {
        set cr [train::crossings $t [dict get $w v($sig)] $vm]
        set f [lmap c $cr { expr {[lindex $c 1] eq "fall" ? [lindex $c 0] : [continue]} }]
        set r [lmap c $cr { expr {[lindex $c 1] eq "rise" ? [lindex $c 0] : [continue]} }]
        if {[llength $f] != $nin || [llength $r] != $nin} {
            error "$dir: $sig has [llength $f] falling and [llength $r] rising edges for $nin pulses launched from IN"
        }
        set E($sig,f) $f; set E($sig,r) $r
    }
    set iin 0
    set out [train::crossings $t [dict get $w v(out)] $vm]
    # Y (an inverter on OUT, if the deck has one) is read in each clean window, after OUT's edges
    set ycr [expr {$hasy ? [train::crossings $t [dict get $w v(y)] $vm] : {}}]
    set vo [dict get $w v(out)]
    set res {}; set glitches 0; set why {}; set moves 0
    set x 0.3e-9
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $sched $i]
        set S [dict get $p S]
        set w0 [expr {$S < 0 ? 0.0 : $S}]
        set w1 [expr {$i + 1 < $n ? [dict get [lindex $sched [expr {$i + 1}]] S] : $tend}]
        if {$i > 0 && $S >= 0} { incr moves }
        set inj [expr {[dict get $p af] >= 0}]
        if {!$inj} {
            foreach sig $sigs { foreach e {f r} { dict set p ${sig}_$e [lindex $E($sig,$e) $iin] } }
            incr iin
        }
        # the schedule: this pulse's edge at its own tap comes after the change, no earlier edge
        # there within the settling, and the previous pulse left OUT before it
        set tn [pulses::vec [pulses::tapnet [dict get $p code]]]
        if {![dict exists $w $tn]} { error "$dir/$file: no column $tn" }
        set tc [train::crossings $t [dict get $w $tn] $vm]
        set fineonly [expr {$i > 0 && [dict get [lindex $sched [expr {$i - 1}]] code] == [dict get $p code]}]
        # its own edges at its tap: the first after its IN edge and (a code change) after the change
        set from [expr {$inj ? $w0 : ($fineonly ? [dict get $p in_f] : max($w0, [dict get $p in_f]))}]
        set after [lmap c $tc { expr {[lindex $c 0] > $from ? $c : [continue]} }]
        set ff [lsearch -inline -index 1 $after fall]; set fr [lsearch -inline -index 1 $after rise]
        # (no code change before it: an earlier pulse's rise there, e.g. an injected wake's still in
        # flight at its IN edge, changes nothing; its own rise is the first after its fall)
        if {$fineonly && $ff ne ""} {
            set fr [lsearch -inline -index 1 [lmap c $after { expr {[lindex $c 0] > [lindex $ff 0] ? $c : [continue]} }] rise]
        }
        if {$ff eq "" || $fr eq ""} { error "$dir: pulse [dict get $p i] (code [dict get $p code]) never reached its tap [pulses::tapnet [dict get $p code]] after its change" }
        dict set p tap_f [lindex $ff 0]; dict set p tap_r [lindex $fr 0]
        if {[lindex $fr 0] < [lindex $ff 0]} { error "$dir: pulse [dict get $p i]: its tap rose before it fell after the change at [format %.4g $S] s (an earlier pulse was still passing it)" }
        if {$S >= 0 && $fineonly} {
            # FINE alone changed: only the fine stage must be quiet (the pulse reaches it ~0.3 ns
            # before OUT): its OUT edge comes well after the change
            set of1 [lsearch -inline -index 1 [lmap c [train::crossings $t [dict get $w v(out)] $vm] { expr {[lindex $c 0] > $w0 ? $c : [continue]} }] fall]
            if {$of1 ne "" && [lindex $of1 0] < $S + 0.4e-9} { error "$dir: pulse [dict get $p i] reached OUT [format %.3g [expr {([lindex $of1 0] - $S) * 1e9}]] ns after the fine change: the fine stage had not settled" }
        } elseif {$S >= 0} {
            # every select line the change drives (CODE[b] -> S<7-b>, SB<7-b>) crossed before the pulse
            # reached its tap (the train saves them): else the pulse met the old path, or a half-switched one
            if {$i > 0} {
                set g0 [pulses::gray [dict get [lindex $sched [expr {$i - 1}]] code]]; set g1 [pulses::gray [dict get $p code]]
                foreach a $g0 b $g1 lvl {0 1 2 3 4 5 6 7} {
                    if {$a == $b} continue
                    foreach ln [list s$lvl sb$lvl] {
                        set col v(xdut.xw.$ln)
                        if {![dict exists $w $col]} continue
                        set sx [lmap c [train::crossings $t [dict get $w $col] $vm] { expr {[lindex $c 0] > $S - 0.05e-9 ? [lindex $c 0] : [continue]} }]
                        if {$sx eq ""} { error "$dir: the change at [format %.4g $S] s (pulse [dict get $p i]) never moved select line [string toupper $ln]" }
                        if {[lindex $sx 0] > [lindex $ff 0] - 0.05e-9} {
                            error "$dir: select line [string toupper $ln] crossed [format %.3g [expr {([lindex $sx 0] - $S) * 1e9}]] ns after the change, when pulse [dict get $p i] was already at its tap (the select lines are slower than the probe found)"
                        }
                    }
                }
            }
            foreach c $tc {
                if {abs([lindex $c 0] - $S) < 0.1e-9} { error "$dir: the change at [format %.4g $S] s fell on an edge of tap [pulses::tapnet [dict get $p code]] (pulse [dict get $p i])" }
            }
            if {[lindex $ff 0] < $S + 0.1e-9} { error "$dir: pulse [dict get $p i] reached its tap [format %.3g [expr {([lindex $ff 0] - $S) * 1e9}]] ns after its change: the select lines had not settled" }
        }
        # OUT in this pulse's window
        set inw [lmap c $out { expr {[lindex $c 0] >= $w0 && [lindex $c 0] < $w1 ? $c : [continue]} }]
        set bad {}
        if {[llength $inw] != 2 || [lindex $inw 0 1] ne "fall" || [lindex $inw 1 1] ne "rise"} {
            lappend bad "[llength $inw] OUT crossings ([join [lmap c $inw {lindex $c 1}] ,])"
        } else {
            set of [lindex $inw 0 0]; set or [lindex $inw 1 0]
            dict set p out_f $of; dict set p out_r $or
            foreach {a b fn lim} [list $w0 [expr {$of - $x}] min hi $of $or max lo [expr {$or + $x}] $w1 min hi] {
                if {$fn eq "max"} { set a [expr {$a + $x}]; set b [expr {$b - $x}] }
                if {$b - $a < 0.1e-9} continue
                set v [train::extreme $t $vo $a $b $fn]
                if {$v eq ""} continue
                if {($lim eq "hi" && $v < 0.9 * $vdd) || ($lim eq "lo" && $v > 0.1 * $vdd)} {
                    lappend bad "OUT at [format %.3f $v] V between [format %.4g $a] and [format %.4g $b] s"
                }
            }
            if {!$inj && ($of < [dict get $p in_f] || $or < [dict get $p in_r])} { lappend bad "OUT edge before its IN edge" }
            if {$hasy} {
                # y_f: Y rising after OUT's falling edge, y_r: Y falling after OUT's rising edge
                set yr [lsearch -inline -index 1 [lmap c $ycr { expr {[lindex $c 0] > $of && [lindex $c 0] < $w1 ? $c : [continue]} }] rise]
                set yf [lsearch -inline -index 1 [lmap c $ycr { expr {[lindex $c 0] > $or && [lindex $c 0] < $w1 ? $c : [continue]} }] fall]
                if {$yr eq "" || $yf eq ""} { lappend bad "Y does not follow OUT" } else { dict set p y_f [lindex $yr 0]; dict set p y_r [lindex $yf 0] }
            }
        }
        if {$bad ne ""} {
            incr glitches
            lappend why "pulse [dict get $p i] (code [dict get $p code], fine [dict get $p fine], [dict get $p role]): [join $bad {; }]"
        }
        lappend res $p
    }
    dict create pulses $res glitches $glitches why $why moves $moves
}

# The chain part (pulses::segments): every tap's crossings, each assigned to the pulse that made it.
# At tap j the pulses pass in the order of their (virtual) launch L: those with af <= j fall and rise
# there, one with ar <= j < af (j inside its stretch at t = 0) only rises.  Returns a dict:
#   tt  {e j} -> IN -> tap j (s), e = f|r, composed over the segments: segment 0's pulse from IN to
#       the last tap of segment 0, then segment s's from the tap before the segment (its pulse's
#       `discard`-1-th tap) to the segment's last (pulses::bounds)
#   seam  the largest difference (s) between a tap delay read on segment s's pulse and on segment
#       s-1's, over the `overlap` taps each segment's pulse is read into the next: over `seamtol` or
#       `seamrel` of the mean tap (the larger) the
#       read is an error (the composition would not hold)
#   sel {e} OUT - tap 255 of the chain pulse (the last segment's), pw of it at OUT and at tap 255, and
#   wake {e} the same for the shorter pulse ahead of it, xref_f/r in_f/r of segment 0's pulse
proc train::chain {dir vdd} {
    set sched [pulses::read [file join $dir schedule.tsv]]
    set w [wave::load [file join $dir train.txt]]
    set t [dict get $w time]
    set vm [expr {$vdd / 2.0}]
    set tend [lindex $t end]
    foreach p $sched { set P([dict get $p role]) $p }
    set B $pulses::bounds; set ov $pulses::overlap
    set ns [expr {[llength $B] - 1}]
    set roles {}
    for {set s 0} {$s < $ns - 1} {incr s} { lappend roles seg$s }
    foreach r [concat $roles chain wake] { if {![info exists P($r)]} { error "$dir: no pulse $r in the schedule" } }
    # arrival order: launch time
    set order [lsort -real -index 1 [lmap p $sched {list [dict get $p role] [dict get $p L] [dict get $p af] [dict get $p ar]}]]
    # crossings of tap j by pulse `role`, edge e: the rank of the pulse among those crossing j that way
    set res [dict create]
    foreach sig {in xref out} {
        set cr [train::crossings $t [dict get $w v($sig)] $vm]
        set X($sig,f) [lmap c $cr { expr {[lindex $c 1] eq "fall" ? [lindex $c 0] : [continue]} }]
        set X($sig,r) [lmap c $cr { expr {[lindex $c 1] eq "rise" ? [lindex $c 0] : [continue]} }]
    }
    foreach sig {in xref} { foreach e {f r} {
        if {[llength $X($sig,$e)] != 1} { error "$dir: [string toupper $sig] has [llength $X($sig,$e)] [expr {$e eq "f" ? "falling" : "rising"}] edges, want segment 0's one" }
        dict set res ${sig}_$e [lindex $X($sig,$e) 0]
    } }
    for {set j 0} {$j < 256} {incr j} {
        set col [pulses::vec [pulses::tapnet $j]]
        if {![dict exists $w $col]} { error "$dir/train.txt: no column $col" }
        set cr [train::crossings $t [dict get $w $col] $vm]
        set T($j,f) [lmap c $cr { expr {[lindex $c 1] eq "fall" ? [lindex $c 0] : [continue]} }]
        set T($j,r) [lmap c $cr { expr {[lindex $c 1] eq "rise" ? [lindex $c 0] : [continue]} }]
    }
    # compose IN -> tap j; read the seams
    set seam 0.0; set seamat ""
    foreach e {f r} {
        for {set j 0} {$j < [lindex $B 1]} {incr j} { dict set res tt $e $j [expr {[train::_at $j seg0 $e] - [dict get $res in_$e]}] }
        for {set s 1} {$s < $ns} {incr s} {
            set role [expr {$s < $ns - 1 ? "seg$s" : "chain"}]
            set prev seg[expr {$s - 1}]
            set j0 [expr {[lindex $B $s] - 1}]
            set t0 [train::_at $j0 $role $e]
            set base [dict get $res tt $e $j0]
            for {set j [expr {$j0 + 1}]} {$j < [lindex $B [expr {$s + 1}]]} {incr j} {
                dict set res tt $e $j [expr {$base + [train::_at $j $role $e] - $t0}]
            }
            # the seam: each tap delay from the tap before the segment on, read on both pulses
            for {set j [expr {$j0 + 1}]} {$j <= $j0 + $ov} {incr j} {
                set a [expr {[train::_at $j $role $e] - [train::_at [expr {$j - 1}] $role $e]}]
                set b [expr {[train::_at $j $prev $e] - [train::_at [expr {$j - 1}] $prev $e]}]
                if {abs($a - $b) > $seam} { set seam [expr {abs($a - $b)}]; set seamat "tap $j ($e): [format %.3f [expr {$a * 1e12}]] ps on $role, [format %.3f [expr {$b * 1e12}]] ps on $prev" }
            }
        }
    }
    dict set res seam $seam
    dict set res seamat $seamat
    set tn [expr {(([dict get $res tt f 255] - [dict get $res tt f 0]) + ([dict get $res tt r 255] - [dict get $res tt r 0])) / 2.0 / 255.0}]
    set lim [expr {max($train::seamtol, $train::seamrel * $tn)}]
    dict set res seamlim $lim
    if {$seam > $lim} {
        error "$dir: the chain's segments disagree at a seam by [format %.3f [expr {$seam * 1e12}]] ps ($seamat): an injected pulse does not yet run as one from IN there (over [format %.3f [expr {$lim * 1e12}]] ps: [expr {$train::seamtol * 1e12}] ps or [expr {100 * $train::seamrel}] % of the [format %.1f [expr {$tn * 1e12}]] ps tap)"
    }
    # OUT: the wake pulse's edges, then the chain pulse's, nothing else before the end
    foreach e {f r} {
        if {[llength $X(out,$e)] != 2} { error "$dir: OUT has [llength $X(out,$e)] [expr {$e eq "f" ? "falling" : "rising"}] edges, want the wake pulse's and the chain pulse's" }
    }
    lassign $X(out,f) wf cf; lassign $X(out,r) wr cr
    if {!($wf < $wr && $wr < $cf && $cf < $cr)} { error "$dir: OUT's edges out of order (wake [format %.4g $wf] [format %.4g $wr], chain [format %.4g $cf] [format %.4g $cr] s)" }
    foreach {r of or} [list chain $cf $cr wake $wf $wr] {
        set tf [train::_at 255 $r f]; set trr [train::_at 255 $r r]
        if {$of < $tf || $or < $trr} { error "$dir: OUT edge of pulse $r before its tap 255's" }
        dict set res $r sel_f [expr {$of - $tf}]
        dict set res $r sel_r [expr {$or - $trr}]
        dict set res $r pw_out [expr {$or - $of}]
        dict set res $r pw_tap [expr {$trr - $tf}]
        dict set res $r out_f $of
        dict set res $r out_r $or
    }
    return $res
}
# the crossing of tap j by pulse `role`, edge e (f|r), from the chain's crossing table T (an array
# in the caller: T(j,e) the times in order) and the pulses in arrival order (role L af ar)
proc train::_at {j role e} {
    upvar 1 order order T T dir dir
    set k 0
    foreach o $order {
        lassign $o r L af ar
        if {!($af < 0 || ($e eq "f" ? $af <= $j : $ar <= $j))} continue
        if {$r eq $role} {
            if {$k >= [llength $T($j,$e)]} { error "$dir: tap $j: no [expr {$e eq "f" ? "falling" : "rising"}] edge of pulse $role (the run ended first, or the pulse died)" }
            return [lindex $T($j,$e) $k]
        }
        incr k
    }
    error "$dir: pulse $role never passes tap $j"
}
