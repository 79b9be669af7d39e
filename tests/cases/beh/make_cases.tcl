# tests/cases/beh/make_cases.tcl -- writes the hand-constructed edge logs (*.edges in this folder)
# whose result keys are known by construction (tests/t_behedges.tcl holds the answers).
#   tclsh tests/cases/beh/make_cases.tcl ?outdir?      (default: this folder)
# Sourced, it only defines mk::cases (name -> log text) for the test that the committed logs
# are the generator's.
#
# Time base: T = 25000 ps (40 MHz); CLK_IN rising edges e_k = 5000 + sum of the periods before
# cycle k (e_k = 5000 + k*T while the period is T), falling edges at e_k + P_k/2.  EN rises at
# 20000 (between e_0 and e_1), so the cycles counted from EN are e_1, e_2, ...  The controller
# decides 300 ps after a CLK_IN edge (STATE), LOCK moves 400 ps after it.
namespace eval mk {
    variable T 25000
}

proc mk::t {x} { format %.3f $x }

# a new log: header dict, empty event list
proc mk::new {hdr} {
    variable ev {}; variable head $hdr
    foreach {s v} {CLK_IN 0 EN 0 CLK_OUT 0 LOCK 0 FAIL 0 LINE_IN 1 LINE_OUT 1 STATE 0 DLLCODE 0} { mk::e 0 $s $v }
}
proc mk::e {t s v} { variable ev; lappend ev [list [mk::t $t] $s $v] }
# the log text: header, then the events sorted by time (stable: same-time events keep the
# order they were added in)
proc mk::text {} {
    variable ev; variable head
    set out ""
    dict for {k v} $head { append out "# $k $v\n" }
    foreach x [lsort -real -index 0 $ev] { append out [join $x " "]\n }
    return $out
}

# CLK_IN for cycles 0..n-1; periods: dict of cycle -> period from that cycle on
proc mk::clkin {n {periods {}}} {
    variable T; variable e; variable P
    set e {}; set P {}; set t 5000.0; set p $T
    for {set k 0} {$k < $n} {incr k} {
        if {[dict exists $periods $k]} { set p [dict get $periods $k] }
        lappend e $t; lappend P $p
        mk::e $t CLK_IN 1; mk::e [expr {$t + $p/2.0}] CLK_IN 0
        set t [expr {$t + $p}]
    }
}
proc mk::ek {k} { variable e; lindex $e $k }
proc mk::pk {k} { variable P; lindex $P $k }

# CLK_OUT: for each cycle k in [from, to] a pulse rising at e_k + ph, high for duty*P_k
proc mk::out {from to ph duty} {
    for {set k $from} {$k <= $to} {incr k} {
        set r [expr {[mk::ek $k] + $ph}]
        mk::e $r CLK_OUT 1; mk::e [expr {$r + $duty*[mk::pk $k]}] CLK_OUT 0
    }
}

# The lock scenario's controller: EN, STATE and LOCK of a cold search (WAKE 2 cycles, DLL with
# one JUDGE -> SAR restart, DCC + FINE, PHASE + PHASEF), then the sleep after cycle 110 and the
# relock.  kD: the decision edge of JUDGE -> DCC, kP: DCC/FINE -> PHASE, kL: LOCK (0: none,
# the DLL fails at kD instead).  Expected: wake 2, dll kD-2, dcc kP-kD, phase kL-kP, lock kL,
# relock 8 (EN rises at e_118 + 15000, LOCK at e_126 + 400).  Options: relock 0: no LOCK in
# the second session, -1: no sleep; lo: LOCK's delay after e_kL (400); en2: the time of EN's
# second rising edge; ts: the time of the sleep (EN's fall; e_110 + 15000).
proc mk::search {kD kP kL args} {
    set o [dict merge {relock 1 lo 400 en2 "" ts ""} $args]
    set relock [dict get $o relock]
    mk::e 20000 EN 1
    mk::e 20100 STATE 1
    foreach {k s} [list 2 2 4 3 12 4 14 3 [expr {$kD-2}] 4] { mk::e [expr {[mk::ek $k] + 300}] STATE $s }
    if {$kL == 0} {
        mk::e [expr {[mk::ek $kD] + 300}] STATE 10
        mk::e [expr {[mk::ek $kD] + 300}] FAIL 1
    } else {
        foreach {k s} [list $kD 5 [expr {$kD+10}] 6 $kP 7 [expr {$kP+8}] 8 $kL 9] {
            mk::e [expr {[mk::ek $k] + 300}] STATE $s
        }
        mk::e [expr {[mk::ek $kL] + [dict get $o lo]}] LOCK 1
        mk::e [expr {[mk::ek $kL] + 500}] MARK hold1
    }
    if {$relock < 0} return
    # sleep: LOCK's fall logged before EN's, at the same time (not a lock drop)
    set ts [expr {[dict get $o ts] ne "" ? [dict get $o ts] : [mk::ek 110] + 15000}]
    mk::e $ts LOCK 0; mk::e $ts EN 0; mk::e $ts STATE 0; mk::e $ts MARK sleep
    if {$kL == 0} { mk::e $ts FAIL 0 }
    set tw [expr {[dict get $o en2] ne "" ? [dict get $o en2] : [mk::ek 118] + 15000}]
    mk::e $tw EN 1; mk::e [expr {$tw + 100}] STATE 1
    if {$relock} {
        mk::e [expr {[mk::ek 120] + 300}] STATE 9
        mk::e [expr {[mk::ek 126] + 400}] LOCK 1
        mk::e [expr {[mk::ek 126] + 500}] MARK hold2
    } else {
        mk::e [expr {[mk::ek 120] + 300}] STATE 2
    }
}

# The output of a lock case: junk (40 %, late) from PHASE until the cycle of LOCK, then
# (ph, duty).  The window's first rising edge r0 is in cycle c0 (kL, or kL + 1 when the output
# rises before LOCK, at e_kL + lo).  Outliers just outside the window: the period starting at
# r_15 is 2500 ps late and 70 % high (phase 10 % off, and r_14's and r_15's periods are off in
# duty), the period starting at r_48 is 70 % high.  over: window index -> {ph duty} of that
# cycle.  Off after cycle 109 (sleep), back after the relock.
# false_locks: the locked periods are those starting at r_0 .. r_(108-c0) (the period starting
# in cycle 109 ends after the sleep: EN is not high over it) and at cycles 127 .. 148 (session
# 2; the pulse of cycle 149 closes no period); with the outliers, the periods r_14, r_15 and
# r_48 are false locks when the output is otherwise in spec.
proc mk::lockout {kP kL ph duty {over {}} {lo 400}} {
    set c0 [expr {$ph > $lo ? $kL : $kL + 1}]
    set over [dict merge [list 15 [list [expr {$ph + 2500}] 0.7] 48 [list $ph 0.7]] $over]
    mk::out $kP [expr {$kL - 1}] 5000 0.4
    for {set k $kL} {$k <= 109} {incr k} {
        set w [expr {$k - $c0}]
        if {[dict exists $over $w]} { mk::out $k $k {*}[dict get $over $w] } else { mk::out $k $k $ph $duty }
    }
    mk::out 127 149 $ph $duty
}

proc mk::hdr {scen args} {
    set h [dict create scenario $scen corner tt freq_hz 40000000 duty_pct 50 phase_frac 0 seed 1 mc 0 \
               t_ps 25000 dmin_ps 1500 tap_ps 95 ins0_ps 200 ins_ps 600]
    foreach {k v} $args { dict set h $k $v }
    return $h
}

proc mk::cases {} {
    set out {}
    # ideal 50 % output, CLK_OUT rising 250 ps (1 %) after CLK_IN: duty_err 0, phase_err 1;
    # c0 = 49, false_locks 3 (the outliers r_14, r_15, r_48)
    mk::new [mk::hdr lock]
    mk::clkin 150; mk::search 20 36 48; mk::lockout 36 48 250 0.5
    lappend out ideal50 [mk::text]
    # 53 % output rising 300 ps before CLK_IN: duty_err 3, phase_err -1.2 (wrapped); one
    # period of the window (r_20) is 52 % (a smallest-magnitude or a min reader gives 2).
    # false_locks 80: session 1 has 60 locked periods (c0 = 49: r_0 .. r_59), all out of spec
    # (53 %) but r_20 (52 %) and r_14 (27500 ps, high 13250: -1.82 %, phase -1.2 %); session 2
    # 22 (cycles 127 .. 148, 53 %)
    mk::new [mk::hdr lock duty_pct 53]
    mk::clkin 150; mk::search 20 36 48; mk::lockout 36 48 -300 0.53 {20 {-300 0.52}}
    lappend out duty53 [mk::text]
    # the same output inverted (rising where duty53 falls): duty_err -3, phase_err -48.2;
    # false_locks 83: every locked period is 48 % off in phase, 61 in session 1 (c0 = 48:
    # r_0 .. r_60) and 22 in session 2
    mk::new [mk::hdr lock duty_pct 53]
    mk::clkin 150; mk::search 20 36 48; mk::lockout 36 48 12950 0.47 {20 {12950 0.48}}
    lappend out inverted [mk::text]
    # LOCK drops once in TRACK (e_100 .. e_104) while EN is high; scenario mc.  LOCK rises at
    # e_50 exactly (counted: lock 50 = 2 + 20 + 16 + 12), EN rises again at e_119 exactly (not
    # counted: relock 7 = e_120 .. e_126).  Output 51 % rising 500 ps late (duty_err +1, phase
    # 2 %) but window period 30 is 48.5 % (-1.5) and r_40 rises 100 ps early with its fall kept
    # (phase 1.6 %, periods 39 and 40 +1.2048 and +1.1952): duty_err -1.5, phase_err 2.
    # false_locks 3: r_14 (-3.6 %), r_15, r_48 (cycle 98); the periods of cycles 100 .. 103
    # start with LOCK low (r_104 = e_104 + 500 is after LOCK's return)
    mk::new [mk::hdr mc seed 3 mc 1]
    mk::clkin 150; mk::search 22 38 50 lo 0 en2 [mk::ek 119]
    mk::e [expr {[mk::ek 100] + 400}] LOCK 0; mk::e [expr {[mk::ek 100] + 400}] STATE 1
    mk::e [expr {[mk::ek 102] + 300}] STATE 9; mk::e [expr {[mk::ek 104] + 400}] LOCK 1
    mk::lockout 38 50 500 0.51 {30 {500 0.485} 40 {400 0.514}} 0
    lappend out lockdrop [mk::text]
    # never locks in the first session: the DLL fails at e_20 (FAIL); the second session (EN at
    # e_118 + 15000) searches cold and locks at e_140 + 400: relock 22, still lock_cycles -1
    # (and dll_cycles, dcc_cycles, phase_cycles -1); no output: false_locks 0; window_viol 1000000
    # (no LOCK in session 1: the check cannot decide; no coarse change in the run)
    mk::new [mk::hdr lock]
    mk::clkin 150; mk::search 20 0 0 relock 0
    mk::e [expr {[mk::ek 140] + 400}] LOCK 1
    lappend out nolock [mk::text]
    # sleep right after a locked hold: ideal50 without its outliers, the output running on
    # into cycle 110, whose pulse (rising e_110 + 250) the sleep at e_110 + 5000 cuts (EN,
    # LOCK and CLK_OUT fall together).  The period [r_110, r_127) starts with LOCK and EN high
    # and ends with EN high again (EN rose at e_118 + 15000), 4.4 % high: EN fell inside it,
    # so it is no false lock.  false_locks 0 (a reader looking at EN only at the period's two
    # ends gives 1)
    mk::new [mk::hdr lock]
    set ts [expr {[mk::ek 110] + 5000}]
    mk::clkin 150; mk::search 20 36 48 ts $ts; mk::lockout 36 48 250 0.5 {15 {250 0.5} 48 {250 0.5}}
    mk::e [expr {[mk::ek 110] + 250}] CLK_OUT 1; mk::e $ts CLK_OUT 0
    lappend out sleep [mk::text]
    # window_viol: ideal50 (false_locks 3) with the line and the DLL code.  tap_ps 95, ins0_ps
    # 200.  Line: LINE_IN falls at EN^ (from parked high), then per cycle k = 1 .. 110 rises at
    # e_k + 500 and falls at e_k + 13000; delay 15000 (up to two edges in flight, 12500 ps =
    # 131.58 taps apart); the sleep (e_110 + 15000) drops cycle 110's two edges (LINE_IN's
    # rise and fall have no LINE_OUT edge) and parks both lines high; session 2 (EN at
    # e_118 + 15000): falls at e_119 + 13000, then the same per cycle k = 120 .. 149.  A rise
    # launched at e_k + 500 is at p = (t - e_k - 700)/95 taps at t, a fall at (t - e_k - 13200)/95.
    # DLLCODE changes (coarse = code >> 3):
    #   e_10+300   0 -> 163 (coarse 20)          before LOCK
    #   e_40+3075  163 -> 243 (20 -> 30)         rise_40 at 25.0: would violate, before LOCK
    #   e_46+300   243 -> 1031 (30 -> 128)       before LOCK
    #   e_48+400   1031 -> 1039 -> 1032 (two records, one change 128 -> 129, fine 7 -> 0) at
    #              t(LOCK^): fall_47 at 128.42: VIOLATES (a change at the LOCK edge counts)
    #   e_60+12955 1032 -> 1048 (129 -> 131)     rise_60 at 129.0 = min: VIOLATES
    #   e_70+13145 1048 -> 1032 (131 -> 129)     rise_70 at 131.0 = max (fall_70 at -0.58): clean
    #   e_80+12955 1032 -> 1037 (fine only)      rise_80 at 129.0: clean (coarse unchanged: the
    #              range [129, 129) is empty)
    #   e_85+890   1037 -> 45 (129 -> 5)         rise_85 at 2.0, fall_84 at 133.58: clean
    #   e_90+14150 45 -> 1205 (5 -> 150)         fall_90 at 10.0 and rise_90 at 141.58: VIOLATES (once)
    #   e_110+16000 1205 -> 165 (150 -> 20)      EN low (1000 ps into the sleep; the dropped
    #              fall_110 would be at 29.47): not counted
    #   e_122+14902.5 165 -> 1205 (20 -> 150)    session 2 (before its LOCK), rise_122 at 149.5
    #              (fall_122 at 17.92): VIOLATES
    #   e_130+14047.5 1205 -> 1125 (150 -> 140)  session 2, rise_130 at 140.5: VIOLATES
    # window_viol 5
    mk::new [mk::hdr lock]
    mk::clkin 150; mk::search 20 36 48; mk::lockout 36 48 250 0.5
    set D 15000
    set edges [list 20000 0]
    for {set k 1} {$k <= 110} {incr k} { lappend edges [expr {[mk::ek $k] + 500}] 1 [expr {[mk::ek $k] + 13000}] 0 }
    lappend edges [expr {[mk::ek 119] + 13000}] 0
    for {set k 120} {$k <= 149} {incr k} { lappend edges [expr {[mk::ek $k] + 500}] 1 [expr {[mk::ek $k] + 13000}] 0 }
    set ts [expr {[mk::ek 110] + 15000}]
    foreach {t v} $edges {
        mk::e $t LINE_IN $v
        if {$t + $D < $ts || $t > $ts} { mk::e [expr {$t + $D}] LINE_OUT $v }
    }
    mk::e $ts LINE_IN 1; mk::e $ts LINE_OUT 1
    foreach {k dt codes} {10 300 163  40 3075 243  46 300 1031  48 400 {1039 1032}  60 12955 1048
                          70 13145 1032  80 12955 1037  85 890 45  90 14150 1205  110 16000 165
                          122 14902.5 1205  130 14047.5 1125} {
        foreach c $codes { mk::e [expr {[mk::ek $k] + $dt}] DLLCODE $c }
    }
    lappend out window [mk::text]

    # harmonic: line delays D_k per cycle (both edges of cycle k; the first LINE_IN edge falls
    # from parked high at EN's rising edge, the same time).  JUDGE -> DCC at e_20 (the last
    # LINE_IN edge before it is cycle 19's fall), LOCK at e_48 (cycle 47's fall).  dmax over
    # [EN^, LOCK^] = 45000 = 1.8 T; cycle 48's 60000 ps comes after LOCK.  T + dmin = 26500.
    # EN falls at e_58 + 20000 with no edge in the line: LINE_IN and LINE_OUT park high at that
    # time (a zero-delay pair that is no line delay; the model drops in-flight edges there).
    foreach {name d19 d47} {harm1 26500 26000  harm0 26499.999 26000  harmlock 20000 26500} {
        mk::new [mk::hdr harmonic]
        mk::clkin 60; mk::search 20 36 48 relock -1
        set D {}
        for {set k 0} {$k < 60} {incr k} {
            lappend D [expr {$k < 4 ? 5000 : $k < 8 ? 15000 : $k < 19 ? 26500 : $k == 19 ? $d19 :
                             $k < 30 ? 45000 : $k < 36 ? 37000 : $k < 47 ? 30000 : $k == 47 ? $d47 :
                             $k < 51 ? 60000 : $k < 56 ? 50000 - 10000*($k - 51) : 5000}]
        }
        set edges [list 20000 0 [lindex $D 0]]
        for {set k 1} {$k < 59} {incr k} {
            lappend edges [expr {[mk::ek $k] + 500}] 1 [lindex $D $k] [expr {[mk::ek $k] + 13000}] 0 [lindex $D $k]
        }
        foreach {t v dl} $edges { mk::e $t LINE_IN $v; mk::e [expr {$t + $dl}] LINE_OUT $v }
        mk::out 49 58 250 0.5
        set ts [expr {[mk::ek 58] + 20000}]
        mk::e $ts EN 0; mk::e $ts LINE_IN 1; mk::e $ts LINE_OUT 1; mk::e $ts STATE 0; mk::e $ts LOCK 0
        lappend out $name [mk::text]
    }

    # bad input: locked at e_30 with a good output (50 %, +125 ps); CHANGE to 25 MHz at
    # e_60 + 1000 (cycles 61..99 have P = 40000), back to 40 MHz at e_100 + 1000.  A period
    # starting at r_k (k > 60) is k - 60 CLK_IN edges after the first CHANGE: grace for k <= 80.
    # Recovery: LOCK again at e_130 + 400 with a good output 130 .. 170: the periods r_131 ..
    # r_162 are 32 in a row, the last ending at r_163, 63 edges after the return: notrecovered 0.
    foreach {name tfall} {falselock 93 grace 80} {
        mk::new [mk::hdr badin]
        mk::clkin 172 {61 40000 100 25000}
        mk::e 20000 EN 1; mk::e 20100 STATE 1; mk::e [expr {[mk::ek 2] + 300}] STATE 2
        mk::e [expr {[mk::ek 30] + 300}] STATE 9; mk::e [expr {[mk::ek 30] + 400}] LOCK 1
        mk::e [expr {[mk::ek 60] + 1000}] CHANGE 25000000/50; mk::e [expr {[mk::ek 60] + 1000}] MARK badin
        mk::out 20 29 5000 0.4
        mk::out 30 60 125 0.5
        if {$name eq "falselock"} {
            # 81..84 duty 45 %; 85..90 phase 3 % of 40 ns; 91..93 phase 600 ps = 1.5 % of the
            # measured 40 ns input period (2.4 % of t_ps: a reader using t_ps would count 91 and
            # 92); LOCK falls at e_93 + 400, before r_93 = e_93 + 600.  grace: LOCK falls at
            # e_80 + 400, after r_80 (period 80, 20 edges after the CHANGE, is in the grace)
            mk::out 61 84 125 0.45
            mk::out 85 90 1200 0.5
            mk::out 91 93 600 0.5
            mk::out 94 129 125 0.45
        } else {
            mk::out 61 129 125 0.45
        }
        mk::e [expr {[mk::ek $tfall] + 400}] LOCK 0; mk::e [expr {[mk::ek $tfall] + 400}] STATE 1
        mk::e [expr {[mk::ek 100] + 1000}] CHANGE 40000000/50; mk::e [expr {[mk::ek 100] + 1000}] MARK good
        mk::e [expr {[mk::ek 124] + 300}] STATE 9; mk::e [expr {[mk::ek 130] + 400}] LOCK 1
        mk::out 130 170 125 0.5
        lappend out $name [mk::text]
    }
    # recovery (32 periods in a row within 400 cycles of the return).  LOCK falls at e_70
    # (inside the grace); after the return t_ret = e_100 + 1000, LOCK is high e_200 .. e_210
    # with a 45 % output (10 false locks: periods 201..210), then rises again at e_kl + 400
    # (the output rises at e_k + 125: the first counted period starts at r_kl+1).  A period
    # starting at r_k ends k + 1 - 100 CLK_IN edges after t_ret.  Output 50 % from kl on
    # except the cycles in bad (45 %: a false lock each, outside any grace):
    #   recovered400: kl 467: periods 468 .. 499 in spec, the 32nd ends at r_500, 400 edges
    #                 after the return: notrecovered 0, false_locks 10
    #   notrecovered: kl 436: 437 .. 467 in spec (31), 468 out, 469 .. 500 in spec: the row of
    #                 32 ends at r_501, 401 edges after: notrecovered 1 (a reader that does not
    #                 restart the row at 468 has 32 good ones by r_470), false_locks 11
    #   run31:        kl 299: 300 .. 330 in spec (31), 331 out, 332 .. 363 in spec, ending at
    #                 r_364 (264 edges): notrecovered 0, false_locks 11
    foreach {name kl bad} {recovered400 467 {} notrecovered 436 468 run31 299 331} {
        mk::new [mk::hdr badin]
        mk::clkin 512 {61 40000 100 25000}
        mk::e 20000 EN 1; mk::e 20100 STATE 1; mk::e [expr {[mk::ek 30] + 300}] STATE 9
        mk::e [expr {[mk::ek 30] + 400}] LOCK 1
        mk::e [expr {[mk::ek 60] + 1000}] CHANGE 25000000/50
        mk::out 30 60 125 0.5
        mk::out 61 71 125 0.45
        mk::e [expr {[mk::ek 70] + 400}] LOCK 0
        mk::e [expr {[mk::ek 100] + 1000}] CHANGE 40000000/50
        mk::e [expr {[mk::ek 200] + 400}] LOCK 1; mk::e [expr {[mk::ek 210] + 400}] LOCK 0
        mk::out 195 211 125 0.45
        mk::e [expr {[mk::ek $kl] + 400}] LOCK 1
        mk::out [expr {$kl - 3}] [expr {$kl - 1}] 125 0.45
        for {set k $kl} {$k <= 510} {incr k} { mk::out $k $k 125 [expr {$k in $bad ? 0.45 : 0.5}] }
        lappend out $name [mk::text]
    }
    # malformed: line 17 has no value
    set lines [split [dict get $out ideal50] \n]
    lappend out malformed "[join [lrange $lines 0 15] \n]\n30000.000 CLK_IN\n[join [lrange $lines 16 30] \n]\n"
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set dir [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
    file mkdir $dir
    foreach {name text} [mk::cases] {
        set f [open [file join $dir $name.edges] w]; puts -nonewline $f $text; close $f
        puts "wrote [file join $dir $name.edges]"
    }
}
