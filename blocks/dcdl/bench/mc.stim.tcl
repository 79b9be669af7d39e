# dcdl Monte Carlo, its train (flow/sim.tcl sources this with the nominal probe's table; mc.spice
# says what is measured per draw, pulses.tcl how the train is placed).  Each draw writes its own
# table train<r>.txt (r the draw), read by mc.measure.tcl with train.tcl as the delay bench's trains.
source [file join [file dirname [info script]] pulses.tcl]
namespace eval stim {}

# the train of a draw: {init seq} (pulses::schedule), k the 160 MHz lock code at the model's timing
proc stim::mcseq {m} {
    set k [pulses::lock $m 160e6]
    set q [expr {0.25 / 160e6}]
    # parked at k+1: a pulse through path k+1 to wake it (the first edges through a path after the
    # line sat parked are slower: no figure), four taps (0.5 ns at least) long so that it fits inside
    # the line ahead of tap k+1 at t = 0 (its own edges are not read; IN then stays high far longer than a quarter
    # period); then k+1 from IN, read with no change before it, and k after the one move k+1 -> k
    # (read `wread` after it, as every reading after a code change: pulses.tcl)
    # then the phase move's far ends, k + 15 and k - 15 (line.pw_move: PW(OUT, c2) - PW(OUT, k) per
    # draw), each read after its own move, after the pulse at k (whose tap readings stay those of
    # the move k+1 -> k)
    # (the wake pulse at least 0.5 ns wide: four of the redesigned line's 91 ps taps at tt, 0.36 ns,
    # died in the selector in one draw of six)
    set wpw [expr {max(4 * [dict get $m tap], 0.5e-9)}]
    set seq [list [list [expr {$k + 1}] 0 $wpw wake] [list [expr {$k + 1}] 0 $q k1] [list $k 0 $q k]]
    foreach {c role} [list [expr {min(255, $k + 15)}] p15 [expr {max(0, $k - 15)}] m15] { lappend seq [list $c 0 $q $role] }
    list [expr {$k + 1}] $seq
}
proc stim::text {probe info part} {
    if {[dict get $probe late] > 0} { error "the probe's pulse left OUT after its code change: the line is slower than the probe allows" }
    set m [pulses::model $probe]
    set k [pulses::lock $m 160e6]
    lassign [stim::mcseq $m] init seq
    set sched [pulses::fastforward $m [pulses::schedule $m $seq $init]]
    pulses::write $sched $m schedule.tsv
    set vecs {v(clk) v(in) v(out) v(xref)}
    for {set j 0} {$j <= $k + 1} {incr j} { lappend vecs [pulses::vec [pulses::tapnet $j]] }
    # (and each later pulse's own tap: train.tcl reads every pulse there)
    foreach p $sched {
        set v [pulses::vec [pulses::tapnet [dict get $p code]]]
        if {$v ni $vecs} { lappend vecs $v }
    }
    for {set j 0} {$j < 8} {incr j} { lappend vecs [pulses::vec S$j] [pulses::vec SB$j] }
    # once per Monte Carlo run (the first part of a run in parts), before the draws
    set once [expr {$part in {"" p1} ? "echo \"code_lock\t$k\" >> meas.txt" : ""}]
    dict create STIM [pulses::sources $sched [expr {$k + 1}] 0 [dict get $info vdd]] IC [pulses::ics $sched [dict get $info vdd]] \
        SAVE "save [join $vecs { }]" TSTOP [format %.6g [dict get [lindex $sched end] tstop]] \
        MEAS "  wrdata train{\$r}.txt [join $vecs { }]\n  echo \"draw{\$r}\t\$&run\" >> meas.txt" ONCE $once
}
