# dcdl power bench, its pulses (flow/sim.tcl sources this with the probe's table; power.spice says
# what it measures, pulses.tcl how a train is placed).  The pulses must not overlap: pulse i+1 starts
# once pulse i has left OUT and has passed (or been stopped at) the gate of its last group, so the
# supply current between two launches is one pulse's.
source [file join [file dirname [info script]] pulses.tcl]
namespace eval stim {}

proc stim::text {probe info part} {
    if {[dict get $probe late] > 0} { error "the probe's pulse left OUT after its code change: the line is slower than the probe allows" }
    set m [pulses::model $probe]
    set h [expr {0.5 / 160e6}]
    set seq {}
    # the short form (CI): the 100 MHz lock code alone (line.idd); the long form adds 160 and 40 MHz
    set fs [expr {[dict get $info set] eq "long" ? {160e6 100e6 40e6} : {100e6}}]
    foreach f $fs { lappend seq [list [pulses::lock $m $f] 0 $h k[format %.0f [expr {$f / 1e6}]]] }
    # parked at the first code: the DC point at t = 0 is the leakage there, and no code change comes
    # before the first pulse (a change's own charge, the select lines' and enables' drivers, is no
    # period's: counted, it read 18 % above a real clock's period at tt schematic)
    set init [lindex $seq 0 0]
    set sched [pulses::schedule $m $seq $init]
    # spread them apart: each waits for the one before to be over, and for its own change (if any)
    # to have settled before its charge window opens
    set out {}; set prev ""
    foreach p $sched {
        if {$prev ne ""} {
            set g [pulses::gate [dict get $prev code]]
            set over [expr {max([dict get $prev E], [dict get $prev L] + [dict get $m delta] + [dict get $prev pw] + [pulses::t_hi $m [expr {min(255, $g - 1)}]]) + 0.3e-9}]
            set S [expr {$over - 0.1e-9}]
            set open [expr {$S + [pulses::settle_of $m [dict get $prev code] [dict get $p code]] + [dict get $m gesettle] + 0.5e-9}]
            set sh [expr {max(0.0, max($over, $open + 0.2e-9) - [dict get $p L])}]
            foreach k {L S E} { dict set p $k [expr {[dict get $p $k] + $sh}] }
            dict set p S $S
        }
        lappend out $p; set prev $p
    }
    set last [lindex $out end]
    set g [pulses::gate [dict get $last code]]
    set tstop [expr {max([dict get $last E], [dict get $last L] + [dict get $m delta] + [dict get $last pw] + [pulses::t_hi $m [expr {min(255, $g - 1)}]]) + 0.3e-9}]
    lset out end [dict set last tstop $tstop]
    pulses::write $out $m schedule.tsv
    set vdd [dict get $info vdd]
    # the charge of each pulse: from 0.2 ns before its launch to the next change (the last: the end);
    # the leakage: the line parked at the first pulse's code (read after the train, power.spice)
    set meas ""
    set i 0
    foreach p $out {
        incr i
        set a [expr {[dict get $p L] - 0.2e-9}]
        set b [expr {$i < [llength $out] ? [dict get [lindex $out $i] S] : $tstop}]
        append meas "meas tran q$i INTEG i(vmeas) FROM=[format %.6g $a] TO=[format %.6g $b]\n"
        append meas "echo \"q@[dict get $p role]\t\$&q$i\" >> meas.txt\necho \"qspan@[dict get $p role]\t[format %.6g [expr {$b - $a}]]\" >> meas.txt\n"
        append meas "echo \"code@[dict get $p role]\t[dict get $p code]\" >> meas.txt\n"
    }
    set taps [lsort -unique [lmap p $out {pulses::vec [pulses::tapnet [dict get $p code]]}]]
    for {set j 0} {$j < 8} {incr j} { lappend taps [pulses::vec S$j] [pulses::vec SB$j] }
    append meas "wrdata train.txt v(clk) v(in) v(out) v(xref) [join $taps { }]\n"
    # asleep, IN high (power.spice): parked at codes 255 and 0, then at the first code (ileak)
    foreach {c key} [list 255 255 0 0 $init INIT] {
        set a ""
        foreach b [pulses::gray $c] i {7 6 5 4 3 2 1 0} { append a "alter @vg$i\[pwl\] = \[ 0 [expr {$b * $vdd}] 1 [expr {$b * $vdd}] \]\n" }
        dict set park PARK$key "${a}alter @vclk\[pwl\] = \[ 0 $vdd 1 $vdd \]"
    }
    dict merge $park [dict create STIM [pulses::sources $out $init 0 $vdd] TSTOP [format %.6g $tstop] MEAS $meas \
        SAVE "save v(clk) v(in) v(out) v(xref) i(vmeas) [join $taps { }]"]
}
