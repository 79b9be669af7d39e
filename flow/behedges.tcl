# flow/behedges.tcl -- the independent measurement of a closed-loop run: reads the bench's
# edge log (edges.log) and writes the same result keys as the bench's own monitor
# (docs/loop-model.md, "Edge log" and "Result keys"), written separately from it.
#   tclsh flow/behedges.tcl <edges.log> ?out=<file>?        (default out: <log folder>/edges.tsv)
#   tclsh flow/behedges.tcl gather <runs-folder> <out.tsv>
# Procs (for the tests): behedges::measure <file> and behedges::measure_text <text> <name>
# return the result dict; behedges::gather <folder> returns the gathered dict.
#
# Keys by scenario (header "scenario"), without point suffix:
#   lock, mc  : lock_cycles wake_cycles dll_cycles dcc_cycles phase_cycles duty_err phase_err
#               relock_cycles lock_drops false_locks window_viol
#   harmonic  : harmonic_locks dmax_T lock_cycles
#   badin     : false_locks notrecovered
# Only the logged edges are used, and of the controller only STATE and DLLCODE.
#
# Choices made where the contract leaves one (the bench's monitor must make the same ones):
#  - Header lines ("# key value") are read wherever they come (the bench writes dmin_ps, tap_ps
#    and ins0_ps after the time-0 records); scenario and t_ps are required, dmin_ps in the
#    harmonic scenario.  tap_ps and ins0_ps (lock, mc) come together: with neither (the Ver.1
#    baseline has no line) there is no window_viol key; with only one of them, or one not a
#    number (tap_ps not > 0), the log is an error.
#  - Edges: a record is an edge only when the value changes.  A signal's level starts unknown:
#    a first record of 1 is a rising edge, a first record of 0 is no edge.  x/z make the level
#    unknown (x->1 is a rising edge, x->0 a falling one).  Repeated values are no edge.
#  - DLLCODE: the records of one time stamp are one change (the bits of one controller update
#    may be logged one after the other): from the value before that time to the last value at
#    it, no change when they are equal.  The first record is the initial code (no change).
#  - Times: a CLK_IN edge at exactly t(EN^) is not counted, one at exactly the end event is
#    (the intervals are (a, b]).  "Level of LOCK (or EN) at t" takes every record with time <= t,
#    whatever its order among records of the same time.
#  - Session 1 = from the first EN rising edge to the next EN falling edge (or the log end).
#    t(LOCK^) for lock_cycles is the first LOCK rising edge in session 1; the phase events are
#    the first of each in session 1, in order: STATE leaving 1 (WAKE), then the first
#    transition 4 -> 5 (JUDGE -> DCC; a JUDGE -> SAR restart is skipped), then the first entry
#    into 7 (PHASE).  A cycle key whose end event never happens is -1 (lock_cycles = -1 for a
#    run that never locks; then the keys after the missing event are -1 too: wake_cycles,
#    dll_cycles, dcc_cycles, phase_cycles, and relock_cycles when session 2 never locks).
#  - A run without LOCK in session 1 has no duty_err / phase_err keys.
#  - The duty/phase window: r0 = the first CLK_OUT rising edge after t(LOCK^); periods
#    [r_k, r_k+1) for k = 16..47 (32 periods, needs r_48); phase_err over r_16..r_47.  The
#    window must end before EN falls: otherwise the log is an error (bench hold too short).
#  - duty_err per period = 100*(high - period/2)/period; phase_err: d = r - (last CLK_IN^ at
#    or before r), wrapped into [-T/2, T/2) by d - T*floor(d/T + 1/2), 100*d/T.  The value of
#    largest magnitude keeps its sign; on a tie the earlier period wins.
#    T = header t_ps in the duty/phase window.  For false_locks and notrecovered (the input's
#    period changes in badin) T = the measured CLK_IN period containing r: [last CLK_IN^ <= r,
#    next CLK_IN^) (the one before it at the log end), in every scenario.
#  - relock_cycles: session 2 = from the first EN rising edge after session 1 ends; CLK_IN^ in
#    (t(EN^), first LOCK^ in session 2]; -1 if LOCK does not rise in session 2; no key when
#    the log has no session 2.  The sleep's length is not checked.
#  - lock_drops: LOCK falling edges after the first LOCK^ (after the first EN^), with EN high at
#    that time (a LOCK fall at the same time as EN's fall is not a drop), and before the first
#    CHANGE record (input steady); 0 when LOCK never rose.
#  - Line delay with LINE_OUT's source time (a 4th field: when that edge entered the line; the
#    line, a tapped line with a selector, drops the edges beyond its new tap when its code falls):
#    an edge's delay = its LINE_OUT time - its source time; "the line delay at t" = the delay of
#    the last edge out strictly before t; dmax over the edges out in (t(EN^), t(LOCK^)]; an input
#    edge is in flight until the first LINE_OUT edge with its own or a later source time.  Without
#    the 4th field, as follows:
#  - Line delay: LINE_IN and LINE_OUT edges of a session in [t(EN^), t(EN falls)) paired in
#    order (k-th with k-th), each session separately: EN's fall parks both lines high at that
#    very time and drops the edges in flight, so the park edges are not paired and a LINE_IN
#    edge left without a LINE_OUT edge at the session's end was dropped.  The two edges of a
#    pair must have the same direction and a positive delay, otherwise the log is an error.
#    "The line delay at t" = the delay of the last LINE_IN edge at or before t (session 1).
#    harmonic_locks = 1 when that delay >= T + dmin_ps (T = t_ps) at the first JUDGE -> DCC or
#    at t(LOCK^) (0 when neither happens).  dmax_T = max delay / T over the
#    pairs whose LINE_IN edge is in [t(EN^), t(LOCK^)] (to session 1's end without LOCK).
#  - Periods (false_locks, notrecovered): a CLK_OUT period [r_k, r_k+1) (both rising edges
#    logged) counts only when LOCK is high at r_k and EN is high over the whole period: EN high
#    at r_k and no EN edge in (r_k, r_k+1] (a sleep inside the period, even one that ends
#    before r_k+1, takes it out: the bench sleeps right after a locked hold).
#  - false_locks (lock, mc, badin): counted periods with |duty_err| > 2 or |phase_err| > 2
#    that are not in a grace: grace = the number of CLK_IN^ in (t(latest CHANGE <= r_k), r_k]
#    is <= 20 (no grace without a CHANGE before r_k, as in lock and mc).
#  - notrecovered (badin): t_ret = the last CHANGE of the log.  0 when there are 32 periods in
#    a row (consecutive CLK_OUT periods), each counted (above) with |duty_err| <= 2 and
#    |phase_err| <= 2, each ending (r_k+1) after t_ret, the 32nd ending with CLK_IN^ in
#    (t_ret, r_k+1] <= 400 (so all 32 end within 400 input edges); else 1.  A period that is
#    not counted, or out of spec, breaks the row.  A badin log without CHANGE is an error.
#  - window_viol (lock, mc): DLLCODE changes (one per time stamp, above) at or after t(LOCK^)
#    of session 1 (a change made by the decision edge that raises LOCK counts),
#    made with EN high (in a session: session 1 and later), whose coarse code (code >> 3)
#    changes from k to k' != k while some edge is in flight between the two taps.  An edge is
#    in flight at t when its LINE_IN edge (of the same session) is at or before t and its
#    paired LINE_OUT edge is after t (or never comes: dropped at the session's end, or the log
#    ends); its position p = (t - t_in - ins0_ps) / tap_ps taps; the change violates when
#    min(k,k') <= p < max(k,k') for some such edge.  Changes are counted, not edges.  Fine-only
#    changes never count.  When LOCK does not rise in session 1 (a LOCK in session 2 only is no
#    start) the check cannot decide: 1000000 plus the changes so counted from the first EN^ (the
#    whole run), never 0, as the bench's monitor writes it.
#  - Numbers: cycle counts are integers; duty_err and phase_err %.6f (in %); dmax_T %.6f.
#  - gather: per run <key>@<point>; a Monte Carlo run (point.txt "mc_<point> <seed>") gives
#    <key>@mc<seed>_<point>, and per point and key: @mcmean_, @mcsigma_ (n-1), @mc3s_lo_,
#    @mc3s_hi_ (mean -/+ 3 sigma), @mcn_ (runs in the statistics), and for *_cycles keys
#    @mcmax_ (max) and @mcnever_ (runs with -1).  A -1 (never reached) is left out of mean and
#    sigma; it makes mcmax 1000000 (as flow/behmeasure.tcl counts it), so a max-only limit
#    fails.  With fewer than 2 runs in the statistics there are no sigma and 3-sigma keys (no
#    mean either with none).
source [file join [file dirname [info script]] common.tcl]
namespace eval behedges {
    variable scenarios {lock mc harmonic badin}
    variable binary {CLK_IN EN CLK_OUT LOCK FAIL LINE_IN LINE_OUT}
}

proc behedges::measure {file} {
    if {![file readable $file]} { error "$file: edge log not found" }
    set f [open $file]; set text [read $f]; close $f
    return [behedges::measure_text $text $file]
}

# ---- parsing: one read, one split, one scan per line ----
# Returns a dict: hdr (dict), sig (per binary signal: R/F rise/fall times, ET/ED/EL edges' time,
# direction, line), ST (STATE transitions t from to), DC (DLLCODE changes t old new, one per
# time stamp), CH (CHANGE times), last (last time)
proc behedges::parse {text name} {
    variable binary
    set hdr {}
    foreach s $binary { set lv($s) ""; set R($s) {}; set F($s) {}; set ET($s) {}; set ED($s) {}; set EL($s) {} }
    set st ""; set ST {}; set CH {}; set DCr {}; set LOS {}; set last -1e300; set n 0; set ndata 0
    foreach line [split $text \n] {
        incr n
        if {[string index $line 0] eq "#"} {
            set kv [string trim [string range $line 1 end]]
            if {$kv eq ""} continue
            set sp [string first " " $kv]
            if {$sp < 0} { dict set hdr $kv "" } else {
                dict set hdr [string range $kv 0 $sp-1] [string trim [string range $kv $sp end]]
            }
            continue
        }
        set c [scan $line {%f %s %s %s} t s v x]
        if {$c != 3} {
            if {$c == -1} continue
            if {!($c == 4 && ($s eq "CHANGE" || $s eq "MARK" || $s eq "LINE_OUT"))} {
                error "$name:$n: not '<time_ps> <signal> <value>': '$line'"
            }
        }
        if {$t < $last} { error "$name:$n: time $t before the previous line's $last (not in time order)" }
        set last $t; incr ndata
        switch -exact -- $s {
            CLK_IN - CLK_OUT - EN - LOCK - FAIL - LINE_IN - LINE_OUT {
                set p $lv($s)
                # LINE_OUT may carry the time its edge entered the line (the line drops edges
                # when its code falls below them, so edges are matched by it, not by order)
                if {$s eq "LINE_OUT" && $c == 4 && $v ne $p} {
                    if {![string is double -strict $x]} { error "$name:$n: LINE_OUT source time '$x' is not a number" }
                    lappend LOS $t $x
                }
                if {$v eq "1"} {
                    if {$p ne "1"} { lappend R($s) $t; lappend ET($s) $t; lappend ED($s) 1; lappend EL($s) $n }
                } elseif {$v eq "0"} {
                    if {$p ne "0" && $p ne ""} { lappend F($s) $t; lappend ET($s) $t; lappend ED($s) 0; lappend EL($s) $n }
                } elseif {$v in {x z X Z}} {
                    set v x
                } else {
                    error "$name:$n: $s value '$v' is not 0, 1, x or z"
                }
                set lv($s) $v
            }
            STATE {
                if {![string is integer -strict $v] || $v < 0 || $v > 10} {
                    error "$name:$n: STATE value '$v' is not a state code 0..10"
                }
                if {$v != $st} { lappend ST $t [expr {$st eq "" ? -1 : $st}] $v; set st $v }
            }
            DLLCODE {
                if {![string is integer -strict $v] || $v < 0 || $v > 2047} {
                    error "$name:$n: DLLCODE value '$v' is not an 11-bit code"
                }
                lappend DCr $t $v
            }
            CHANGE { lappend CH $t }
            MARK {}
            DDCCCODE - POL - DET {}
            default { error "$name:$n: unknown signal '$s' (known: [join $binary { }] STATE DLLCODE CHANGE MARK, and the debug records DDCCCODE POL DET)" }
        }
    }
    if {$ndata == 0} { error "$name: no edge lines" }
    foreach k {scenario t_ps} {
        if {![dict exists $hdr $k]} { error "$name: header line '# $k ...' missing" }
    }
    variable scenarios
    if {[dict get $hdr scenario] ni $scenarios} {
        error "$name: unknown scenario '[dict get $hdr scenario]' (known: [join $scenarios {, }])"
    }
    set T [dict get $hdr t_ps]
    if {![string is double -strict $T] || $T <= 0} { error "$name: header t_ps '$T' is not a positive number" }
    # DLLCODE: one change per time stamp (value before it -> last value at it)
    set DC {}; set cur ""; set m [llength $DCr]
    for {set i 0} {$i < $m} {incr i 2} {
        set t [lindex $DCr $i]; set v [lindex $DCr $i+1]
        while {$i + 2 < $m && [lindex $DCr $i+2] == $t} { incr i 2; set v [lindex $DCr $i+1] }
        if {$cur ne "" && $v != $cur} { lappend DC $t $cur $v }
        set cur $v
    }
    set sig {}
    foreach s $binary {
        dict set sig $s [dict create R $R($s) F $F($s) ET $ET($s) ED $ED($s) EL $EL($s)]
    }
    return [dict create hdr $hdr sig $sig ST $ST DC $DC CH $CH LOS $LOS last $last]
}

# ---- small helpers on sorted time lists ----
# number of elements <= x
proc behedges::nle {lst x} { expr {[lsearch -sorted -real -bisect $lst $x] + 1} }
# number of elements < x
proc behedges::nlt {lst x} {
    set i [lsearch -sorted -real -bisect $lst $x]
    while {$i >= 0 && [lindex $lst $i] >= $x} { incr i -1 }
    return [expr {$i + 1}]
}
# number of elements in (a, b]
proc behedges::count {lst a b} {
    if {$b < $a} { return -1 }
    expr {[lsearch -sorted -real -bisect $lst $b] - [lsearch -sorted -real -bisect $lst $a]}
}
# first element > x, or "" when none
proc behedges::after {lst x} { lindex $lst [behedges::nle $lst $x] }
# level (0/1) of a signal at time t, from its edges (records with time <= t)
proc behedges::level {sg t} {
    set i [lsearch -sorted -real -bisect [dict get $sg ET] $t]
    expr {$i < 0 ? 0 : [lindex [dict get $sg ED] $i]}
}
proc behedges::fmt {x} {
    set s [format %.6f $x]
    if {$s eq "-0.000000"} { return 0.000000 }
    return $s
}

# One CLK_OUT period [r, rn): {duty_err phase_err}; T = "" means the measured CLK_IN period
proc behedges::period {name d r rn T} {
    set fall [behedges::after [dict get $d sig CLK_OUT F] $r]
    if {$fall eq "" || $fall >= $rn} { error "$name: CLK_OUT has no falling edge between its rising edges at $r and $rn" }
    set p [expr {$rn - $r}]
    set duty [expr {100.0*(($fall - $r) - 0.5*$p)/$p}]
    set cin [dict get $d sig CLK_IN R]
    set i [lsearch -sorted -real -bisect $cin $r]
    if {$i < 0} { error "$name: CLK_OUT rising edge at $r before any CLK_IN rising edge" }
    set e [lindex $cin $i]
    if {$T eq ""} {
        if {$i + 1 < [llength $cin]} { set T [expr {[lindex $cin $i+1] - $e}] } \
        elseif {$i >= 1}             { set T [expr {$e - [lindex $cin $i-1]}] } \
        else { error "$name: only one CLK_IN rising edge: no input period at $r" }
    }
    set ph [expr {$r - $e}]
    set ph [expr {$ph - $T*floor($ph/$T + 0.5)}]
    return [list $duty [expr {100.0*$ph/$T}]]
}

# EN high over the whole period [r, rn]: high at r, no EN edge in (r, rn]
proc behedges::en_over {en r rn} {
    set i [lsearch -sorted -real -bisect [dict get $en ET] $rn]
    expr {$i >= 0 && [lindex [dict get $en ED] $i] == 1 && [lindex [dict get $en ET] $i] <= $r}
}

# Every CLK_OUT period [r_k, r_k+1), in order: {r rn counted duty_err phase_err}; counted = LOCK
# high at r and EN high over the period (duty and phase, with the measured input period, only
# for counted periods: "" otherwise)
proc behedges::periods {name d} {
    set ro [dict get $d sig CLK_OUT R]
    set lk [dict get $d sig LOCK]; set en [dict get $d sig EN]
    set out {}
    for {set k 0} {$k + 1 < [llength $ro]} {incr k} {
        set r [lindex $ro $k]; set rn [lindex $ro $k+1]
        if {[behedges::level $lk $r] && [behedges::en_over $en $r $rn]} {
            lappend out [list $r $rn 1 {*}[behedges::period $name $d $r $rn ""]]
        } else {
            lappend out [list $r $rn 0 "" ""]
        }
    }
    return $out
}

# LINE_IN/LINE_OUT edges in [a, b) (b = "": to the end) paired in order: {tin tout} with tin
# every LINE_IN edge of the interval and tout the paired LINE_OUT times (shorter than tin when
# edges were dropped at the end or are still in the line at the log's end)
proc behedges::pairs {name d a b} {
    if {[dict get $d LOS] ne ""} { return [behedges::pairs_src $d $a $b] }
    set li [dict get $d sig LINE_IN]; set lo [dict get $d sig LINE_OUT]
    set lit [dict get $li ET]; set lot [dict get $lo ET]
    set i0 [behedges::nlt $lit $a]
    set iend [expr {$b eq "" ? [llength $lit] : [behedges::nlt $lit $b]}]
    set o0 [behedges::nlt $lot $a]
    set oend [expr {$b eq "" ? [llength $lot] : [behedges::nlt $lot $b]}]
    set tin [lrange $lit $i0 $iend-1]; set tout {}
    for {set i $i0; set o $o0} {$i < $iend && $o < $oend} {incr i; incr o} {
        set ta [lindex $lit $i]; set tb [lindex $lot $o]
        if {[lindex [dict get $li ED] $i] != [lindex [dict get $lo ED] $o] || $tb <= $ta} {
            set lo_n [lindex [dict get $lo EL] $o]; set li_n [lindex [dict get $li EL] $i]
            error [string cat "$name:$lo_n: LINE_OUT edge ([lindex [dict get $lo ED] $o] at $tb) does not pair with " \
                       "LINE_IN's edge of line $li_n ([lindex [dict get $li ED] $i] at $ta): edges lost or " \
                       "reordered, or the two lines start at different levels"]
        }
        lappend tout $tb
    }
    return [list $tin $tout]
}

# The same from LINE_OUT's source times: each LINE_IN edge of [a, b) leaves at the first LINE_OUT
# edge whose source time is its own or later (later: it was dropped by a code change by then);
# 1e300 when none comes.  A third list flags the edges that really came out (own source time).
proc behedges::pairs_src {d a b} {
    set lit [dict get $d sig LINE_IN ET]
    set i0 [behedges::nlt $lit $a]
    set iend [expr {$b eq "" ? [llength $lit] : [behedges::nlt $lit $b]}]
    set tin [lrange $lit $i0 $iend-1]; set tout {}; set own {}
    set os {}; set ot {}
    foreach {t x} [dict get $d LOS] { if {$t >= $a && ($b eq "" || $t < $b)} { lappend ot $t; lappend os $x } }
    set j 0; set no [llength $os]
    foreach ti $tin {
        while {$j < $no && [lindex $os $j] < $ti - 0.0005} { incr j }
        if {$j < $no} {
            lappend tout [lindex $ot $j]; lappend own [expr {abs([lindex $os $j] - $ti) <= 0.0005}]
        } else { lappend tout 1e300; lappend own 0 }
    }
    return [list $tin $tout $own]
}

# window_viol: coarse code changes at or after t1 (session 1's LOCK^, or EN's first rise when LOCK
# never rose there) with EN high and an edge in flight between the old and the new tap
proc behedges::window_viol {name d ses t1} {
    set hdr [dict get $d hdr]
    set tap [dict get $hdr tap_ps]; set ins0 [dict get $hdr ins0_ps]
    # per session: its bounds, LINE_IN times and LINE_OUT times (1e300: never comes)
    set S {}
    foreach s $ses {
        lassign $s a b
        lassign [behedges::pairs $name $d $a $b] tin tout
        while {[llength $tout] < [llength $tin]} { lappend tout 1e300 }
        lappend S [list $a $b $tin $tout]
    }
    set n 0
    foreach {t old new} [dict get $d DC] {
        if {$t < $t1} continue
        set k [expr {$old >> 3}]; set k2 [expr {$new >> 3}]
        if {$k == $k2} continue
        set lo [expr {min($k, $k2)}]; set hi [expr {max($k, $k2)}]
        foreach s $S {
            lassign $s a b tin tout
            if {$t < $a || ($b ne "" && $t >= $b)} continue
            # in flight: t_in <= t < t_out; both lists sorted, so a range of indices
            set j1 [behedges::nle $tout $t]
            set j2 [expr {[behedges::nle $tin $t] - 1}]
            for {set j $j1} {$j <= $j2} {incr j} {
                set p [expr {($t - [lindex $tin $j] - $ins0) / $tap}]
                if {$p >= $lo && $p < $hi} { incr n; break }
            }
            break
        }
    }
    return $n
}

# EN sessions: list of {t_rise t_fall} (t_fall = "" when EN stays high to the end)
proc behedges::sessions {d} {
    set out {}
    set en [dict get $d sig EN]
    set tr ""
    foreach t [dict get $en ET] v [dict get $en ED] {
        if {$v == 1 && $tr eq ""} { set tr $t }
        if {$v == 0 && $tr ne ""} { lappend out [list $tr $t]; set tr "" }
    }
    if {$tr ne ""} { lappend out [list $tr ""] }
    return $out
}
# first LOCK rising edge in (a, b] (b = "" : to the end), or ""
proc behedges::lock_rise {d a b} {
    set t [behedges::after [dict get $d sig LOCK R] $a]
    if {$t eq "" || ($b ne "" && $t > $b)} { return "" }
    return $t
}

proc behedges::measure_text {text name} {
    set d [behedges::parse $text $name]
    set hdr [dict get $d hdr]
    set T [dict get $hdr t_ps]
    set scen [dict get $hdr scenario]
    set cin [dict get $d sig CLK_IN R]
    set res [dict create]
    set ses [behedges::sessions $d]
    set tEN ""; set tEND ""; set tLOCK ""; set tDLL ""
    if {[llength $ses]} {
        lassign [lindex $ses 0] tEN tEND
        set tLOCK [behedges::lock_rise $d $tEN $tEND]
    }
    if {$scen in {lock mc harmonic}} {
        if {$tEN eq ""} { error "$name: EN never rises" }
        dict set res lock_cycles [expr {$tLOCK eq "" ? -1 : [behedges::count $cin $tEN $tLOCK]}]
        # the search's phases from STATE, first of each in order, within session 1
        set ev {}; set want wake
        foreach {t from to} [dict get $d ST] {
            if {$t <= $tEN} continue
            if {$tEND ne "" && $t > $tEND} break
            if {$want eq "wake" && $from == 1} { dict set ev wake $t; set want dll; continue }
            if {$want eq "dll" && $from == 4 && $to == 5} { dict set ev dll $t; set want dcc; continue }
            if {$want eq "dcc" && $to == 7} { dict set ev dcc $t; set want done; break }
        }
        if {[dict exists $ev dll]} { set tDLL [dict get $ev dll] }
    }
    if {$scen in {lock mc}} {
        set a $tEN
        foreach k {wake dll dcc phase} {
            set b [expr {$k eq "phase" ? $tLOCK : ([dict exists $ev $k] ? [dict get $ev $k] : "")}]
            if {$a eq "" || $b eq ""} { dict set res ${k}_cycles -1; set a "" } \
            else { dict set res ${k}_cycles [behedges::count $cin $a $b]; set a $b }
        }
        if {$tLOCK ne ""} {
            set ro [dict get $d sig CLK_OUT R]
            set i0 [behedges::nle $ro $tLOCK]
            set iw [expr {$i0 + 48}]
            if {$iw >= [llength $ro]} {
                error "$name: only [expr {[llength $ro] - $i0}] CLK_OUT rising edges after LOCK rose at $tLOCK: the duty/phase window needs 49"
            }
            if {$tEND ne "" && [lindex $ro $iw] > $tEND} {
                error "$name: EN falls at $tEND inside the duty/phase window after LOCK rose at $tLOCK (ends at [lindex $ro $iw])"
            }
            set dmax 0.0; set pmax 0.0
            for {set k [expr {$i0 + 16}]} {$k < $i0 + 48} {incr k} {
                lassign [behedges::period $name $d [lindex $ro $k] [lindex $ro $k+1] $T] du ph
                if {abs($du) > abs($dmax)} { set dmax $du }
                if {abs($ph) > abs($pmax)} { set pmax $ph }
            }
            dict set res duty_err [behedges::fmt $dmax]
            dict set res phase_err [behedges::fmt $pmax]
        }
        if {[llength $ses] > 1} {
            lassign [lindex $ses 1] t2 t2e
            set tl2 [behedges::lock_rise $d $t2 $t2e]
            dict set res relock_cycles [expr {$tl2 eq "" ? -1 : [behedges::count $cin $t2 $tl2]}]
        }
        set drops 0
        set l1 [behedges::lock_rise $d $tEN ""]
        if {$l1 ne ""} {
            set ch [lindex [dict get $d CH] 0]
            foreach t [dict get $d sig LOCK F] {
                if {$t <= $l1} continue
                if {$ch ne "" && $t >= $ch} break
                if {[behedges::level [dict get $d sig EN] $t]} { incr drops }
            }
        }
        dict set res lock_drops $drops
    }
    if {$scen eq "harmonic"} {
        if {![dict exists $hdr dmin_ps] || ![string is double -strict [dict get $hdr dmin_ps]]} {
            error "$name: header line '# dmin_ps <number>' missing (needed by the harmonic scenario)"
        }
        set dmin [dict get $hdr dmin_ps]
        # session 1's edges, [t(EN^), t(EN fall)): EN's fall parks both lines high at once
        # and drops the edges in flight (run = EN)
        set tto [expr {$tLOCK ne "" ? $tLOCK : ($tEND ne "" ? $tEND : [dict get $d last])}]
        if {[dict get $d LOS] ne ""} {
            # the line's delay = that of the edges leaving it (LINE_OUT time - its source time);
            # "the delay at t": the last edge out strictly before t; dmax over the edges out in
            # (t(EN^), t(LOCK^)] (session 1's end without LOCK)
            set ot {}; set dly {}
            foreach {t x} [dict get $d LOS] { if {$t > $tEN && $t <= $tto} { lappend ot $t; lappend dly [expr {$t - $x}] } }
            if {$ot eq ""} { error "$name: no LINE_OUT edge after EN rose" }
            set harm 0
            foreach t [list $tDLL $tLOCK] {
                if {$t eq ""} continue
                set k [expr {[behedges::nlt $ot $t] - 1}]
                if {$k >= 0 && [lindex $dly $k] >= $T + $dmin} { set harm 1 }
            }
            set dm [tcl::mathfunc::max {*}$dly]
        } else {
        lassign [behedges::pairs $name $d $tEN $tEND] tin tout
        set tin [lrange $tin 0 [llength $tout]-1]
        set dly [lmap a $tin b $tout {expr {$b - $a}}]
        if {$tin eq ""} { error "$name: no LINE_IN/LINE_OUT edge pairs after EN rose" }
        set harm 0
        foreach t [list $tDLL $tLOCK] {
            if {$t eq ""} continue
            set k [lsearch -sorted -real -bisect $tin $t]
            if {$k >= 0 && [lindex $dly $k] >= $T + $dmin} { set harm 1 }
        }
        set dm 0.0
        foreach a $tin x $dly { if {$a > $tto} break; if {$x > $dm} { set dm $x } }
        }
        dict set res harmonic_locks $harm
        dict set res dmax_T [behedges::fmt [expr {$dm/$T}]]
    }
    if {$scen eq "badin" && [dict get $d CH] eq ""} { error "$name: badin log without a CHANGE line" }
    if {$scen in {lock mc badin}} {
        set per [behedges::periods $name $d]
        set ch [dict get $d CH]
        set false 0
        foreach x $per {
            lassign $x r rn c du ph
            if {!$c || (abs($du) <= 2 && abs($ph) <= 2)} continue
            set j [lsearch -sorted -real -bisect $ch $r]
            if {$j >= 0 && [behedges::count $cin [lindex $ch $j] $r] <= 20} continue
            incr false
        }
        dict set res false_locks $false
    }
    if {$scen in {lock mc}} {
        set hw [expr {[dict exists $hdr tap_ps] + [dict exists $hdr ins0_ps]}]
        if {$hw == 1} {
            set miss [expr {[dict exists $hdr tap_ps] ? "ins0_ps" : "tap_ps"}]
            set have [expr {$miss eq "tap_ps" ? "ins0_ps" : "tap_ps"}]
            error "$name: header line '# $miss <number>' missing (the log has $have: window_viol needs both)"
        }
        if {$hw == 2} {
            set tap [dict get $hdr tap_ps]; set ins0 [dict get $hdr ins0_ps]
            if {![string is double -strict $tap] || $tap <= 0} { error "$name: header tap_ps '$tap' is not a positive number" }
            if {![string is double -strict $ins0]} { error "$name: header ins0_ps '$ins0' is not a number" }
            # from session 1's LOCK^; without it the whole run from EN^, offset by 1e6 (undecided)
            dict set res window_viol [expr {$tLOCK eq "" ? 1000000 + [behedges::window_viol $name $d $ses $tEN]
                                                          : [behedges::window_viol $name $d $ses $tLOCK]}]
        }
    }
    if {$scen eq "badin"} {
        set tret [lindex $ch end]
        # 32 counted in-spec periods in a row, each ending after t_ret, the 32nd within 400 edges
        set run 0; set rec 0
        foreach x $per {
            lassign $x r rn c du ph
            if {$c && $rn > $tret && abs($du) <= 2 && abs($ph) <= 2} { incr run } else { set run 0 }
            if {$run >= 32} {
                if {[behedges::count $cin $tret $rn] <= 400} { set rec 1 }
                break
            }
        }
        dict set res notrecovered [expr {!$rec}]
    }
    return $res
}

# ---- gather: every run folder (edges.log + point.txt) of a tree ----
proc behedges::runs {dir} {
    set out {}
    if {[file exists [file join $dir point.txt]] || [file exists [file join $dir edges.log]]} { lappend out $dir }
    foreach sub [lsort [glob -nocomplain -types d -directory $dir *]] { lappend out {*}[behedges::runs $sub] }
    return $out
}
proc behedges::gather {root} {
    if {![file isdirectory $root]} { error "$root: no such runs folder" }
    set res [dict create]; set mc [dict create]; set seen [dict create]
    set dirs [behedges::runs $root]
    if {$dirs eq ""} { error "$root: no run folders (edges.log with point.txt) under it" }
    foreach dir $dirs {
        set pf [file join $dir point.txt]; set lf [file join $dir edges.log]
        if {![file readable $pf]} { error "$dir: edges.log without point.txt" }
        if {![file readable $lf]} { error "$dir: point.txt without edges.log" }
        set f [open $pf]; set pt [string trim [read $f]]; close $f
        if {[regexp {^mc_([A-Za-z0-9_.+-]+)\s+([A-Za-z0-9_.+-]+)$} $pt -> point seed]} {
            set suf mc${seed}_$point
        } elseif {[regexp {^[A-Za-z0-9_.+-]+$} $pt]} {
            set point ""; set suf $pt
        } else {
            error "$pf: point '$pt' is not '<point>' or 'mc_<point> <seed>'"
        }
        if {[dict exists $seen $suf]} { error "$dir: point '$pt' also in [dict get $seen $suf]" }
        dict set seen $suf $dir
        set r [behedges::measure $lf]
        dict for {k v} $r { dict set res $k@$suf $v }
        if {$point ne ""} { dict lappend mc $point $r }
    }
    dict for {point runs} $mc {
        set keys {}
        foreach r $runs { foreach k [dict keys $r] { if {$k ni $keys} { lappend keys $k } } }
        foreach k $keys {
            set v {}; set never 0
            set cyc [string match *_cycles $k]
            foreach r $runs {
                if {![dict exists $r $k]} continue
                set x [dict get $r $k]
                if {$cyc && $x == -1} { incr never; continue }
                lappend v $x
            }
            set n [llength $v]
            dict set res $k@mcn_$point $n
            if {$cyc} {
                dict set res $k@mcnever_$point $never
                dict set res $k@mcmax_$point [expr {$never ? 1000000 : [tcl::mathfunc::max {*}$v]}]
            }
            if {$n == 0} continue
            set mu [expr {[tcl::mathop::+ {*}$v]/double($n)}]
            dict set res $k@mcmean_$point [behedges::fmt $mu]
            if {$n < 2} continue
            set ss 0.0; foreach x $v { set ss [expr {$ss + ($x-$mu)**2}] }
            set sg [expr {sqrt($ss/($n-1))}]
            dict set res $k@mcsigma_$point [behedges::fmt $sg]
            dict set res $k@mc3s_lo_$point [behedges::fmt [expr {$mu - 3*$sg}]]
            dict set res $k@mc3s_hi_$point [behedges::fmt [expr {$mu + 3*$sg}]]
        }
    }
    return $res
}

# ---- command line ----
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "gather"} {
        if {[llength $argv] != 3} { zidal::die "usage: tclsh flow/behedges.tcl gather <runs-folder> <out.tsv>" }
        lassign $argv - dir out
        if {[catch {behedges::gather $dir} res]} { zidal::die $res }
        zidal::write_result $out $res
        puts "behedges: [dict size $res] keys from $dir -> $out"
    } else {
        if {[llength $argv] < 1 || [llength $argv] > 2} {
            zidal::die "usage: tclsh flow/behedges.tcl <edges.log> ?out=<file>? | gather <runs-folder> <out.tsv>"
        }
        set log [lindex $argv 0]
        set out [file join [file dirname $log] edges.tsv]
        if {[llength $argv] == 2} {
            if {![regexp {^out=(.+)$} [lindex $argv 1] -> out]} { zidal::die "argument '[lindex $argv 1]' is not out=<file>" }
        }
        if {[catch {behedges::measure $log} res]} { zidal::die $res }
        zidal::write_result $out $res
        puts "behedges: $log -> $out"
    }
}
