# dcdl Monte Carlo, its two-pulse train (flow/sim.tcl sources this with the nominal probe's table;
# mc.spice says what is measured per draw, pulses.tcl how the train is placed).  The measure lines
# run inside the deck's draw loop ($r the draw number).
source [file join [file dirname [info script]] pulses.tcl]
namespace eval stim {}

proc stim::text {probe info part} {
    if {[dict get $probe late] > 0} { error "the probe's pulse left OUT after its code change: the line is slower than the probe allows" }
    set m [pulses::model $probe]
    set k [pulses::lock $m 160e6]
    set q [expr {0.25 / 160e6}]
    # a first pulse to wake the parked line (its edges are slower: no figure), then k+1, then k
    set seq [list [list $k 0 $q wake] [list [expr {$k + 1}] 0 $q k1] [list $k 0 $q k]]
    set sched [pulses::schedule $m $seq $k]
    pulses::write $sched $m schedule.tsv
    set S [dict get [lindex $sched 2] S]
    set vecs {v(in) v(out) v(xref)}
    set meas ""
    # pulse 2 at k+1 (d1), pulse 3 at k (d0: its delay, PW(OUT) - PW(XREF), its taps)
    foreach {n sig e c} {tif v(in) FALL 3 tir v(in) RISE 3 tof v(out) FALL 3 tor v(out) RISE 3 txf v(xref) FALL 3 txr v(xref) RISE 3
                         tif2 v(in) FALL 2 tir2 v(in) RISE 2 tof2 v(out) FALL 2 tor2 v(out) RISE 2} {
        append meas "  meas tran $n WHEN $sig=vm $e=$c\n"
    }
    # the last OUT edges must be pulse 3's (no extra edge), pulse 2 out of OUT before the change to k
    append meas "  meas tran toflast WHEN v(out)=vm FALL=LAST\n  meas tran torlast WHEN v(out)=vm RISE=LAST\n"
    foreach {k2 ex} [list tdf@mc{\$r}_d0 (tof-tif)*1e12 tdr@mc{\$r}_d0 (tor-tir)*1e12 tdf@mc{\$r}_d1 (tof2-tif2)*1e12 \
                         tdr@mc{\$r}_d1 (tor2-tir2)*1e12 pw@mc{\$r} ((tor-tof)-(txr-txf))*1e12 \
                         extra@mc{\$r} abs(toflast-tof)*1e12+abs(torlast-tor)*1e12 late@mc{\$r} (tor2-[format %.6g $S])*1e12] {
        append meas "  let zv = $ex\n  echo \"$k2\t\$&zv\" >> meas.txt\n"
    }
    for {set j 0} {$j <= $k + 1} {incr j} {
        set v [pulses::vec [pulses::tapnet $j]]
        lappend vecs $v
        foreach e {f r} E {FALL RISE} {
            append meas "  meas tran zt WHEN $v=vm $E=3\n  let zv = (zt - ti$e)*1e12\n  echo \"tt$e@mc{\$r}_t$j\t\$&zv\" >> meas.txt\n"
        }
    }
    # once per Monte Carlo run (the first part of a run in parts)
    if {$part in {"" p1}} { append meas "  echo \"code_lock\t$k\" >> meas.txt\n" }
    dict create STIM [pulses::sources $sched $k 0 [dict get $info vdd]] SAVE "save [join $vecs { }]" \
        TSTOP [format %.6g [dict get [lindex $sched end] tstop]] MEAS $meas
}
