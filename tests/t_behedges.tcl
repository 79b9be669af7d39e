# The independent edge-log measurement (flow/behedges.tcl) on hand-constructed edge logs with
# known answers (tests/cases/beh/*.edges, written by tests/cases/beh/make_cases.tcl; the
# construction of each answer is in the generator's comments).  Each case pins one of the
# slips the comparison with the bench's monitor must catch: a window off by a period, a swapped
# edge (inverted output: the duty sign flips), a sign, a boundary (>= against >, the 20-cycle
# grace, the 400-cycle recovery of 32 periods in a row), a period taken from the header where
# the input changed, a sleep inside a locked period counted as a false lock, a row of good
# periods not restarted by a bad one, and the window check's taps (coarse = code >> 3, the
# range [min, max), changes after LOCK with EN high, counted once per change; without LOCK in
# session 1, 1e6 plus the whole run's count, never 0).
# Scratch files go to a private folder under $TMPDIR (or /tmp), removed after each test.
source [file join $zidal::root flow behedges.tcl]
source [file join $zidal::root tests cases beh make_cases.tcl]

namespace eval tb {
    variable dir [file join $zidal::root tests cases beh]
    # exact expected result of each case (the whole key set)
    variable expect {
        ideal50  {lock_cycles 48 wake_cycles 2 dll_cycles 18 dcc_cycles 16 phase_cycles 12
                  duty_err 0.000000 phase_err 1.000000 relock_cycles 8 lock_drops 0
                  false_locks 3 window_viol 0}
        duty53   {lock_cycles 48 wake_cycles 2 dll_cycles 18 dcc_cycles 16 phase_cycles 12
                  duty_err 3.000000 phase_err -1.200000 relock_cycles 8 lock_drops 0
                  false_locks 80 window_viol 0}
        inverted {lock_cycles 48 wake_cycles 2 dll_cycles 18 dcc_cycles 16 phase_cycles 12
                  duty_err -3.000000 phase_err -48.200000 relock_cycles 8 lock_drops 0
                  false_locks 83 window_viol 0}
        lockdrop {lock_cycles 50 wake_cycles 2 dll_cycles 20 dcc_cycles 16 phase_cycles 12
                  duty_err -1.500000 phase_err 2.000000 relock_cycles 7 lock_drops 1
                  false_locks 3 window_viol 0}
        nolock   {lock_cycles -1 wake_cycles 2 dll_cycles -1 dcc_cycles -1 phase_cycles -1
                  relock_cycles 22 lock_drops 0 false_locks 0 window_viol 1000000}
        sleep    {lock_cycles 48 wake_cycles 2 dll_cycles 18 dcc_cycles 16 phase_cycles 12
                  duty_err 0.000000 phase_err 1.000000 relock_cycles 8 lock_drops 0
                  false_locks 0 window_viol 0}
        window   {lock_cycles 48 wake_cycles 2 dll_cycles 18 dcc_cycles 16 phase_cycles 12
                  duty_err 0.000000 phase_err 1.000000 relock_cycles 8 lock_drops 0
                  false_locks 3 window_viol 5}
        harm1    {lock_cycles 48 harmonic_locks 1 dmax_T 1.800000}
        harm0    {lock_cycles 48 harmonic_locks 0 dmax_T 1.800000}
        harmlock {lock_cycles 48 harmonic_locks 1 dmax_T 1.800000}
        falselock    {false_locks 10 notrecovered 0}
        grace        {false_locks 0 notrecovered 0}
        notrecovered {false_locks 11 notrecovered 1}
        recovered400 {false_locks 10 notrecovered 0}
        run31        {false_locks 11 notrecovered 0}
    }
}
proc tb::tmp {} {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set d [file join $base zidal_behedges.[pid]]
    file delete -force $d; file mkdir $d
    return $d
}
# compare a result dict with the expected one: same keys, same text
proc tb::same {got want} {
    set bad {}
    dict for {k v} $want {
        if {![dict exists $got $k]} { lappend bad "$k missing (want $v)" } \
        elseif {[dict get $got $k] ne $v} { lappend bad "$k [dict get $got $k] (want $v)" }
    }
    dict for {k v} $got { if {![dict exists $want $k]} { lappend bad "extra $k $v" } }
    return $bad
}
proc tb::case {names} {
    set bad {}; set msg {}
    foreach n $names {
        set r [behedges::measure [file join $tb::dir $n.edges]]
        foreach b [tb::same $r [dict get $tb::expect $n]] { lappend bad "$n: $b" }
        lappend msg "$n: [join [lmap {k v} $r {string cat $k=$v}] { }]"
    }
    if {$bad ne ""} { return [list 0 [join $bad {; }]] }
    return [list 1 [join $msg {; }]]
}
# the error of measuring a log text ("" when it measures)
proc tb::err {text} {
    if {[catch {behedges::measure_text $text bad.log} e]} { return $e }
    return ""
}

set ::tests(behedges.cases_current) {
    # the committed logs are the generator's (a hand edit, or a log lost to .gitignore, fails)
    set bad {}
    foreach {n text} [mk::cases] {
        set f [file join $tb::dir $n.edges]
        if {![file readable $f]} { lappend bad "$n.edges missing"; continue }
        if {[zidal::read_file $f] ne $text} { lappend bad "$n.edges differs from make_cases.tcl" }
    }
    list [expr {$bad eq ""}] [expr {$bad eq "" ? "[expr {[llength [mk::cases]]/2}] logs" : [join $bad {, }]}]
}
set ::tests(behedges.ideal50_phase_offset) { tb::case ideal50 }
set ::tests(behedges.duty53)               { tb::case duty53 }
set ::tests(behedges.inverted_output)      { tb::case inverted }
set ::tests(behedges.lock_drops_once)      { tb::case lockdrop }
set ::tests(behedges.never_locks)          { tb::case nolock }
set ::tests(behedges.harmonic_at_dll_lock) { tb::case {harm1 harm0} }
set ::tests(behedges.harmonic_at_lock)     { tb::case harmlock }
set ::tests(behedges.false_lock)           { tb::case falselock }
set ::tests(behedges.false_lock_in_grace)  { tb::case grace }
set ::tests(behedges.not_recovered)        { tb::case {notrecovered recovered400} }
set ::tests(behedges.recovered_after_break) { tb::case run31 }
set ::tests(behedges.sleep_after_hold)     { tb::case sleep }
set ::tests(behedges.window_viol)          { tb::case window }
set ::tests(behedges.window_viol_nolock) {
    # the window case with session 1's LOCK rise taken out (LOCK rises in session 2 only, which
    # starts nothing): the check cannot decide, so window_viol = 1e6 + the changes counted from
    # EN's first rise over the whole run: the window case's 5 plus two before its LOCK, e_40+3075
    # (rise_40 at 25.0 in [20, 30)) and e_46+300 (fall_45 at 127.37 in [30, 128)): 1000007.
    # A reader that reads 0 without LOCK, or counts from session 2's LOCK (1), fails.
    set text [string map {"\n1205400.000 LOCK 1\n" "\n"} [zidal::read_file [file join $tb::dir window.edges]]]
    if {[regexp -all -line {^1205400\.000 LOCK 1$} $text]} { return [list 0 "the session-1 LOCK rise is still in the log"] }
    set r [behedges::measure_text $text nolockwin.log]
    set w [expr {[dict exists $r window_viol] ? [dict get $r window_viol] : "missing"}]
    set lc [dict get $r lock_cycles]
    list [expr {$w eq "1000007" && $lc == -1}] "window_viol $w (want 1000007), lock_cycles $lc"
}
set ::tests(behedges.window_headers) {
    # without tap_ps and ins0_ps (the Ver.1 baseline: no line) there is no window_viol key; the
    # other keys stay
    set text [string map {"# tap_ps 95\n" "" "# ins0_ps 200\n" ""} [zidal::read_file [file join $tb::dir window.edges]]]
    set r [behedges::measure_text $text nohdr.log]
    set want [dict remove [dict get $tb::expect window] window_viol]
    set bad [tb::same $r $want]
    list [expr {$bad eq ""}] [expr {$bad eq "" ? "no window_viol key, [dict size $r] keys" : [join $bad {; }]}]
}

set ::tests(behedges.malformed_log) {
    # on the command line: exit 2, one clear line naming the file and the line, no result file
    set d [tb::tmp]
    set log tests/cases/beh/malformed.edges
    lassign [t::sh tclsh flow/behedges.tcl $log out=$d/r.tsv] rc out
    set ok [expr {$rc == 2 && [string match "ERROR: $log:17: not '<time_ps> <signal> <value>'*" $out]
                  && [llength [split [string trim $out] \n]] == 1 && ![file exists $d/r.tsv]}]
    file delete -force $d
    list $ok "rc $rc: $out"
}
set ::tests(behedges.malformed_variants) {
    set good [zidal::read_file [file join $tb::dir ideal50.edges]]
    set lines [split $good \n]
    # line numbers: 11 header lines; line 30 is an event line
    set n [lsearch -glob $lines {*EN 1}]; incr n
    set bad {}
    foreach {what text pat} [list \
        "time not a number"  [string map {"20000.000 EN 1" "2o000 EN 1"} $good]  "bad.log:$n: not '<time_ps>*" \
        "4 fields"           [string map {"20000.000 EN 1" "20000.000 EN 1 1"} $good] "bad.log:$n: not '<time_ps>*" \
        "time goes back"     [string map {"20000.000 EN 1" "10.000 EN 1"} $good] "bad.log:$n: time 10.0 before*" \
        "unknown signal"     [string map {"20000.000 EN 1" "20000.000 ENABLE 1"} $good] "bad.log:$n: unknown signal 'ENABLE'*" \
        "binary value 2"     [string map {"20000.000 EN 1" "20000.000 EN 2"} $good] "bad.log:$n: EN value '2'*" \
        "state 11"           [string map {"20100.000 STATE 1" "20100.000 STATE 11"} $good] "bad.log:[expr {$n+1}]: STATE value '11'*" \
        "no t_ps"            [string map {"# t_ps 25000\n" ""} $good] "bad.log: header line '# t_ps ...' missing" \
        "unknown scenario"   [string map {"# scenario lock" "# scenario lok"} $good] "bad.log: unknown scenario 'lok'*" \
        "window cut"         [join [lrange $lines 0 250] \n] "bad.log: only * CLK_OUT rising edges after LOCK rose*window needs 49" \
        "line levels differ" [string map {"\n0.000 LINE_OUT 1\n" "\n"} [zidal::read_file [file join $tb::dir harm1.edges]]] \
                             "bad.log:*: LINE_OUT edge * does not pair with LINE_IN's edge of line *" \
        "badin no CHANGE"    [regsub -all -line {^.* CHANGE .*\n} [zidal::read_file [file join $tb::dir grace.edges]] ""] \
                             "bad.log: badin log without a CHANGE line" \
        "tap_ps alone"       [string map {"# ins0_ps 200\n" ""} $good] \
                             "bad.log: header line '# ins0_ps <number>' missing (the log has tap_ps*" \
        "tap_ps not a number" [string map {"# tap_ps 95\n" "# tap_ps 9x5\n"} $good] \
                             "bad.log: header tap_ps '9x5' is not a positive number" \
        "no park at sleep"   [string map {"\n2770000.000 LINE_IN 1\n" "\n"} [zidal::read_file [file join $tb::dir window.edges]]] \
                             "bad.log:*: LINE_OUT edge (0 at 3008000*) does not pair with LINE_IN's edge of line *" \
    ] {
        set e [tb::err $text]
        if {![string match $pat $e]} { lappend bad "$what: '$e'" }
    }
    list [expr {$bad eq ""}] [expr {$bad eq "" ? "14 malformed logs refused, each naming bad.log and the line" : [join $bad {; }]}]
}

set ::tests(behedges.gather) {
    # a tree of runs: one plain point, a harmonic point, a Monte Carlo group of 4 seeds (one
    # never locks: left out of mean and sigma, counted in mcnever, mcmax 1e6)
    set d [tb::tmp]
    foreach {sub log pt} {a/plain ideal50 f40_d50  a/harm harm1 harm_f40  mc/s1 ideal50 {mc_f40_d50 1}
                          mc/s2 duty53 {mc_f40_d50 2}  mc/s3 lockdrop {mc_f40_d50 3}  mc/s4 nolock {mc_f40_d50 4}} {
        file mkdir $d/runs/$sub
        file copy [file join $tb::dir $log.edges] $d/runs/$sub/edges.log
        zidal::write_file $d/runs/$sub/point.txt "$pt\n"
    }
    lassign [t::sh tclsh flow/behedges.tcl gather $d/runs $d/out.tsv] rc out
    if {$rc} { file delete -force $d; return [list 0 "rc $rc: $out"] }
    set r [zidal::read_result $d/out.tsv]
    set want {
        lock_cycles@f40_d50 48  duty_err@f40_d50 0.000000  harmonic_locks@harm_f40 1  dmax_T@harm_f40 1.800000
        lock_cycles@mc1_f40_d50 48  lock_cycles@mc3_f40_d50 50  lock_cycles@mc4_f40_d50 -1  phase_err@mc2_f40_d50 -1.200000
        lock_cycles@mcn_f40_d50 3  lock_cycles@mcnever_f40_d50 1  lock_cycles@mcmax_f40_d50 1000000
        lock_cycles@mcmean_f40_d50 48.666667  lock_cycles@mcsigma_f40_d50 1.154701
        lock_cycles@mc3s_lo_f40_d50 45.202565  lock_cycles@mc3s_hi_f40_d50 52.130768
        dll_cycles@mcmean_f40_d50 18.666667  dll_cycles@mcmax_f40_d50 1000000  dll_cycles@mcnever_f40_d50 1  wake_cycles@mcsigma_f40_d50 0.000000
        wake_cycles@mcnever_f40_d50 0  wake_cycles@mcmax_f40_d50 2
        duty_err@mcn_f40_d50 3  duty_err@mcmean_f40_d50 0.500000  duty_err@mcsigma_f40_d50 2.291288
        duty_err@mc3s_lo_f40_d50 -6.373864  duty_err@mc3s_hi_f40_d50 7.373864
        lock_drops@mcmean_f40_d50 0.250000
        false_locks@mc2_f40_d50 80  false_locks@mcmean_f40_d50 21.500000  window_viol@mcn_f40_d50 4
    }
    set bad {}
    dict for {k v} $want {
        if {![dict exists $r $k]} { lappend bad "$k missing" } elseif {[dict get $r $k] ne $v} { lappend bad "$k [dict get $r $k] (want $v)" }
    }
    foreach k {duty_err@mc4_f40_d50 duty_err@mcmax_f40_d50 lock_drops@mcmax_f40_d50 lock_cycles@mcmean_harm_f40} {
        if {[dict exists $r $k]} { lappend bad "unexpected $k" }
    }
    # a point given twice is an error naming both run folders
    file mkdir $d/runs/b; file copy $d/runs/a/plain/edges.log $d/runs/a/plain/point.txt $d/runs/b
    lassign [t::sh tclsh flow/behedges.tcl gather $d/runs $d/out2.tsv] rc2 out2
    if {!($rc2 == 2 && [string match "*runs/b: point 'f40_d50' also in *runs/a/plain*" $out2])} { lappend bad "duplicate point: rc $rc2 $out2" }
    file delete -force $d
    list [expr {$bad eq ""}] [expr {$bad eq "" ? "[dict size $r] keys from 6 runs" : [join $bad {; }]}]
}
