# blocks/dcdl/bench/pulses.tcl -- the 8-bit line's pulse trains: one transient carries a sequence of
# low pulses on IN, each read at OUT with its own coarse and fine code, the codes changed between
# pulses in the quiet window that the line's own timing (the probe, delay.probe.sp) predicts.  Sourced
# by the stimulus scripts of the delay, power and mc benches (bench/<bench>.stim.tcl, flow/sim.tcl).
#
# Why a train: the whole line is 4,084 transistors; a run costs ~8 s (schematic) / ~14 s (extracted)
# of one core per simulated ns whatever the line does (idle devices are evaluated at every step), so
# the simulated time is the cost.  A code measured on its own costs a DC point plus the pulse's whole
# trip; in a train it costs its pulse width plus the selector delay (the next pulse is launched so
# that it reaches its tap just after the code changes).
#
# The rules that keep every reading clean (measure-side checks: delay.measure.tcl):
#  - a code (or fine) change S_i+1 comes after pulse i has left OUT (both edges, upper bound E_i);
#  - going up (c_i+1 > c_i), pulse i must first be past tap c_i+1 or stopped by the gate of its last
#    enabled group (group h runs when n >= 8(h-1): code c runs taps 0 .. 8 floor(c/8) + 15), and when
#    the change opens groups, past that gate's input (else its low phase would leak through as a
#    runt); pulses launched earlier are further down the line, so they are past too;
#  - pulse i+1 reaches tap c_i+1 only after the select lines (and, when it must cross a newly opened
#    gate, the group enables) have settled: the settle times come from the probe; and, its code changed,
#    `wread` after the change at least (a reading is defined at that time after its change);
#  - a change of several Gray bits passes through any mix of old and new bits (pulses::between): no
#    pulse may be at any of those codes' taps while it settles (a run of the codes train
#    showed it: 1 -> 15 went through code 0 while the next pulse was at tap 0, a runt on OUT);
#  - IN stays high at least a quarter of a 160 MHz period between pulses, and every pulse is low as
#    long (the shortest low and high times of a 25-75 % input at the highest brief frequency): a
#    selector edge depends on how long its node sat still before (measured, tt schematic: a rising
#    edge after 0.78 ns low came 22 ps earlier than after 1.56 ns, and the fine stage's steps on it
#    shrank from 15 to 4-13 ps), so no train is packed tighter than the brief's input can be.
# Times: tap positions scale with the probe's tap between `lo` (arrival, early) and `hi` (clearing,
# late) factors; the measure step checks from the waveforms that every change did fall in its window.
namespace eval pulses {
    variable lo 0.95       ;# an arrival is predicted early: t0 + j*tap*lo
    variable hi 1.05       ;# a clearing is predicted late:  t0 + j*tap*hi (the measure step checks the windows)
    variable fstep 40e-12  ;# upper bound of a fine step (line.fine_step max is 28 ps)
    variable ramp 50e-12   ;# edge time of every PWL stimulus
    variable fsettle 0.6e-9 ;# FINE -> the fine stage's load rails (two inverters inside line_fine)
    variable margin 0.2e-9 ;# after an upper bound, before a change
    variable hmin [expr {0.25 / 160e6}]
    # a pulse read after a code change reaches its tap this long after the change at least: the falling
    # edge through a freshly switched node keeps slowing for ns (code 1 after 0 -> 1, tt schematic:
    # 1249.4 / 1251.9 / 1254.3 / 1255.7 / 1257.2 ps at 0.62 / 0.79 / 1.14 / 1.95 / 3.58 ns after the
    # change; the rising edge within 0.02 ps), so a reading is defined at a set time after its change,
    # here where it moves ~1.5 ps per ns (a third of a 160 MHz period: the loop reads the line about that
    # long after it changes a code)
    variable wread 2.0e-9
}

# Gray bits of step n, CODE[7] first
proc pulses::gray {n} {
    set g [expr {$n ^ ($n >> 1)}]
    lmap i {7 6 5 4 3 2 1 0} { expr {($g >> $i) & 1} }
}
# the net of tap j's output, as the schematic names it (line_oct instance xo<j/8>, net T<j%8>; the
# last tap of an oct drives the line-level net T<j>)
proc pulses::tapnet {j} { expr {$j % 8 == 7 ? "T$j" : "xo[expr {$j / 8}].T[expr {$j % 8}]"} }
# the ngspice vector of a DUT net (the bench instances the DUT as xdut, the flow's wrapper as xw)
proc pulses::vec {net} { return "v(xdut.xw.[string tolower $net])" }

# The line's timing from the probe's table p (delay.probe.sp): dict
#   delta  clk -> IN (s), t0  IN -> tap 0 (s), tap (s), sel  code-0 delay less t0 (s),
#   settle  CODE pins -> the slowest of the 16 select lines (s), gesettle  -> the group enables (s)
proc pulses::model {p} {
    set sel {}
    for {set j 0} {$j < 8} {incr j} { lappend sel ts$j tsb$j }
    foreach k [concat {tclk tin_f tin_r tout_f tout_r tt0_f tt0_r tt15_f tt15_r tsw tge2 tge22} $sel] {
        if {![dict exists $p $k]} { error "probe: no $k" }
    }
    set delta [expr {[dict get $p tin_f] - [dict get $p tclk] + $pulses::ramp / 2.0}]   ;# from the clk edge's start
    set t0 [expr {([dict get $p tt0_f] - [dict get $p tin_f] + [dict get $p tt0_r] - [dict get $p tin_r]) / 2.0}]
    set tap [expr {([dict get $p tt15_f] - [dict get $p tt0_f] + [dict get $p tt15_r] - [dict get $p tt0_r]) / 30.0}]
    set d0 [expr {([dict get $p tout_f] - [dict get $p tin_f] + [dict get $p tout_r] - [dict get $p tin_r]) / 2.0}]
    set settle [expr {[tcl::mathfunc::max {*}[lmap k $sel {dict get $p $k}]] - [dict get $p tsw]}]
    set ge [expr {max([dict get $p tge2], [dict get $p tge22]) - [dict get $p tsw]}]
    foreach {n v} [list delta $delta t0 $t0 tap $tap d0 $d0 settle $settle gesettle $ge] {
        if {$v <= 0 || $v > 20e-9} { error "probe: $n = $v s is not a delay of this line" }
    }
    set m [dict create delta $delta t0 $t0 tap $tap sel [expr {$d0 - $t0}] d0 $d0 \
        settle [expr {1.3 * $settle + 0.1e-9}] gesettle [expr {1.3 * $ge + 0.1e-9}]]
    # each level's own pair of select lines (level j takes CODE[7-j]): a change waits only for the
    # levels whose bit it flips (the extracted line at ss: S6 4.8 ns after the CODE pins, S0 0.5 ns)
    for {set j 0} {$j < 8} {incr j} {
        set v [expr {max([dict get $p ts$j], [dict get $p tsb$j]) - [dict get $p tsw]}]
        if {$v <= 0 || $v > 20e-9} { error "probe: select line pair $j: $v s is not a delay of this line" }
        dict set m settle$j [expr {1.3 * $v + 0.1e-9}]
    }
    return $m
}
# the settling of a code change a -> b: the slowest select-line pair among the levels whose Gray
# bit it flips (the model's overall `settle` when it holds no per-level figures)
proc pulses::settle_of {m a b} {
    if {![dict exists $m settle0]} { return [dict get $m settle] }
    set x [expr {($a ^ ($a >> 1)) ^ ($b ^ ($b >> 1))}]
    set st 0.0
    for {set i 0} {$i < 8} {incr i} { if {($x >> $i) & 1} { set st [expr {max($st, [dict get $m settle[expr {7 - $i}]])}] } }
    return $st
}
# predicted IN -> tap j (early / late) and IN -> OUT at code c, fine f (late)
proc pulses::t_lo {m j} { expr {[dict get $m t0] + $j * [dict get $m tap] * $pulses::lo} }
proc pulses::t_hi {m j} { expr {[dict get $m t0] * 1.05 + $j * [dict get $m tap] * $pulses::hi} }
proc pulses::d_hi {m c f} { expr {[pulses::t_hi $m $c] + 1.1 * [dict get $m sel] + $f * $pulses::fstep} }
# every code the line may pass through while the Gray bits change from a's to b's (one bit: a and b;
# several: any mix of old and new bits, as the select lines settle in any order)
proc pulses::between {a b} {
    set ga [expr {$a ^ ($a >> 1)}]; set gb [expr {$b ^ ($b >> 1)}]
    set x [expr {$ga ^ $gb}]
    set bits {}
    for {set i 0} {$i < 8} {incr i} { if {($x >> $i) & 1} { lappend bits $i } }
    set out {}
    for {set s 0} {$s < (1 << [llength $bits])} {incr s} {
        set g $ga
        foreach i $bits j [lsearch -all $bits *] { if {($s >> $j) & 1} { set g [expr {$g ^ (1 << $i)}] } }
        set n 0
        for {set i 7} {$i >= 0} {incr i -1} { set n [expr {$n | (((($n >> ($i + 1)) & 1) ^ (($g >> $i) & 1)) << $i)}] }
        lappend out $n
    }
    lsort -integer -unique $out
}
# the earliest launch >= Lmin of a pulse of width pw such that, for every tap j of taps, the pulse
# reaches j only after the change at S has settled or has left it (rising edge past) before S
proc pulses::launch {m Lmin S pw taps {st ""}} {
    variable margin
    set delta [dict get $m delta]
    if {$st eq ""} { set st [dict get $m settle] }
    set after {}; set before {}
    foreach j $taps {
        lappend after [expr {$S + $st - $delta - [pulses::t_lo $m $j]}]
        lappend before [expr {$S - $margin - $delta - $pw - [pulses::t_hi $m $j]}]
    }
    foreach L [lsort -real [concat [list $Lmin] [lmap a $after { expr {$a > $Lmin ? $a : [continue]} }]]] {
        set ok 1
        foreach a $after b $before { if {$L < $a && $L > $b} { set ok 0; break } }
        if {$ok} { return $L }
    }
    error "no launch time found (taps $taps)"
}
# Do pulse p (code pw role L) and one of the pulses `earlier` meet: the edges of either at a tap
# feeding an unselected input of the other's path within `sidew` of the other's edges at its own tap
# (a pulse read: roles other than wake; nominal times from the launch L, as if every pulse came from IN)
proc pulses::sideclash {m earlier p} {
    set tap [dict get $m tap]; set d [expr {[dict get $m delta] + [dict get $m t0]}]
    foreach o $earlier {
        foreach {r x} [list $p $o $o $p] {
            if {[dict get $r role] eq "wake"} continue
            set c [dict get $r code]
            set rt [list [expr {[dict get $r L] + $d + $c * $tap}] [expr {[dict get $r L] + $d + $c * $tap + [dict get $r pw]}]]
            foreach y [pulses::side $c] {
                # (a pulse runs up to its code's first gated tap only)
                if {$y >= [pulses::gate [dict get $x code]]} continue
                set xf [expr {[dict get $x L] + $d + $y * $tap}]
                foreach t1 [list $xf [expr {$xf + [dict get $x pw]}]] {
                    foreach t2 $rt { if {abs($t1 - $t2) < $pulses::sidew} { return 1 } }
                }
            }
        }
    }
    return 0
}
# the first gated tap of code c (the first tap of group floor(c/8) + 2), 256 when none is
proc pulses::gate {c} { expr {min(256, 8 * ($c / 8 + 2))} }

# Schedule a sequence: seq is a list of pulses {code fine pw ?role? ?period?}; init the code (and
# fine) the line holds at t = 0 (parked, IN high).  A pulse with a period is spaced: launched a whole
# number n >= 2 of periods after the pulse before (the least n that keeps every rule below), its
# change (if any) made exactly `wread` before its nominal arrival at its tap, so that everything the
# line saw before a reading is set by the rule alone (spacing).  Returns a list of dicts: code fine pw
# role L (clk falls) S (the change before it; -1 when none) E (its OUT rise, upper bound), plus the
# end time as the last element's `tstop`.
proc pulses::schedule {m seq init {initfine 0}} {
    variable margin; variable hmin; variable ramp
    set out {}
    set prev ""
    set delta [dict get $m delta]
    foreach p $seq {
        lassign $p c f pw role per
        if {$c < 0 || $c > 255 || $f < 0 || $f > 7} { error "pulse $p: code 0..255, fine 0..7" }
        if {$prev eq ""} {
            # from the parked line: the change first (if any), then the first pulse
            set S [expr {($c != $init || $f != $initfine) ? 0.1e-9 : -1}]
            set L [expr {max(0.3e-9, $S + [pulses::settle_of $m $init $c] - $delta - [pulses::t_lo $m $c])}]
            if {$S >= 0 && [pulses::gate $init] <= $c} {
                set L [expr {max($L, $S + [dict get $m gesettle] - $delta - [pulses::t_lo $m [expr {[pulses::gate $init] - 1}]])}]
            }
        } else {
            set pc [dict get $prev code]; set pL [dict get $prev L]; set ppw [dict get $prev pw]
            # the codes the line passes through on the way (several bits: any mix of them)
            set via [pulses::between $pc $c]
            set chi [tcl::mathfunc::max {*}$via]; set clo [tcl::mathfunc::min {*}$via]
            set clear {}
            lappend clear [dict get $prev E]
            set g [pulses::gate $pc]
            if {$chi > $pc} {
                lappend clear [expr {$pL + $delta + $ppw + [pulses::t_hi $m [expr {min($chi, $g - 1)}]] + 0.1e-9}]
            }
            set opens [expr {$c / 8 > $pc / 8 && $g < 256}]
            if {$opens} { lappend clear [expr {$pL + $delta + $ppw + [pulses::t_hi $m [expr {$g - 1}]] + 0.1e-9}] }
            set S [expr {[tcl::mathfunc::max {*}$clear] + $margin}]
            # the new pulse reaches its tap after the change has settled, and every other tap on the
            # way either after it too, or it has passed that tap entirely before the change
            # (a change of FINE alone: the pulse must reach the fine stage, past most of the selector)
            # (its own inverters settle FINE's loads: 0.6 ns allowed, the select lines' settling not waited for)
            set arr [expr {[pulses::t_lo $m $c] + ($c == $pc ? 0.5 * [dict get $m sel] : 0.0)}]
            set st [expr {$c == $pc ? $pulses::fsettle : [pulses::settle_of $m $pc $c]}]
            set Lmin [expr {max($pL + $ppw + max($hmin, $ppw), $S + $st - $delta - $arr)}]
            # (wread is the reading's definition, not a bound: the nominal arrival, not the early one)
            if {$c != $pc} { set Lmin [expr {max($Lmin, $S + $pulses::wread - $delta - [dict get $m t0] - $c * [dict get $m tap])}] }
            if {$opens && $c >= $g} {
                set Lmin [expr {max($Lmin, $S + [dict get $m gesettle] - $delta - [pulses::t_lo $m [expr {$g - 1}]])}]
            }
            if {$per ne ""} {
                lassign [pulses::spaced $m $prev $c $f $pw $role $per $S $st $arr $opens $g $via] L S
            } else {
                set L [pulses::launch $m $Lmin $S $pw [lsearch -all -inline -not -exact $via $c] $st]
                # later while its edges and an earlier pulse's meet at a tap feeding an unselected input of
                # the other's path (they would meet at that input's node of the tree: a pulse trailing the
                # root move's reading by ~33 taps crossed tap 96 of path 127 as it did, 2.9 ps on its fall)
                set tries 0
                while {[pulses::sideclash $m $out [dict create code $c pw $pw role $role L $L]]} {
                    if {[incr tries] > 400} { error "pulse $role at code $c: no launch clear of the unselected inputs of the paths read" }
                    set L [pulses::launch $m [expr {$L + 0.05e-9}] $S $pw [lsearch -all -inline -not -exact $via $c] $st]
                }
            }
        }
        set E [expr {$L + $delta + $pw + [pulses::d_hi $m $c $f] + $ramp}]
        set prev [dict create code $c fine $f pw $pw role $role L $L S $S E $E]
        lappend out $prev
    }
    lset out end [dict set prev tstop [expr {[dict get $prev E] + 0.3e-9}]]
    return $out
}

# A spaced pulse (pulses::schedule): the least n >= 2 for which the launch L = pL + n * per keeps the
# rules of an ordinary launch: the change S (made `wread` before the pulse's nominal arrival at its
# tap, earlier only where the settling needs it; with code and fine unchanged S is Smin, the
# window's start) after the pulse before has cleared
# (Smin, the earliest change pulses::schedule found), the pulse at every tap the change may select only after the settling, IN
# high at least as long as the pulse before was low, no meeting at an unselected input.  The pulse
# before's edges at the taps it shares with this one then came exactly n periods earlier whatever the
# line's timing: the falling edge through a stretch of the line depends on how long it sat still
# before (tt schematic: the root move's code-127 fall moved 1.3 ps, its 128 fall 0.9 ps the other
# way, between two trains that spaced them differently; spaced 12.0, 12.5 and 13 ns both moved by
# 0.35 ps a ns, their difference, the step, by under 0.05 ps).  Returns {L S}.
proc pulses::spaced {m prev c f pw role per Smin st arr opens g via} {
    variable hmin; variable wread
    set delta [dict get $m delta]
    set pc [dict get $prev code]; set pf [dict get $prev fine]; set pL [dict get $prev L]; set ppw [dict get $prev pw]
    if {$per <= 0} { error "pulse $role: spacing period $per" }
    upvar 1 out out
    for {set n 2} {$n <= 12} {incr n} {
        set L [expr {$pL + $n * $per}]
        if {$L < $pL + $ppw + max($hmin, $ppw)} continue
        # (no change: S stays the window's start, as in an ordinary launch)
        set S $Smin
        if {$c != $pc || $f != $pf} {
            # `wread` before its nominal arrival, earlier where the early arrival at the lowest tap
            # the change may select asks for the settling first (a long line: lo's 5 % of the trip)
            set S [expr {min($L + $delta + [dict get $m t0] + $c * [dict get $m tap] - $wread, $L + $delta + [pulses::t_lo $m [tcl::mathfunc::min {*}$via]] - $st)}]
            if {$opens && $c >= $g} { set S [expr {min($S, $L + $delta + [pulses::t_lo $m [expr {$g - 1}]] - [dict get $m gesettle])}] }
            if {$S < $Smin} continue
        }
        if {$L < $S + $st - $delta - $arr} continue
        if {$c != $pc && [pulses::launch $m $L $S $pw [lsearch -all -inline -not -exact $via $c] $st] != $L} continue
        if {[pulses::sideclash $m $out [dict create code $c pw $pw role $role L $L]]} continue
        return [list $L $S]
    }
    error "pulse $role at code $c: no launch 2 to 12 periods of [format %.4g [expr {$per * 1e9}]] ns after the pulse before keeps the rules"
}

# ---- pulses already inside the line at t = 0 -------------------------------------------------------
# At any instant a pulse that has entered the line is a stretch of low tap outputs, taps [ar, af), the
# rest at their parked level (high).  ngspice's .ic holds two nodes per pulse through the DC point
# (T<af> high, T<ar> low: the taps between follow from them) and lets them go at t = 0: the falling
# edge starts at tap af, the rising one at tap ar.  From the third tap on they run as a pulse launched
# from IN does (measured on the schematic at tt against one pulse from IN: every tap's delay within
# 0.07 ps, both edges; the chain's seams check it in every run: delay.measure.tcl).  So a run need not
# simulate a pulse's trip to where it is read: the chain's 256 taps are timed by seven pulses at once,
# one per segment, and a train read near tap 128 starts there.
namespace eval pulses {
    variable discard 4     ;# taps after an injected edge's start before a tap of it is read
    variable overlap 2     ;# taps a segment's pulse is also read in the next segment (its seam)
    # the chain part's segments: segment s = taps bounds(s) .. bounds(s+1)-1.  Staggered, each start a
    # different tap of its oct: the injected pulses travel together, and with equal 32-tap segments
    # they all crossed the octs' and columns' hops at the same instants (extracted, tt and ss: seams of
    # 1.5-2.4 ps at taps 192 and 224, against 0.3 ps elsewhere and on the schematic); the last seam
    # (the last segment's first taps) kept off tap 224, where the column hop still read 0.56 ps extracted at tt
    # Six segments since the line redesign (issue 14): a segment must hold a pulse of a quarter of a
    # 160 MHz period with its seams (npw + discard + overlap + 3 taps: 33 taps at the 65 ps tap of ff),
    # and the pulses behind the chain pulse, which run on to the line's end in step with it, must keep
    # `sidew` from its edges at the taps feeding path 255's unselected inputs: with seven or eight
    # segments no bounds kept both at every tap from 60 to 250 ps (searched; tests/t_line.tcl
    # line.segments_layout holds the timings).  Starts 0 7 2 6 0 3 of their octs.
    variable bounds {0 31 66 102 152 203 256}
    variable sidew 0.25e-9 ;# no other pulse's edge at a tap feeding an unselected input of a read pulse's path this near its edges at its tap
}
# the injected pulse of the chain part: falling edge at tap af, rising at af - npw; L is the clk fall
# that would have put its falling edge there at t = 0 (< 0: the order pulses reach a tap in)
# the taps feeding the unselected inputs along path c: level l's other input carries the tap whose
# Gray word differs from c's in CODE[7-l] alone
proc pulses::side {c} {
    set g [expr {$c ^ ($c >> 1)}]
    set out {}
    for {set i 7} {$i >= 0} {incr i -1} {
        set h [expr {$g ^ (1 << $i)}]
        # the step whose Gray word is h: prefix xor of h's bits from the top
        set n 0
        for {set b 7} {$b >= 0} {incr b -1} { set n [expr {$n | (((($n >> ($b + 1)) & 1) ^ (($h >> $b) & 1)) << $b)}] }
        lappend out $n
    }
    return $out
}
# the times (s, nominal tap) pulse p's falling and rising edges cross tap x (none before it starts)
proc pulses::crossings_at {m p x} {
    set tap [dict get $m tap]
    if {[dict get $p af] < 0} {
        set tf [expr {[dict get $p L] + [dict get $m delta] + [dict get $m t0] + $x * $tap}]
        return [list $tf [expr {$tf + [dict get $p pw]}]]
    }
    lmap a [list [dict get $p af] [dict get $p ar]] { expr {$x >= $a ? ($x - $a + 0.5) * $tap : [continue]} }
}
proc pulses::injected {m code af npw role} {
    if {$af - $npw < 1 || $af > 255} { error "an injected pulse must lie inside the line (taps [expr {$af - $npw}] .. $af)" }
    set tap [dict get $m tap]
    set L [expr {-([dict get $m delta] + [dict get $m t0] + $af * $tap)}]
    dict create code $code fine 0 pw [expr {$npw * $tap}] role $role L $L S -1 af $af ar [expr {$af - $npw}] \
        E [expr {($code - $af + $npw) * $tap * $pulses::hi + $tap + 1.1 * [dict get $m sel] + $pulses::ramp}]
}
# the chain part: parked at 255, every group running; segment s (taps bounds(s) .. bounds(s+1)-1) is
# timed by its own pulse, injected `discard` taps before it (segment 0's comes from IN: the run's one
# natural pulse), each read on into the next segment for `overlap` taps (the seam check); ahead of
# the last segment's pulse another (`wake`) goes through OUT first, so that the last segment's reaches OUT on a path
# already used (the first edges through a path after the line sat parked are slower).  Returns the
# list of pulses (seg0 .. seg<n-2>, chain = the last segment's, wake) with `tstop` on the last.
proc pulses::segments {m pw} {
    variable discard; variable overlap; variable bounds
    set tap [dict get $m tap]
    set npw [expr {max(3, int(round($pw / $tap)))}]
    # (segment 0 is read on the pulse from IN: the next one's stretch need only lie inside the line)
    set ns [expr {[llength $bounds] - 1}]   ;# segments; the last is the chain pulse's
    if {[lindex $bounds 1] - $discard - $npw < 1} { error "a pulse of $npw taps does not fit ahead of segment 1's start" }
    for {set s 2} {$s < $ns} {incr s} {
        set len [expr {[lindex $bounds $s] - [lindex $bounds [expr {$s - 1}]]}]
        if {$npw + $discard + $overlap + 3 > $len} {
            error "a pulse of $npw taps ([format %.3g [expr {$pw * 1e9}]] ns at [format %.4g [expr {$tap * 1e12}]] ps a tap) does not fit the $len-tap segment [expr {$s - 1}] with its seams"
        }
    }
    set L0 0.3e-9
    set out [list [dict create code 255 fine 0 pw $pw role seg0 L $L0 S -1 af -1 ar -1 \
        E [expr {$L0 + [pulses::d_hi $m 255 0] + $pw + $pulses::ramp}]]]
    for {set s 1} {$s < $ns - 1} {incr s} {
        lappend out [pulses::injected $m 255 [expr {[lindex $bounds $s] - $discard}] $npw seg$s]
    }
    # the last segment's pulse (the chain pulse, read on through OUT) and the wake pulse ahead of it, as wide,
    # as far ahead as the line's end leaves room for (a high time under a pulse width would move the
    # chain pulse's falling edge: pulses.tcl hmin).  The chain pulse starts `back` taps further back
    # than the others' `discard`, the fewest that keep every other pulse's edges at the taps feeding
    # the unselected inputs of path 255 `sidew` away from its own edges at tap 255: with the segments
    # all alike, segments 3, 5 and 6 crossed taps 128, 192 and 224 0.12 ns after it crossed tap 255,
    # and its tap 255 -> OUT read 13 ps slower rising, 7 ps falling (tt schematic)
    set side [pulses::side 255]
    for {set back 0} {1} {incr back} {
        set a7 [expr {[lindex $bounds $ns-1] - $discard - $back}]
        if {$a7 - $npw <= [lindex $bounds $ns-2] - $discard + 1} { error "no place for the last segment's pulse clear of the unselected inputs of path 255" }
        set gap [expr {min($npw, 255 - $a7 - $npw)}]
        if {$gap < 0.85 * $npw} { error "no room for a wake pulse of $npw taps ahead of the last segment's" }
        set chain [pulses::injected $m 255 $a7 $npw chain]
        set wake [pulses::injected $m 255 [expr {$a7 + $gap + $npw}] $npw wake]
        set mine [list [expr {(255 - $a7 + 0.5) * $tap}] [expr {(255 - $a7 + $npw + 0.5) * $tap}]]
        set clash 0
        foreach p [concat $out [list $wake]] {
            foreach x $side {
                foreach t1 [pulses::crossings_at $m $p $x] {
                    foreach t2 $mine { if {abs($t1 - $t2) < $pulses::sidew} { set clash 1 } }
                }
            }
        }
        if {!$clash} break
    }
    lappend out $chain $wake
    # the end: every segment's pulse past its seam (both edges), the last segment's pulse out of OUT
    set t1 [expr {$L0 + [pulses::t_hi $m [expr {[lindex $bounds 1] + $overlap}]] + [dict get $m delta] + $pw}]
    set t2 0.0
    for {set s 1} {$s < $ns - 1} {incr s} {
        set len [expr {[lindex $bounds [expr {$s + 1}]] - [lindex $bounds $s]}]
        set t2 [expr {max($t2, ($len + $discard + $overlap + $npw) * $tap * $pulses::hi + $tap)}]
    }
    set t3 [dict get [lindex $out $ns-1] E]
    set last [lindex $out end]
    dict set last tstop [expr {max($t1, $t2, $t3) + 0.3e-9}]
    lset out end $last
    return $out
}
# fast-forward a schedule (pulses::schedule, parked at its first pulse's code): start the run at the
# latest instant `at` at which the first pulse is still `discard` taps short of its own tap; every pulse
# launched by then and wholly inside the line is injected there (af, ar), the others are launched from
# IN as scheduled; every time moves by -at.  A pulse half-way into the line at `at` pulls `at` back.
proc pulses::fastforward {m sched} {
    variable discard
    set tap [dict get $m tap]; set delta [dict get $m delta]; set t0 [dict get $m t0]
    set p1 [lindex $sched 0]
    if {[dict get $p1 S] >= 0} { error "fast-forward: the line must be parked at the first pulse's code" }
    set at [expr {[dict get $p1 L] + $delta + $t0 + ([dict get $p1 code] - $discard) * $tap * $pulses::lo}]
    while {1} {
        set redo 0
        foreach p $sched {
            set L [dict get $p L]
            set af [expr {int(floor(($at - $L - $delta - $t0) / $tap))}]
            set npw [expr {int(round([dict get $p pw] / $tap))}]
            if {$af - $npw >= 1} continue
            # (1 fs: at = L - 0.3 ns read back as short of L by rounding looped for ever)
            if {$L >= $at + 0.3e-9 - 1e-15} continue
            set at [expr {$L - 0.3e-9}]; set redo 1; break
        }
        if {!$redo} break
    }
    # (nothing to skip: a lock code too low to start a pulse inside the line; every pulse from IN)
    if {$at <= 0} { return [lmap p $sched { dict merge $p {af -1 ar -1} }] }
    set out {}
    foreach p $sched {
        set L [dict get $p L]
        set af [expr {int(floor(($at - $L - $delta - $t0) / $tap))}]
        set npw [expr {int(round([dict get $p pw] / $tap))}]
        foreach k {L E} { dict set p $k [expr {[dict get $p $k] - $at}] }
        if {[dict get $p S] >= 0} {
            dict set p S [expr {[dict get $p S] - $at}]
            if {[dict get $p S] < 0.1e-9} { error "fast-forward: a code change before the run's start" }
        }
        if {$af - $npw >= 1} {
            dict set p af $af; dict set p ar [expr {$af - $npw}]
            dict set p L [expr {-($delta + $t0 + $af * $tap)}]
        } else { dict set p af -1; dict set p ar -1 }
        lappend out $p
    }
    set last [lindex $out end]
    lset out end [dict set last tstop [expr {[dict get $last tstop] - $at}]]
    return $out
}
# the .ic line of the injected pulses of a schedule (af >= 0); two pulses never share a held node
proc pulses::ics {sched vdd} {
    set ic {}; set held {}
    foreach p $sched {
        if {![dict exists $p af] || [dict get $p af] < 0} continue
        foreach {j v} [list [dict get $p af] $vdd [dict get $p ar] 0] {
            if {$j in $held} { error "two injected pulses hold tap $j" }
            lappend held $j
            lappend ic "[pulses::vec [pulses::tapnet $j]]=[format %.4g $v]"
        }
    }
    expr {[llength $ic] ? ".ic [join $ic { }]" : "* no pulse inside the line at t = 0"}
}

# SPICE sources of a schedule: clk (the bench drives IN through two kit inverters from node clk),
# g7..g0 (CODE[7..0]), f2..f0 (FINE[2..0]); vdd the supply value
proc pulses::sources {sched init initfine vdd} {
    variable ramp
    set fmt {%.6g}
    set clk [list 0 $vdd]
    foreach p $sched {
        if {[dict exists $p af] && [dict get $p af] >= 0} continue
        set L [dict get $p L]; set pw [dict get $p pw]
        lappend clk $L $vdd [expr {$L + $ramp}] 0 [expr {$L + $pw}] 0 [expr {$L + $pw + $ramp}] $vdd
    }
    set txt "Vclk clk 0 pwl([join [lmap x $clk {format $fmt $x}] { }])\n"
    set bits [pulses::gray $init]
    set fb [list [expr {($initfine >> 2) & 1}] [expr {($initfine >> 1) & 1}] [expr {$initfine & 1}]]
    set gw {}; set fw {}
    foreach b $bits i {7 6 5 4 3 2 1 0} { dict set gw $i [list 0 [expr {$b * $vdd}]] }
    foreach b $fb i {2 1 0} { dict set fw $i [list 0 [expr {$b * $vdd}]] }
    set cur $bits; set curf $fb
    foreach p $sched {
        set S [dict get $p S]
        if {$S < 0} continue
        set nb [pulses::gray [dict get $p code]]
        set f [dict get $p fine]
        set nf [list [expr {($f >> 2) & 1}] [expr {($f >> 1) & 1}] [expr {$f & 1}]]
        foreach o $cur n $nb i {7 6 5 4 3 2 1 0} {
            if {$o != $n} { dict lappend gw $i $S [expr {$o * $vdd}] [expr {$S + $ramp}] [expr {$n * $vdd}] }
        }
        foreach o $curf n $nf i {2 1 0} {
            if {$o != $n} { dict lappend fw $i $S [expr {$o * $vdd}] [expr {$S + $ramp}] [expr {$n * $vdd}] }
        }
        set cur $nb; set curf $nf
    }
    foreach i {7 6 5 4 3 2 1 0} { append txt "Vg$i g$i 0 pwl([join [lmap x [dict get $gw $i] {format $fmt $x}] { }])\n" }
    foreach i {2 1 0} { append txt "Vf$i f$i 0 pwl([join [lmap x [dict get $fw $i] {format $fmt $x}] { }])\n" }
    return $txt
}

# the schedule as a table (schedule.tsv in the run folder) for the measure step
proc pulses::write {sched m file} {
    set t "# pulse train of this run (blocks/dcdl/bench/pulses.tcl); times in s; probe model:"
    dict for {k v} $m { append t " $k=[format %.4g $v]" }
    append t "\ni\tcode\tfine\tpw\trole\tL\tS\tE\taf\tar\n"
    set i 0
    foreach p $sched {
        # af, ar: the taps an injected pulse starts from (-1: launched from IN)
        foreach k {af ar} { set $k [expr {[dict exists $p $k] ? [dict get $p $k] : -1}] }
        append t "[incr i]\t[dict get $p code]\t[dict get $p fine]\t[format %.6g [dict get $p pw]]\t[dict get $p role]\t[format %.6g [dict get $p L]]\t[format %.6g [dict get $p S]]\t[format %.6g [dict get $p E]]\t$af\t$ar\n"
    }
    zidal::write_file $file $t
}
# read it back: list of dicts (i code fine pw role L S E)
proc pulses::read {file} {
    if {![file readable $file]} { error "no pulse schedule $file" }
    set rows [zidal::read_tsv $file]
    if {![llength $rows]} { error "$file: no pulse" }
    foreach r $rows {
        foreach k {i code fine pw role L S E af ar} {
            if {![dict exists $r $k]} { error "$file: no column $k" }
        }
    }
    return $rows
}
# the 160 MHz lock code at the model's timing: the code whose delay is half that period
proc pulses::lock {m f} { expr {max(0, min(254, int(round((0.5 / $f - [dict get $m d0]) / [dict get $m tap]))))} }
