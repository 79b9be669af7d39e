# blocks/dcdl/bench/train.tcl -- read one pulse train of the 8-bit line back (the run folder of a
# delay, mc or power deck placed by pulses.tcl: schedule.tsv and the wrdata table train.txt, columns
# time v(clk) v(in) v(out) v(xref), v(y) if the deck has it, and the selected taps' outputs).  Sourced by the measure
# scripts (flow/measure.tcl gives them wave::).
#   train::read <dir> <vdd>  -> dict: pulses (a list, one dict per pulse: the schedule's i code fine
#       pw role L S E, and in_f in_r xref_f xref_r tap_f tap_r, and for a clean window out_f out_r and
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
namespace eval train {}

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

proc train::read {dir vdd} {
    set sched [pulses::read [file join $dir schedule.tsv]]
    set w [wave::load [file join $dir train.txt]]
    foreach c {time v(clk) v(in) v(out) v(xref)} { if {![dict exists $w $c]} { error "$dir/train.txt: no column $c" } }
    set sigs {in xref}
    set hasy [dict exists $w v(y)]
    set t [dict get $w time]
    set vm [expr {$vdd / 2.0}]
    set n [llength $sched]
    set tend [lindex $t end]
    # IN, XREF, Y: one pulse each per train pulse, in order
    foreach sig $sigs {
        set cr [train::crossings $t [dict get $w v($sig)] $vm]
        set f [lmap c $cr { expr {[lindex $c 1] eq "fall" ? [lindex $c 0] : [continue]} }]
        set r [lmap c $cr { expr {[lindex $c 1] eq "rise" ? [lindex $c 0] : [continue]} }]
        if {[llength $f] != $n || [llength $r] != $n} {
            error "$dir: $sig has [llength $f] falling and [llength $r] rising edges for $n pulses"
        }
        set E($sig,f) $f; set E($sig,r) $r
    }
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
        foreach sig $sigs { foreach e {f r} { dict set p ${sig}_$e [lindex $E($sig,$e) $i] } }
        # the schedule: this pulse's edge at its own tap comes after the change, no earlier edge
        # there within the settling, and the previous pulse left OUT before it
        set tn [pulses::vec [pulses::tapnet [dict get $p code]]]
        if {![dict exists $w $tn]} { error "$dir/train.txt: no column $tn" }
        set tc [train::crossings $t [dict get $w $tn] $vm]
        set fineonly [expr {$i > 0 && [dict get [lindex $sched [expr {$i - 1}]] code] == [dict get $p code]}]
        # its own edges at its tap: the first after its IN edge and (a code change) after the change
        set from [expr {$fineonly ? [dict get $p in_f] : max($w0, [dict get $p in_f])}]
        set after [lmap c $tc { expr {[lindex $c 0] > $from ? $c : [continue]} }]
        set ff [lsearch -inline -index 1 $after fall]; set fr [lsearch -inline -index 1 $after rise]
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
                        set x [lmap c [train::crossings $t [dict get $w $col] $vm] { expr {[lindex $c 0] > $S - 0.05e-9 ? [lindex $c 0] : [continue]} }]
                        if {$x eq ""} { error "$dir: the change at [format %.4g $S] s (pulse [dict get $p i]) never moved select line [string toupper $ln]" }
                        if {[lindex $x 0] > [lindex $ff 0] - 0.05e-9} {
                            error "$dir: select line [string toupper $ln] crossed [format %.3g [expr {([lindex $x 0] - $S) * 1e9}]] ns after the change, when pulse [dict get $p i] was already at its tap (the select lines are slower than the probe found)"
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
            if {$of < [dict get $p in_f] || $or < [dict get $p in_r]} { lappend bad "OUT edge before its IN edge" }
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
