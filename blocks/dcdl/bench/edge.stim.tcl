# dcdl independent deck (edge.spice), its stimulus.  Written apart from the delay bench: pulses.tcl and
# train.tcl are not sourced and none of their procs is used; the Gray code comes from its own table
# (built by reflection), the probe's table (delay.probe.sp, '* PROBE: delay') is read with its own
# arithmetic, and the pulses are placed by its own rule, laid out otherwise:
#   taps: parked at 255; six segments (boundaries 0 32 65 100 149 202 256), segment 0 timed by a
#         pulse from IN, each other by a pulse injected (.ic) 3 taps before it and read 2 taps on into
#         the next one; a pulse injected near the line's end, a quarter period ahead of the last one,
#         passes OUT first so that path 255 is not read cold;
#   mid:  parked at 127; 127 (not read: a path's first use after the line sat parked is slower), 127,
#         128 (warm, not read), 128, every pulse from IN a whole number of 160 MHz periods after the
#         one before (stim::spaced);
#   low:  parked at 255; 0 (not read), fine 1..7, fine 0, then code 1 and the moves around the
#         160 MHz lock code k (k-1, k, k+1), every pulse launched from IN.
# Every pulse is T/4 low (T = 1/160 MHz), IN high at least T/4 between pulses.
# A pulse injected with .ic holds two nodes through the DC point: T<af> high and T<ar> low (the taps
# ar..af-1 low between); released at t = 0 its falling edge starts at tap af, its rising one at ar.
# Each part writes edge.sched (one Tcl list a line: 'model ...', then 'pulse ...' per pulse) for
# edge.measure.tcl, which checks from the waveforms that every change fell where this rule put it.
namespace eval stim {
    variable fclk 160e6      ;# the lock code's frequency
    variable pwf 0.25        ;# every pulse's low time, in periods of fclk
    variable ramp 50e-12     ;# edge time of every PWL source (the probe's clk has the same)
    variable etap 0.02       ;# relative uncertainty of a trip along the taps (the probe's taps 0..15)
    variable esel 0.05       ;# relative uncertainty of a trip through the selector and fine stage
    variable eabs 50e-12     ;# absolute uncertainty on every predicted time
    variable quiet 0.05e-9   ;# after a predicted clearing (already an upper bound), before a change
    variable fset 0.6e-9     ;# FINE pins -> the fine stage's load rails settled
    variable ffrac 0.7       ;# the fine stage's input lies at least this share of the selector delay on
    variable fmax 25e-12     ;# upper bound of one fine step (line.fine_step is 15-18 ps at tt)
    # taps part: segment boundaries; an injected pulse's falling edge runs as one from IN from its
    # third tap on (its first step is ~1 ps short, then within 0.06 ps: measured on the schematic at tt
    # against one pulse from IN through all 256 taps): each segment's pulse starts `skip` taps before it
    # and is joined to the one before over the taps af+2 .. B+over-1.  A tap that sat low inside an
    # injected pulse at t = 0, or that a pulse crossed before, reads a later falling edge up to 0.5 ps
    # off (-0.06 ps a tap on average): narrow pulses (T/8, as the trains') keep those taps few.  The
    # boundaries also keep every other pulse off the taps that feed the unselected inputs of path 255
    # (0 128 192 224 240 248 252 254) while the last segment's pulse crosses the selector (a pulse there
    # moved its tap 255 -> OUT by 10 ps: measured); stim::taps checks it.
    # Six segments, as many as the delay bench's (the last one's pulse set back from its start as far
    # as keeps the pulses behind it clear of path 255's unselected inputs: stim::taps): a tap that sat low inside an injected pulse at
    # t = 0 reads its next fall ~0.08 ps sooner than a parked one, so the composed IN -> tap 255 fall
    # depends on how many pulses are injected (1.1 ps a segment: 8-11 ps under one pulse from IN
    # through the parked line, tt schematic); both benches read the line with the same count.
    variable bounds {0 32 65 100 149 202 256}
    variable skip 3
    variable over 2
    variable after 2.0e-9    ;# a pulse read after a code change is at its tap this long after the change at least (the delay bench's definition: a freshly switched node's falling edge keeps slowing for ns)
    variable sidew 0.22e-9   ;# a reading's edges this far (+ 2 % of the time between) from any other pulse's at the taps feeding unselected inputs of its path
}

# ---- Gray code: a table by reflection (the list of 2^b codes, then the same list reversed with bit b set)
proc stim::table {} {
    set t {0}
    for {set b 0} {$b < 8} {incr b} {
        set up {}
        foreach g [lreverse $t] { lappend up [expr {$g | (1 << $b)}] }
        set t [concat $t $up]
    }
    return $t
}
# CODE[7] .. CODE[0] of step n, as 0/1 digits
proc stim::bits {n} {
    set g [lindex [stim::table] $n]
    split [format %08b $g] ""
}
# the steps the line passes through while its CODE pins go from step a's word to step b's: every mix of
# the old and new values of the pins that differ (they settle in any order)
proc stim::via {a b} {
    set t [stim::table]
    set ga [lindex $t $a]; set gb [lindex $t $b]
    set diff {}
    for {set i 0} {$i < 8} {incr i} { if {(($ga ^ $gb) >> $i) & 1} { lappend diff $i } }
    set out {}
    for {set m 0} {$m < (1 << [llength $diff])} {incr m} {
        set g $ga
        set k 0
        foreach i $diff { if {($m >> $k) & 1} { set g [expr {$g ^ (1 << $i)}] }; incr k }
        lappend out [lsearch -exact $t $g]
    }
    lsort -integer -unique $out
}
# the select-line levels a change moves (CODE[7-l] drives level l: S<l>, SB<l>)
proc stim::levels {a b} {
    set out {}
    foreach x [stim::bits $a] y [stim::bits $b] l {0 1 2 3 4 5 6 7} { if {$x != $y} { lappend out $l } }
    return $out
}
# the last running tap at step n (group h = taps 8h..8h+7 runs when n >= 8(h-1))
proc stim::last {n} { expr {min(255, 8 * ($n / 8) + 15)} }
# schematic net of tap j's output and its vector (xdut = the bench's DUT, xw = the flow's wrapper)
proc stim::net {j} {
    if {$j % 8 == 7} { return "t$j" }
    format "xo%d.t%d" [expr {$j / 8}] [expr {$j % 8}]
}
proc stim::vec {net} { return "v(xdut.xw.[string tolower $net])" }

# ---- the probe's table: the line's timing (s)
#   lat  clk -> IN (mid-level), t0  IN -> tap 0, tp  mean tap (taps 0..15), d0  IN -> OUT at code 0,
#   sel0 d0 - t0, sl<l>  CODE pin -> select lines of level l settled, ge  -> group enables
proc stim::timing {p} {
    set need {tclk tin_f tin_r tout_f tout_r tt0_f tt0_r tt15_f tt15_r tsw tge2 tge22 late}
    for {set l 0} {$l < 8} {incr l} { lappend need ts$l tsb$l }
    foreach k $need {
        if {![dict exists $p $k] || ![string is double -strict [dict get $p $k]]} { error "probe table: no number $k" }
        set $k [dict get $p $k]
    }
    if {$late > 0} { error "the probe's pulse was still in the line at its code change (late = $late s)" }
    set r [dict create lat [expr {$tin_f - $tclk}]]
    dict set r t0 [expr {(($tt0_f - $tin_f) + ($tt0_r - $tin_r)) / 2.0}]
    dict set r tp [expr {(($tt15_f - $tt0_f) + ($tt15_r - $tt0_r)) / 2.0 / 15.0}]
    dict set r d0 [expr {(($tout_f - $tin_f) + ($tout_r - $tin_r)) / 2.0}]
    dict set r sel0 [expr {[dict get $r d0] - [dict get $r t0]}]
    for {set l 0} {$l < 8} {incr l} {
        dict set r sl$l [expr {max([set ts$l], [set tsb$l]) - $tsw}]
    }
    dict set r ge [expr {max($tge2, $tge22) - $tsw}]
    dict for {k v} $r {
        if {!($v > 0 && $v < 20e-9)} { error "probe table: $k = $v s is not a time of this line" }
    }
    return $r
}
# the 160 MHz lock code: the step whose delay at the probe's timing is half the period, round((T/2 - d0)/tap)
proc stim::lock {tm} {
    variable fclk
    set x [expr {(0.5 / $fclk - [dict get $tm d0]) / [dict get $tm tp]}]
    set k [expr {int(floor($x + 0.5))}]
    expr {$k < 0 ? 0 : ($k > 254 ? 254 : $k)}
}
# predicted bounds of a trip of xt along the taps and xs through the selector
proc stim::lo {xt {xs 0}} { expr {$xt * (1 - $stim::etap) + $xs * (1 - $stim::esel) - $stim::eabs} }
proc stim::hi {xt {xs 0}} { expr {$xt * (1 + $stim::etap) + $xs * (1 + $stim::esel) + $stim::eabs} }
# settling after a change of the levels `lv` (the slowest of their select lines, 1.5x, + 0.15 ns)
proc stim::settle {tm lv} {
    set s 0.0
    foreach l $lv { set s [expr {max($s, [dict get $tm sl$l])}] }
    expr {1.5 * $s + 0.15e-9}
}

# ---- the sequences: {code fine role}
proc stim::lowseq {k set} {
    set seq [list {0 0 wake}]
    foreach f {1 2 3 4 5 6 7} { lappend seq [list 0 $f f$f] }
    lappend seq {0 0 c0}
    # then 1 15 16 (the group boundary) and k-1 k k+1, the head of the lock moves that the list already
    # ends with not repeated, each code's first reading c<code>, a later one `again` (the delay bench
    # moves back to k after k+1 too: that reading gives no figure, and the move is k -> k+1's node
    # switched back; left out for its 3.5 ns)
    set head {1 15 16}
    set moves {}
    foreach c [list [expr {$k - 1}] $k [expr {$k + 1}]] { if {$c >= 0} { lappend moves $c } }
    # n: how many of the moves the list already ends with
    set n 0
    for {set m [llength $moves]} {$m >= 1} {incr m -1} {
        if {[lrange $head end-[expr {$m - 1}] end] eq [lrange $moves 0 [expr {$m - 1}]]} { set n $m; break }
    }
    # and the phase move's far ends k+15, k-15 (line.pw_move, against k)
    set far [list [expr {min(255, $k + 15)}] [expr {max(0, $k - 15)}]]
    set read {0}
    foreach c [concat $head [lrange $moves $n end] $far] {
        lappend seq [list $c 0 [expr {$c in $read ? "again" : "c$c"}]]
        lappend read $c
    }
    return $seq
}

# the earliest change after pulse prev (from IN, launched at F, low W, at code cp): it has left OUT
# (E) and every tap the change may select that the old code runs (via), and when the change opens
# groups the old running line's last tap, then `quiet` more (low and spaced place their changes so)
proc stim::clear {prev cp via opens W t0 tp} {
    variable quiet
    set Fp [dict get $prev F]
    set clear [list [dict get $prev E]]
    foreach v $via {
        if {$v <= [stim::last $cp]} { lappend clear [expr {$Fp + $W + 0.02e-9 + [stim::hi [expr {$t0 + $v * $tp}]]}] }
    }
    if {$opens} { lappend clear [expr {$Fp + $W + 0.02e-9 + [stim::hi [expr {$t0 + [stim::last $cp] * $tp}]]}] }
    expr {[tcl::mathfunc::max {*}$clear] + $quiet}
}

# low: pulses from IN.  F the IN fall (mid-level), S the change before it (-1: none), E its rising edge
# surely gone from OUT.  A change waits for the pulse before to have left OUT and every tap the line
# may select while the pins settle (and, when groups open, the last tap of the old running line);
# the next pulse reaches the lowest of those taps (or, FINE alone changing, the fine stage) only after
# the settling; IN stays high at least as long as the pulse before was low.
proc stim::low {tm seq init W} {
    variable ramp; variable quiet; variable fset; variable ffrac; variable fmax
    set t0 [dict get $tm t0]; set tp [dict get $tm tp]; set sel0 [dict get $tm sel0]
    set rows {}
    set cp $init; set fp 0; set prev ""
    foreach q $seq {
        lassign $q c f role
        set S -1; set F [expr {0.35e-9 + $ramp / 2 + [dict get $tm lat]}]
        set via [expr {$c != $cp ? [stim::via $cp $c] : {}}]
        set lv [stim::levels $cp $c]
        set opens [expr {[stim::last $c] > [stim::last $cp]}]
        if {$prev eq ""} {
            if {$c != $cp || $f != $fp} { set S 0.1e-9 }
        } else {
            set Fp [dict get $prev F]
            set S [stim::clear $prev $cp $via $opens $W $t0 $tp]
            set F [expr {max($F, $Fp + 2 * $W)}]
        }
        if {$S >= 0 && $c != $cp} {
            set vmin [tcl::mathfunc::min {*}$via]
            set F [expr {max($F, $S + [stim::settle $tm $lv] - [stim::lo [expr {$t0 + $vmin * $tp}]])}]
            # a reading after a code change: at its tap `after` past the change at least
            # (the definition of the reading, not a bound: its nominal arrival)
            set F [expr {max($F, $S + $stim::after - ($t0 + $c * $tp))}]
            if {$opens && $c > [stim::last $cp]} {
                set F [expr {max($F, $S + 1.5 * [dict get $tm ge] + 0.15e-9 - [stim::lo [expr {$t0 + ([stim::last $cp] + 1) * $tp}]])}]
            }
        }
        if {$S >= 0 && $f != $fp} {
            set F [expr {max($F, $S + $fset - [stim::lo [expr {$t0 + $c * $tp}] [expr {$ffrac * $sel0}]])}]
        }
        # a reading: no pulse before it at a tap feeding an unselected input of its path within
        # `sidew` (+ 2 % of the taps between) of its own edges at its tap (they would meet at that node)
        if {$role ni {wake again}} {
            set forbid {}
            foreach q $rows {
                foreach x [stim::side $c] {
                    if {$x > [stim::last [dict get $q code]]} continue
                    set w [expr {$stim::sidew + 0.02 * abs($x - $c) * $tp}]
                    foreach tq [list [expr {[dict get $q F] + $t0 + $x * $tp}] [expr {[dict get $q F] + $W + $t0 + $x * $tp}]] {
                        foreach d [list 0 $W] {
                            set a [expr {$tq - $t0 - $c * $tp - $d}]
                            lappend forbid [list [expr {$a - $w}] [expr {$a + $w}]]
                        }
                    }
                }
            }
            set moved 1
            while {$moved} {
                set moved 0
                foreach iv $forbid {
                    if {$F > [lindex $iv 0] && $F < [lindex $iv 1]} { set F [lindex $iv 1]; set moved 1 }
                }
            }
        }
        set E [expr {$F + $W + 0.02e-9 + [stim::hi [expr {$t0 + $c * $tp}] [expr {$sel0 + $f * $fmax}]]}]
        set prev [dict create code $c fine $f role $role F $F S $S E $E W $W af -1 ar -1 \
            via $via lv $lv gate [expr {$opens ? [stim::last $cp] : -1}] \
            tapf [expr {$F + $t0 + $c * $tp}] tapr [expr {$F + $W + $t0 + $c * $tp}]]
        lappend rows $prev
        set cp $c; set fp $f
    }
    list $rows [expr {[dict get $prev E] + 0.2e-9}]
}

# mid: the root move, every pulse from IN and spaced: each a whole number n >= 2 of fclk periods
# after the one before (the least n that keeps the rules of `low`: the change after the pulse before
# has left OUT and the taps the change may select, the pulse reaching those taps after the settling,
# no meeting at an unselected input: stim::midclash, both ways), a change `after` before the pulse's nominal arrival at its tap
# (earlier only where the settling at the lowest selectable tap needs it).  So each reading follows a
# pulse through the same taps and path n periods before it, whatever this deck's timing is: a
# stretch's falling edge depends on how long it sat still (placed by each deck's own packing, the
# two decks' code-127 and code-128 falls differed 1.3 and 0.9 ps, the 127 -> 128 step 2.2 ps).
proc stim::spaced {tm seq init W} {
    variable ramp; variable quiet; variable fclk
    set t0 [dict get $tm t0]; set tp [dict get $tm tp]; set sel0 [dict get $tm sel0]
    set T [expr {1.0 / $fclk}]
    set rows {}; set cp $init; set prev ""
    foreach q $seq {
        lassign $q c f role
        if {$f != 0} { error "mid: fine 0 only" }
        set via [expr {$c != $cp ? [stim::via $cp $c] : {}}]
        set lv [stim::levels $cp $c]
        set opens [expr {[stim::last $c] > [stim::last $cp]}]
        if {$prev eq ""} {
            if {$c != $cp} { error "mid: the line must be parked at the first pulse's code" }
            set F [expr {0.35e-9 + $ramp / 2 + [dict get $tm lat]}]
            set S -1
        } else {
            set Fp [dict get $prev F]
            set Sc [stim::clear $prev $cp $via $opens $W $t0 $tp]
            set found 0
            for {set n 2} {$n <= 12} {incr n} {
                set F [expr {$Fp + $n * $T}]
                if {$F < $Fp + 2 * $W} continue
                set S $Sc
                if {$c != $cp} {
                    set vmin [tcl::mathfunc::min {*}$via]
                    set S [expr {min($F + $t0 + $c * $tp - $stim::after, $F + [stim::lo [expr {$t0 + $vmin * $tp}]] - [stim::settle $tm $lv])}]
                    if {$opens && $c > [stim::last $cp]} { error "mid: a pulse through a gate its own move opens" }
                    if {$S < $Sc} continue
                }
                if {[stim::midclash $rows [dict create code $c F $F W $W af -1 ar -1] $tp $t0]} continue
                set found 1; break
            }
            if {!$found} { error "mid: pulse $role at code $c: no spacing of 2 to 12 periods keeps the rules" }
        }
        set E [expr {$F + $W + 0.02e-9 + [stim::hi [expr {$t0 + $c * $tp}] $sel0]}]
        set prev [dict create code $c fine 0 role $role F $F S $S E $E W $W af -1 ar -1 \
            via $via lv $lv gate [expr {$opens ? [stim::last $cp] : -1}] \
            tapf [expr {$F + $t0 + $c * $tp}] tapr [expr {$F + $W + $t0 + $c * $tp}]]
        lappend rows $prev
        set cp $c
    }
    list $rows [expr {[dict get $prev E] + 0.2e-9}]
}
# mid: the times a pulse from IN (F, W) crosses tap x, falling then rising
proc stim::midat {p x tp t0} {
    set tf [expr {[dict get $p F] + $t0 + $x * $tp}]
    list $tf [expr {$tf + [dict get $p W]}]
}
# mid: does pulse q (code, F, W) meet one of `rows`, either's edges at a tap feeding an
# unselected input of the other's path within sidew (+ 2 % of the time between) of the other's edges
# at its own tap
proc stim::midclash {rows q tp t0} {
    set c [dict get $q code]
    foreach r $rows {
        set rc [dict get $r code]
        foreach {mine theirs xs} [list $q $r [stim::side $c] $r $q [stim::side $rc]] {
            set at [stim::midat $mine [dict get $mine code] $tp $t0]
            foreach x $xs {
                foreach t1 [stim::midat $theirs $x $tp $t0] {
                    foreach m $at {
                        if {abs($t1 - $m) < $stim::sidew + 0.02 * abs($t1 - $m)} { return 1 }
                    }
                }
            }
        }
    }
    return 0
}
# the taps feeding the unselected inputs along path c (level l's other input carries the tap whose
# Gray word differs from c's in CODE[7-l] alone)
proc stim::side {c} {
    set t [stim::table]
    set g [lindex $t $c]
    lmap b {7 6 5 4 3 2 1 0} { lsearch -exact $t [expr {$g ^ (1 << $b)}] }
}
# taps: the chain at 255, in segments (bounds); their pulses and the run's end (every segment's pulse
# read `over` taps into the next one, the last segment's out of OUT), a pulse injected near the line's
# end first through OUT
proc stim::taps {tm W} {
    variable bounds; variable skip; variable over; variable ramp
    set tp [dict get $tm tp]; set t0 [dict get $tm t0]; set sel0 [dict get $tm sel0]
    set npw [expr {int(round($W / $tp))}]
    set Wc [expr {$npw * $tp}]
    set F [expr {0.35e-9 + $ramp / 2 + [dict get $tm lat]}]
    set ns [expr {[llength $bounds] - 1}]
    set b1 [lindex $bounds 1]
    set rows [list [dict create code 255 fine 0 role seg0 F $F S -1 W $Wc af -1 ar -1 via {} lv {} gate -1 \
        E [expr {$F + $Wc + 0.02e-9 + [stim::hi [expr {$t0 + ($b1 + $over - 1) * $tp}]]}]]]
    for {set s 1} {$s < $ns - 1} {incr s} {
        set af [expr {[lindex $bounds $s] - $skip}]; set ar [expr {$af - $npw}]
        if {$ar <= [lindex $bounds [expr {$s - 1}]] + $over} { error "taps: segment [expr {$s - 1}] too short for the pulse of segment $s" }
        set E [stim::hi [expr {([lindex $bounds [expr {$s + 1}]] + $over - 1 - $ar + 0.5) * $tp}]]
        lappend rows [dict create code 255 fine 0 role seg$s F -1 S -1 W $Wc af $af ar $ar via {} lv {} gate -1 E $E]
    }
    # the last segment's pulse gives tap 255 -> OUT: no other pulse's edge at a tap feeding an
    # unselected input of path 255 within sidew (+ 2 % of the time between) of its edges at tap 255
    # (they would meet at that input's node of the tree).  The pulses behind it run on to the line's
    # end in step with it, so it starts `back` taps before its segment, the fewest that keep them
    # clear (and its seam with the segment before it inside both).
    set l [expr {$ns - 1}]
    set first $rows
    for {set back 0} {1} {incr back} {
        set af [expr {[lindex $bounds $l] - $skip - $back}]; set ar [expr {$af - $npw}]
        if {$ar <= [lindex $bounds [expr {$l - 1}]] + $over} { error "taps: no start for the last segment's pulse clear of path 255's unselected inputs" }
        set rows $first
        set last [dict create code 255 fine 0 role seg$l F -1 S -1 W $Wc af $af ar $ar via {} lv {} gate -1 \
            E [stim::hi [expr {(255 - $ar + 0.5) * $tp}] $sel0]]
        lappend rows $last
        # the pulse through OUT first: as long as the others, its rising edge `npw` taps (a quarter period)
        # ahead of the last segment's falling one, as in a train: path 255 -> OUT read after a 4-tap pulse
        # with 3.7 ns high between was 13 ps faster rising, 10 ps falling, than after this one (tt schematic)
        set waf [expr {min(255, $af + 2 * $npw)}]
        set war [expr {max($waf - $npw, $af + 2)}]
        if {$war - $af < $npw / 2} { error "taps: no room for the pulse through OUT ahead of $af (taps $war..$waf)" }
        lappend rows [dict create code 255 fine 0 role warm F -1 S -1 W [expr {($waf - $war) * $tp}] af $waf ar $war via {} lv {} gate -1 \
            E [stim::hi [expr {(255 - $war + 0.5) * $tp}] $sel0]]
        set end 0.0
        foreach r $rows { set end [expr {max($end, [dict get $r E])}] }
        set me [list [expr {(255 - $af + 0.5) * $tp}] [expr {(255 - $ar + 0.5) * $tp}]]
        set clash 0
        foreach r $rows {
            if {$r eq $last} continue
            foreach x [stim::side 255] {
                if {[dict get $r af] < 0} {
                    set ts [list [expr {$F + $t0 + $x * $tp}] [expr {$F + $Wc + $t0 + $x * $tp}]]
                } else {
                    set ts [lmap a [list [dict get $r af] [dict get $r ar]] { expr {$x >= $a ? ($x - $a + 0.5) * $tp : [continue]} }]
                }
                foreach t1 $ts {
                    if {$t1 > $end} continue
                    foreach m $me { if {abs($t1 - $m) < $stim::sidew + 0.02 * abs($t1 - $m)} { set clash 1 } }
                }
            }
        }
        if {!$clash} break
    }
    list $rows [expr {$end + 0.25e-9}]
}

proc stim::text {probe info part} {
    variable fclk; variable ramp
    set tm [stim::timing $probe]
    set vdd [dict get $info vdd]
    set k [stim::lock $tm]
    # every pulse a quarter of a 160 MHz period low, IN high at least as long between pulses (the
    # shortest low and high times of a 25-75 % input at 160 MHz): the fine stage's rising step, the
    # selector's pulse-width change and the rising delays depend on it (at T/8: rising fine range 50 %
    # of a tap instead of 90 %, selpw 5 ps lower, code-0 rise 5 ps faster; measured at tt)
    set W [expr {$stim::pwf / $fclk}]
    switch -- $part {
        taps { set init 255; lassign [stim::taps $tm $W] rows tstop }
        mid  { set init 127; lassign [stim::spaced $tm [list {127 0 wake} {127 0 c127} {128 0 warm} {128 0 c128}] 127 $W] rows tstop }
        low  { set init 255; lassign [stim::low $tm [stim::lowseq $k [dict get $info set]] 255 $W] rows tstop }
        default { error "no part '$part' (taps mid low)" }
    }
    # each pulse's side taps (those feeding the unselected inputs of its path): no other pulse may move
    # them while it crosses the selector (edge.measure.tcl checks it)
    set rows [lmap r $rows { dict set r side [stim::side [dict get $r code]] }]
    # the schedule, for the measure step
    set fh [open edge.sched w]
    puts $fh [list model {*}$tm lock $k part $part init $init tstop $tstop vdd $vdd bounds $stim::bounds skip $stim::skip over $stim::over]
    foreach r $rows { puts $fh [list pulse {*}$r] }
    close $fh
    # clk: IN = clk through two inverters; a pulse's clk edge starts ramp/2 + lat before its IN edge
    set pw [list 0 $vdd]
    foreach r $rows {
        if {[dict get $r F] < 0} continue
        set L [expr {[dict get $r F] - [dict get $tm lat] - $ramp / 2}]
        set Wr [dict get $r W]
        lappend pw $L $vdd [expr {$L + $ramp}] 0 [expr {$L + $Wr}] 0 [expr {$L + $Wr + $ramp}] $vdd
    }
    set src "Vclk clk 0 pwl([join [lmap x $pw {format %.6g $x}] { }])\n"
    # CODE (b7..b0) and FINE (fn2..fn0): each pin its own PWL, changed at S
    set cb [stim::bits $init]; set cf {0 0 0}
    for {set i 0} {$i < 8} {incr i} { set P(b$i) [list 0 [expr {[lindex $cb $i] * $vdd}]] }
    for {set i 0} {$i < 3} {incr i} { set P(f$i) [list 0 0] }
    foreach r $rows {
        set S [dict get $r S]
        if {$S < 0} continue
        set nb [stim::bits [dict get $r code]]
        set fv [dict get $r fine]
        set nf [list [expr {($fv >> 2) & 1}] [expr {($fv >> 1) & 1}] [expr {$fv & 1}]]
        for {set i 0} {$i < 8} {incr i} {
            if {[lindex $cb $i] != [lindex $nb $i]} { lappend P(b$i) $S [expr {[lindex $cb $i] * $vdd}] [expr {$S + $ramp}] [expr {[lindex $nb $i] * $vdd}] }
        }
        for {set i 0} {$i < 3} {incr i} {
            if {[lindex $cf $i] != [lindex $nf $i]} { lappend P(f$i) $S [expr {[lindex $cf $i] * $vdd}] [expr {$S + $ramp}] [expr {[lindex $nf $i] * $vdd}] }
        }
        set cb $nb; set cf $nf
    }
    # (list index 0 is CODE[7] / FINE[2])
    for {set i 0} {$i < 8} {incr i} { append src "Vb[expr {7 - $i}] b[expr {7 - $i}] 0 pwl([join [lmap x $P(b$i) {format %.6g $x}] { }])\n" }
    for {set i 0} {$i < 3} {incr i} { append src "Vfn[expr {2 - $i}] fn[expr {2 - $i}] 0 pwl([join [lmap x $P(f$i) {format %.6g $x}] { }])\n" }
    # injected pulses
    set ic {}
    foreach r $rows {
        if {[dict get $r af] < 0} continue
        lappend ic "[stim::vec [stim::net [dict get $r af]]]=[format %.4g $vdd]" "[stim::vec [stim::net [dict get $r ar]]]=0"
    }
    # what is written: IN OUT XREF Y; taps: every tap; mid, low: each pulse's tap, every tap its change
    # may select, the gate it opens, and the select lines
    set cols {v(in) v(out) v(xref) v(y)}
    set taps {}
    if {$part eq "taps"} {
        for {set j 0} {$j < 256} {incr j} { lappend taps $j }
    } else {
        foreach r $rows {
            foreach j [concat [dict get $r code] [dict get $r via] [expr {[dict get $r gate] >= 0 ? [dict get $r gate] : {}}] [dict get $r side]] {
                if {$j ni $taps} { lappend taps $j }
            }
        }
        for {set l 0} {$l < 8} {incr l} { lappend cols [stim::vec s$l] [stim::vec sb$l] }
    }
    foreach j [lsort -integer $taps] { lappend cols [stim::vec [stim::net $j]] }
    set wr "wrdata edge.txt [join $cols { }]\necho \"edge_${part}_pulses\t[llength $rows]\" > meas.txt"
    if {$part eq "low"} { append wr "\necho \"edge_lock\t$k\" >> meas.txt" }
    dict create STIM $src IC [expr {[llength $ic] ? ".ic [join $ic { }]" : "* (no pulse inside the line at t = 0)"}] \
        SAVE "save [join $cols { }]" TSTOP [format %.6g $tstop] WR $wr
}
