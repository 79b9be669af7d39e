# dcdl delay bench, its pulse trains (flow/sim.tcl sources this with the probe's table; see
# delay.spice for what each part measures, pulses.tcl for how a train is placed).
source [file join [file dirname [info script]] pulses.tcl]
namespace eval stim {}

# the four parts (run in parallel): {code fine pw role}; role names what the measure step takes from
# the pulse (the first pulse at a code is c<code>, a later one `again`, the first of a train `wake`:
# the first edges through a path of the selector after the line sat parked are slower than the same
# code's in a train (10-28 ps on the falling edge at code 0), so a figure never comes from them; what
# they differ by is reported)
#   chain: parked at 255; six pulses inside the line at t = 0, one per segment (pulses::segments)
#   root:  parked at 127; 127 (wake), 127, 128 (warm: no figure), 128: the root move, every pulse
#          from IN and spaced (pulses::schedule): a whole number n >= 2 of 160 MHz periods after the
#          one before, each change `wread` before its pulse's arrival, so each reading follows a pulse
#          through the same taps and path n periods before it.  Read as the first pulse through its
#          path, or placed by each deck's own packing, the code-127 fall differed 1.3 ps and the
#          code-128 fall 0.9 ps the other way between the two decks (the redesigned line at tt,
#          schematic: a stretch's falling edge depends on how long it sat still), 2.2 ps on the step
#   fine:  parked at 255, woken at 0 (the move 255 -> 0), fine 1..7, fine 0 again
#   codes: parked at 0 (255 -> 0 is the fine part's move), woken there, then codes 1, 15, 16 and the moves around the
#          lock code k (k-1, k, k+1, k: the part already in the list is not repeated)
# (fine and codes apart: together they were the longest run, 72 ns of the extracted line at ss)
# Every pulse is a quarter of a 160 MHz period long, IN high as long between them (the shortest low
# and high times of a 25-75 % input at the highest brief frequency: pulses.tcl hmin says why no
# shorter), so the selector's pulse-width change compares alike pulses at every code.
proc stim::trains {m {set short}} {
    set q [expr {0.25 / 160e6}]
    set k [pulses::lock $m 160e6]
    set T [expr {1.0 / 160e6}]
    set root [list [list 127 0 $q wake] [list 127 0 $q c127 $T] [list 128 0 $q warm $T] [list 128 0 $q c128 $T]]
    set fine [list [list 0 0 $q wake]]
    for {set f 1} {$f <= 7} {incr f} { lappend fine [list 0 $f $q f$f] }
    lappend fine [list 0 0 $q c0]
    set codes [list [list 0 0 $q wake]]
    # (15 -> 16: a group boundary, a move the glitch verdict must cover at every corner)
    set cl {1 15 16}
    set lk [lmap c [list [expr {$k - 1}] $k [expr {$k + 1}] $k] { expr {$c < 0 ? [continue] : $c} }]
    for {set n [llength $lk]} {$n > 0} {incr n -1} {
        if {[lrange $cl end-[expr {$n - 1}] end] eq [lrange $lk 0 [expr {$n - 1}]]} break
    }
    lappend cl {*}[lrange $lk $n end]
    set seen {0}
    foreach c $cl {
        lappend codes [list $c 0 $q [expr {$c in $seen ? "again" : "c$c"}]]
        lappend seen $c
    }
    dict create chain [list 255 $q] root [list 127 $root] fine [list 255 $fine] codes [list 0 $codes] lock $k
}

proc stim::text {probe info part} {
    if {[dict get $probe late] > 0} {
        error "the probe's pulse left OUT [format %.2f [expr {[dict get $probe late] * 1e9}]] ns after its code change: the line is slower than the probe (delay.probe.sp) allows"
    }
    set m [pulses::model $probe]
    set tr [stim::trains $m [dict get $info set]]
    if {![dict exists $tr $part]} { error "no part '$part' (chain root fine codes)" }
    lassign [dict get $tr $part] init seq
    set vdd [dict get $info vdd]
    if {$part eq "chain"} {
        set sched [pulses::segments $m $seq]
    } else {
        set sched [pulses::schedule $m $seq $init]
    }
    pulses::write $sched $m schedule.tsv
    set vecs {v(clk) v(in) v(out) v(xref) v(y)}
    if {$part eq "chain"} {
        # every tap's output, read in Tcl (delay.measure.tcl)
        for {set j 0} {$j < 256} {incr j} { lappend vecs [pulses::vec [pulses::tapnet $j]] }
    } else {
        # the taps the pulses are read at (their selected taps) and the select lines
        foreach p $sched {
            set v [pulses::vec [pulses::tapnet [dict get $p code]]]
            if {$v ni $vecs} { lappend vecs $v }
        }
        for {set j 0} {$j < 8} {incr j} { lappend vecs [pulses::vec S$j] [pulses::vec SB$j] }
    }
    set meas "wrdata train.txt [join $vecs { }]\necho \"pulses_$part\t[llength $sched]\" >> meas.txt\n"
    if {$part eq "codes"} { append meas "echo \"code_lock\t[dict get $tr lock]\" >> meas.txt\n" }
    dict create STIM [pulses::sources $sched $init 0 $vdd] IC [pulses::ics $sched $vdd] SAVE "save [join $vecs { }]" \
        TSTOP [format %.6g [dict get [lindex $sched end] tstop]] MEAS $meas
}
