# tests/run.tcl -- the CI form (make test): the whole flow at the short corner set, then
# every test.  Each test prints PASS/FAIL <name> and its wall seconds; the last line is
# "N passed, N failed".
#   tclsh tests/run.tcl ?only=<glob>?   (only= runs the matching tests, without make all;
#                                        only='?*' runs them all without make all)
# The tests run in parallel: JOBS (default: the core count) workers, each a process
# `tclsh tests/run.tcl worker=<queue folder>` that takes units from a queue (one test, or a list
# of tests that share a path, t::together), dearest first (t::secs), until none is left.  The
# lines are printed in name order (each test's own output first, as when run one at a time).  A
# test whose worker crashes, hangs (t::limit) or never reports it fails.
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow common.tcl]
source [file join $here .. flow check.tcl]
source [file join $here .. flow xcheck.tcl]
zidal::pdk_check
cd $zidal::root
set ::build [file join $zidal::root build]
set ::tbuild [file join $::build tests]
set ::passed 0; set ::failed 0
set ::only "*"; set ::worker ""
foreach a $argv { regexp {^only=(.*)$} $a -> ::only; regexp {^worker=(.*)$} $a -> ::worker }

namespace eval t {
    # Wall seconds of the tests of 1 s or more, measured in a parallel run (8 workers, 8 cores): the
    # order of the queue only (dearest first; a test not listed runs after the listed ones, in name
    # order).  Never part of a verdict.
    variable secs {
        line.half_step                           177.0
        signoff.pex_repeatable                    70.0
        gates                                    173.2
        flow.half_step_within_1ps                 39.4
        fault.device_missized                     17.7
        beh.model_mc_draws                        16.8
        probes.clean_dcdl_pairs                   16.3
        fault.ring_strap                          16.3
        fault.tap_open                            15.4
        fault.vss_strap                           14.6
        trimlib.same_results_as_full_library      13.0
        fault.hv_spacing                          10.9
        fault.taps_missing                        10.3
        flow.mc_count_and_repeatable               8.5
        fault.rails_short                          7.9
        fault.guard_ring_missing                   7.8
        ctrl.synth                                 7.3
        probes.oct_label_swap_fails                7.2
        probes.top_label_swap_fails                6.8
        ctrl.synth_foreign_cell                    6.0
        signoff.half_step_catches_coarse_step      5.2
        probes.absent_probe_fails                  4.3
        probes.netgen_report_strict                4.1
        probes.slice_label_swap_fails              4.0
        probes.clean_slice_pairs                   3.9
        signoff.sch_wrong_netlist_fails            1.6
        behline.tables_roundtrip                   1.3
        signoff.pex_without_caps_fails             1.2
        fault.duty_select_tied                     1.2
        behline.split_min_both_orders              1.2
        ctrl.rtl_units                             1.1
        behline.split_recovers                     1.1
        beh.false_lock_planted                     1.1
        datasheet.area_is_gds_bbox                 1.0
        behline.missing_input                      1.0
    }
    # Tests that share a path run one after the other in one worker, in name order (as in a run one
    # at a time):
    #  - build/tests/behline/synth_tables: tbl::synth_tables (tests/t_behline.tcl) writes it for the
    #    first of them that needs it, the others read it (two writing at once spoil it);
    #  - the tagged runs flow/sim.tcl rewrites in build/<b>/runs/ (flow.half_step_within_1ps:
    #    sch-halfstep, flow.mc_count_and_repeatable: sch-rep1..3) are among the runs
    #    signoff.real_runs_recorded_their_netlist reads (a run.info half written, or its folder just
    #    cleaned, would fail it);
    #  - build/tests/dcdl_sch: tdl::netlist (tests/t_dcdl.tcl) writes the line's netlist there when
    #    the build has none.
    variable together {
        {beh.model_mc_draws beh.model_open_loop behline.model_bad_corner behline.percode_sum behline.slowest_corner}
        {flow.half_step_within_1ps flow.mc_count_and_repeatable signoff.real_runs_recorded_their_netlist}
        {dcdl.enables_hazard_free dcdl.selects_gray dcdl.selects_gray_catches}
    }
    # a test without a result after this many ticks of one second is hung: its worker is killed
    # (with every process under it) and the test fails
    variable limit 1200
    variable mark "\x01zidal-test "
}
proc t::report {name ok {msg ""} {secs ""}} {
    set dt [expr {$secs eq "" ? "" : " \[[format %.1f $secs] s\]"}]
    if {$ok} { incr ::passed; puts "PASS $name[expr {$msg ne "" ? "  ($msg)" : ""}]$dt" } \
    else     { incr ::failed; puts "FAIL $name: $msg$dt" }
}
# run a test body in this process; an error in it is a failure, never a silent skip.  Returns
# {ok msg passed failed seconds}: passed/failed are what the body counted itself (tests/t_gates.tcl
# counts each gate case), the test's own verdict not included
proc t::test {name body} {
    set p0 $::passed; set f0 $::failed
    set t0 [clock milliseconds]
    # each body runs in its own scope (apply), so tests never share a variable by accident
    if {[catch {apply [list {} $body]} res]} {
        set ok 0; set msg $res
    } else {
        lassign $res ok msg
        if {![string is boolean -strict $ok]} { set ok 0; set msg "the test returned '$res', not {ok msg}" }
    }
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    list [expr {$ok ? 1 : 0}] $msg [expr {$::passed - $p0}] [expr {$::failed - $f0}] $dt
}
# run a command, return {exit-code output}
proc t::sh {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    regsub {\n?child process exited abnormally$} $out {} out
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $code]} { set code 1 }
        return [list $code $out]
    }
    return [list 0 $out]
}
proc t::files {glob} { lsort [glob -nocomplain $glob] }

# ---- worker: claim a unit of the queue (rename it into taken/), run its tests, repeat ----------
# Each test's output is framed by "<mark>begin name" and "<mark>end name ok msg passed failed s"
# (msg in base64) lines on stdout.
proc t::worker {q} {
    variable mark
    fconfigure stdout -buffering line
    while 1 {
        set unit ""
        foreach u [lsort [glob -nocomplain -tails -directory $q/todo *]] {
            if {![catch {file rename $q/todo/$u $q/taken/[pid].$u}]} { set unit $u; break }
        }
        if {$unit eq ""} break
        foreach name [zidal::read_file $q/taken/[pid].$unit] {
            puts "${mark}begin [list $name]"
            if {[info exists ::tests($name)]} {
                lassign [t::test $name $::tests($name)] ok msg dp df dt
            } else { lassign [list 0 "no test of that name" 0 0 0.0] ok msg dp df dt }
            flush stdout
            puts "${mark}end [list $name $ok [binary encode base64 [encoding convertto utf-8 $msg]] $dp $df $dt]"
        }
    }
}

# ---- the parallel run: queue, workers, results printed in name order ---------------------------
# queue unit u (a list of test names) under name key; written aside first, renamed into todo/
proc t::enqueue {key u} {
    variable q
    zidal::write_file $q/new/$key $u
    file rename $q/new/$key $q/todo/$key
}
proc t::spawn {} {
    variable q; variable W; variable alive; variable nw
    set ch [open |[list [info nameofexecutable] [file join $::here run.tcl] worker=$q </dev/null 2>@1] r]
    fconfigure $ch -blocking 0 -buffering line -translation lf
    set id [incr nw]
    array set W [list $id,ch $ch $id,pid [pid $ch] $id,cur "" $id,ticks 0 $id,out {} $id,began 0 $id,killed 0]
    incr alive
    fileevent $ch readable [list t::readable $id]
}
proc t::readable {id} {
    variable W
    while {[gets $W($id,ch) line] >= 0} { t::line $id $line }
    if {[eof $W($id,ch)]} { t::gone $id }
}
proc t::line {id line} {
    variable W; variable mark
    set i [string first $mark $line]
    if {$i < 0} { lappend W($id,out) $line; return }
    # a marker after output without its newline
    if {$i > 0} { lappend W($id,out) [string range $line 0 $i-1] }
    set m [string range $line [expr {$i + [string length $mark]}] end]
    switch -- [lindex $m 0] {
        begin { set W($id,cur) [lindex $m 1]; set W($id,ticks) 0; set W($id,began) 1 }
        end {
            lassign [lrange $m 1 end] name ok msg dp df dt
            t::result $name $ok [encoding convertfrom utf-8 [binary decode base64 $msg]] $dp $df $dt $W($id,out)
            set W($id,out) {}; set W($id,cur) ""
        }
    }
}
proc t::result {name ok msg dp df dt out} {
    variable R
    if {![info exists R($name)]} { set R($name) [list $ok $msg $dp $df $dt $out] }
    t::print
}
# print the results in name order, as far as they are in
proc t::print {} {
    variable order; variable next; variable R
    while {$next < [llength $order] && [info exists R([lindex $order $next])]} {
        set name [lindex $order $next]
        lassign $R($name) ok msg dp df dt out
        foreach l $out { puts $l }
        incr ::passed $dp; incr ::failed $df
        t::report $name $ok $msg $dt
        incr next
    }
    flush stdout
}
# a worker's pipe closed: the test it was running fails, the rest of its units go back to the queue
proc t::gone {id} {
    variable W; variable q; variable R; variable alive; variable requeued; variable limit; variable stray; variable done
    set ch $W($id,ch); set wpid $W($id,pid)
    fconfigure $ch -blocking 1
    set how "exit code 0"
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set how "exit code [lindex $ec 2]" }
            CHILDKILLED { set how "killed by [lindex $ec 2]" }
            default     { set how [string trim $err] }
        }
    }
    set cur $W($id,cur)
    if {$cur ne ""} {
        set why [expr {$W($id,killed) ? "no result after $limit s: taken as hung, its worker (pid $wpid) killed"
                                       : "its worker (pid $wpid) ended ($how) before reporting it"}]
        t::result $cur 0 $why 0 0 $W($id,ticks) $W($id,out)
    } elseif {[llength $W($id,out)]} { lappend stray {*}$W($id,out) }
    set W($id,out) {}
    foreach f [glob -nocomplain -directory $q/taken $wpid.*] {
        set rest [lmap n [zidal::read_file $f] { expr {[info exists R($n)] ? [continue] : $n} }]
        if {[llength $rest]} { t::enqueue [format 0000-%03d [incr requeued]] $rest }
        file delete $f
    }
    incr alive -1
    # a worker that got as far as a test is replaced while work is left (one that ends at its
    # start is not: its tests would then never be reported, and fail)
    if {$W($id,began) && [glob -nocomplain -directory $q/todo *] ne ""} { t::spawn }
    if {$alive == 0} { set done 1 }
}
# one tick a second: count the ticks of each worker's running test; past the limit, kill it
proc t::tick {} {
    variable W; variable nw; variable limit
    for {set id 1} {$id <= $nw} {incr id} {
        if {![info exists W($id,ch)] || $W($id,cur) eq "" || $W($id,killed)} continue
        if {[incr W($id,ticks)] >= $limit} { set W($id,killed) 1; t::kill_tree $W($id,pid) }
    }
    after 1000 t::tick
}
# kill a process and every process under it
proc t::kill_tree {top} {
    set kids {}
    if {![catch {exec ps -e -o pid= -o ppid=} ps]} {
        foreach {p pp} $ps { dict lappend kids $pp $p }
    }
    set all {}; set todo [list $top]
    while {[llength $todo]} {
        set todo [lassign $todo p]
        lappend all $p
        if {[dict exists $kids $p]} { lappend todo {*}[dict get $kids $p] }
    }
    foreach p $all { catch {exec kill -KILL $p} }
}
proc t::parallel {names} {
    variable together; variable secs; variable q; variable order $names; variable next 0
    variable alive 0; variable nw 0; variable requeued 0; variable stray {}; variable done 0
    variable R; variable W
    array unset R; array unset W
    # units: the lists of tests sharing a path (those selected), then each other test alone
    set units {}; set grouped {}
    foreach g $together {
        set g [lsort [lmap n $g { expr {$n in $names ? $n : [continue]} }]]
        if {[llength $g]} { lappend units $g; lappend grouped {*}$g }
    }
    foreach n $names { if {$n ni $grouped} { lappend units [list $n] } }
    # dearest first by the table (stable: equal ones in name order); a unit none of whose tests is
    # in the table last
    set cost {}
    foreach u $units {
        set s -1.0
        foreach n $u { if {[dict exists $secs $n]} { set s [expr {max($s, 0.0) + [dict get $secs $n]}] } }
        lappend cost [list $s $u]
    }
    set q [file join $::tbuild .queue.[pid]]
    file delete -force $q
    file mkdir $q/todo $q/taken $q/new
    set i 0
    foreach c [lsort -real -decreasing -index 0 $cost] { t::enqueue [format %04d [incr i]] [lindex $c 1] }
    set n [expr {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0
                 ? $::env(JOBS) : [exec nproc]}]
    for {set k 0} {$k < min($n, [llength $units])} {incr k} { t::spawn }
    after 1000 t::tick
    vwait ::t::done
    after cancel t::tick
    foreach name $names {
        if {![info exists R($name)]} { t::result $name 0 "never reported by a worker (every worker has ended)" 0 0 0 {} }
    }
    foreach l $stray { puts $l }
    file delete -force $q
}

foreach f [lsort [glob [file join $here t_*.tcl]]] { source $f }

if {$::worker ne ""} { t::worker $::worker; exit 0 }
if {$::only eq "*"} {
    puts "== make all (SET=short, JOBS=[expr {[info exists ::env(JOBS)] ? $::env(JOBS) : [exec nproc]}])"
    set rc [catch {exec make --no-print-directory all >@stdout 2>@stderr}]
    t::report "make all: spec table, sign-off and independent checks" [expr {!$rc}] "see the table above"
}
set names [lsort [lsearch -all -inline -glob [array names ::tests] $::only]]
if {[llength $names]} { t::parallel $names }
puts "$::passed passed, $::failed failed"
exit [expr {$::failed ? 1 : 0}]
