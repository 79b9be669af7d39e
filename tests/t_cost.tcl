# The simulator cost and the CI time budget (flow/cost.tcl, printed by make all), on synthetic builds
# under $::tbuild/cost: the sums per block and per block/bench/view and the cost per simulated ns
# from unequal run.info values in both orders; a gathered run counted as its parts (their count held
# against the part folders); the longest run and the latest end (the bench phase) in both orders;
# the budget lines just past and just inside 45 min on 8 cores; the loop model's times from its
# files; a run with a result.tsv and no readable wall_s fails, exit 1.
source [file join $zidal::root flow cost.tcl]
namespace eval tcost {}

# one ngspice run: <d>/<b>/runs/<bench>/<corner>/<view>/, run.info from a dict (or none when info
# is "none"), a result.tsv unless nores; every file's time set to end (seconds) when given
proc tcost::run {d path info {end ""} {nores 0}} {
    set dir [file join $d {*}[split $path /]]
    file mkdir $dir
    if {$info ne "none"} { zidal::write_result $dir/run.info $info }
    if {!$nores} { zidal::write_result $dir/result.tsv [dict create x 1] }
    if {$end ne ""} { foreach f [glob -nocomplain $dir/*] { file mtime $f $end } }
    return $dir
}
# one loop-model run: point.txt at t0, sim.log (vvp's $finish line unless fin is "") at t0 + wall
proc tcost::beh {d path t0 wall fin {done 1}} {
    set dir [file join $d beh {*}[split $path /]]
    file mkdir $dir
    zidal::write_file $dir/point.txt "p\n"
    zidal::write_file $dir/sim.log "VCD info\n[expr {$fin ne "" ? "tb.sv:273: \$finish called at $fin\n" : ""}]"
    if {$done} { zidal::write_file $dir/monitor.tsv "key\tvalue\n" }
    file mtime $dir/point.txt $t0
    file mtime $dir/sim.log [expr {$t0 + $wall}]
    if {$done} { file mtime $dir/monitor.tsv [expr {$t0 + $wall}] }
    return $dir
}
proc tcost::fresh {name} {
    set d [file join $::tbuild cost $name]
    file delete -force $d; file mkdir $d
    return $d
}
# the line of table (2) for block/bench/view: {runs sim-ns core-s core-s/ns}
proc tcost::row2 {text b n v} {
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lrange $w 0 2] eq [list $b $n $v] && [llength $w] == 7} { return [lrange $w 3 end] }
    }
    error "no line $b $n $v in the table"
}
# the line of table (1) for a block: {runs processes core-min}
proc tcost::row1 {text b} {
    foreach l [split $text \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[lindex $w 0] eq $b && [llength $w] == 4 && [string is integer [lindex $w 1]]} { return [lrange $w 1 end] }
    }
    error "no line $b in the block table"
}

# Sums per block and per block/bench/view, and core-seconds per simulated ns, in both orders of
# unequal values: blk/b1 at tt sch 30 s / 10 ns and pex 90 s / 10 ns (3 and 9 s/ns), a bench without
# a transient (sim_ns 0: "-"), a gathered run of two parts (100 + 20 s, 5 + 5 ns: 2 processes, 1 run);
# a tagged folder <view>-<tag> and a part folder are not runs of their own.
set ::tests(cost.sums_and_per_ns) {
    set bad {}
    foreach order {0 1} {
        set d [tcost::fresh sums$order]
        lassign [expr {$order ? {90 30} : {30 90}}] wa wb
        tcost::run $d blk/runs/b1/tt/sch [dict create block blk wall_s $wa sim_ns 10]
        tcost::run $d blk/runs/b1/tt/pex [dict create block blk wall_s $wb sim_ns 10]
        tcost::run $d blk/runs/b1/tt/sch-extra none
        tcost::run $d oth/runs/dc/ss/sch [dict create wall_s 12 sim_ns 0]
        lassign [expr {$order ? {20 100} : {100 20}}] p1 p2
        tcost::run $d oth/runs/long/tt/sch [dict create wall_s 120 sim_ns 10 parts 2]
        tcost::run $d oth/runs/long/tt/sch/parts/a [dict create wall_s $p1 sim_ns 5]
        tcost::run $d oth/runs/long/tt/sch/parts/b [dict create wall_s $p2 sim_ns 5]
        # a probe run (phase=probe: .../<view>/probe/, probe.txt) is bench <bench>/probe
        set pr [tcost::run $d oth/runs/long/tt/sch/probe [dict create wall_s 6 sim_ns 2] "" 1]
        zidal::write_file $pr/probe.txt "k\t1\n"
        lassign [cost::run $d] text nerr tot
        if {$nerr} { lappend bad "order $order: $nerr errors: $text"; continue }
        foreach {b n v want} [list blk b1 sch [list 1 10 $wa.0 [expr {$wa/10}]] \
                                  blk b1 pex [list 1 10 $wb.0 [expr {$wb/10}]] \
                                  oth dc sch {1 0 12.0 -} oth long sch {1 10 120.0 12} oth long/probe sch {1 2 6.0 3}] {
            set got [tcost::row2 $text $b $n $v]
            if {$got ne $want} { lappend bad "order $order $b/$n/$v: {$got}, want {$want}" }
        }
        foreach {b want} {blk {2 2 2.0} oth {3 4 2.3} total {5 6 4.3}} {
            set got [tcost::row1 $text $b]
            if {$got ne $want} { lappend bad "order $order block $b: {$got}, want {$want}" }
        }
        if {abs([dict get $tot core_min] - 258/60.0) > 1e-9} { lappend bad "order $order: core_min [dict get $tot core_min]" }
        if {[regexp {sch-extra|parts/} [join [dict keys [dict get $tot table]]]]} { lappend bad "order $order: a tagged or part folder counted" }
    }
    list [expr {$bad eq ""}] [join $bad {; }]
}

# The longest run (the long pole: a gathered run's longest part, not the sum of its parts) and the
# end of the bench phase (the latest run that ended after make started) are maxima: unequal values
# in both orders; a run that ended before the start is not the phase's end.
set ::tests(cost.longest_and_latest) {
    set bad {}
    set t0 1700000000
    foreach order {0 1} {
        set d [tcost::fresh longest$order]
        lassign [expr {$order ? {600 300} : {300 600}}] w1 w2
        lassign [expr {$order ? {1500 900} : {900 1500}}] e1 e2
        tcost::run $d a/runs/x/tt/sch [dict create wall_s $w1 sim_ns 1] [expr {$t0 + $e1}]
        tcost::run $d a/runs/x/tt/pex [dict create wall_s $w2 sim_ns 1] [expr {$t0 + $e2}]
        # parts of 500 and 100 s: the longest part 500 s is shorter than the 600 s run
        lassign [expr {$order ? {100 500} : {500 100}}] p1 p2
        tcost::run $d b/runs/y/tt/sch [dict create wall_s 600 sim_ns 2 parts 2] [expr {$t0 - 100}]
        tcost::run $d b/runs/y/tt/sch/parts/1 [dict create wall_s $p1 sim_ns 1]
        tcost::run $d b/runs/y/tt/sch/parts/2 [dict create wall_s $p2 sim_ns 1]
        lassign [cost::run $d $t0 [expr {$t0 + 2000}]] text nerr tot
        if {$nerr} { lappend bad "order $order: $text"; continue }
        if {[dict get $tot longest] != 600 || ![string match */a/runs/x/tt/* [dict get $tot longest_dir]]} {
            lappend bad "order $order: longest [dict get $tot longest] ([dict get $tot longest_dir]), want 600 (a/x)"
        }
        if {abs([dict get $tot bench_min] - 25.0) > 1e-9} { lappend bad "order $order: bench phase [dict get $tot bench_min] min, want 25 (the later end)" }
        # the gathered run alone: its longest part, 500 s, not 600 (the sum) nor 100
        file delete -force $d/a
        lassign [cost::run $d $t0 [expr {$t0 + 2000}]] text nerr tot
        if {[dict get $tot longest] != 500} { lappend bad "order $order: gathered run's longest [dict get $tot longest], want 500" }
        if {![string match "*no run ended after make started*" $text]} { lappend bad "order $order: a run ended before the start counted as the bench phase" }
    }
    list [expr {$bad eq ""}] [join $bad {; }]
}

# The budget lines (a report, never an error): 45 min wall on 8 cores = 360 core-minutes.  Just past
# and just inside: the core-minutes (8 runs of 45.01 / 44.99 min), the lower bound by the longest run
# (one run of 45.01 / 44.99 min), the lower bound by the core-minutes / 8 (9 runs of 40.01 min: 360.09
# core-min / 8 = 45.01 > 40.01 the longest), and the bench phase (45.01 / 44.99 min after start).
set ::tests(cost.budget_gate) {
    set bad {}; set n 0
    set t0 1700000000
    foreach {what runs wall end line pat} {
        "core-minutes past"   8 2700.6 0    simulation  {simulation: 360.1 core-minutes * EXCEEDED}
        "core-minutes inside" 8 2699.4 0    simulation  {simulation: 359.9 core-minutes * holds}
        "longest past"        1 2700.6 0    longest     {longest run: 45.0 min * = 45.0 min: EXCEEDED}
        "longest inside"      1 2699.4 0    longest     {longest run: 45.0 min * = 45.0 min: holds}
        "core/8 past"         9 2400.6 0    longest     {longest run: 40.0 min * = 45.0 min: EXCEEDED}
        "core/8 inside"       9 2399.4 0    longest     {longest run: 40.0 min * = 45.0 min: holds}
        "bench phase past"    1 60     2701 bench       {bench phase: 45.0 min wall, * EXCEEDED}
        "bench phase inside"  1 60     2699 bench       {bench phase: 45.0 min wall, * holds}
    } {
        set d [tcost::fresh budget]
        for {set i 0} {$i < $runs} {incr i} {
            tcost::run $d b/runs/r$i/tt/sch [dict create wall_s $wall sim_ns 1] [expr {$t0 + $end}]
        }
        lassign [cost::run $d $t0 [expr {$t0 + 3000}]] text nerr
        set l [string trim [lsearch -inline -glob [split $text \n] "  $line*"]]
        incr n
        if {$nerr || ![string match $pat $l]} { lappend bad "$what: [expr {$nerr ? "$nerr errors" : "'$l', want '$pat'"}]" }
    }
    # the report never fails the build on time
    set d [tcost::fresh budget]
    tcost::run $d b/runs/r/tt/sch [dict create wall_s 99999 sim_ns 1]
    lassign [t::sh tclsh flow/cost.tcl build=$d start=$t0] rc out
    if {$rc != 0 || ![string match *EXCEEDED* $out]} { lappend bad "a budget exceeded: exit $rc" }
    list [expr {$bad eq ""}] "$n cases[expr {$bad eq "" ? "" : ": [join $bad {; }]"}]"
}

# A run whose cost cannot be read fails (exit 1, naming it): result.tsv with run.info lacking wall_s
# or sim_ns, with no run.info, with wall_s not a number; a gathered run whose parts count is not its
# part folders', or whose parts do not sum to it.  The same build with each fixed passes (exit 0);
# a folder without a result and without wall_s (a run that did not finish) is a note, not an error.
set ::tests(cost.unreadable_run_fails) {
    set bad {}
    foreach {what info extra want} {
        "clean"                   {wall_s 10 sim_ns 1}             {}                   0
        "no wall_s"               {sim_ns 1}                       {}                   1
        "no sim_ns"               {wall_s 10}                      {}                   1
        "wall_s not a number"     {wall_s 1O sim_ns 1}             {}                   1
        "wall_s negative"         {wall_s -1 sim_ns 1}             {}                   1
        "no run.info"             none                             {}                   1
        "parts: 2 folders, 3 said" {wall_s 20 sim_ns 2 parts 3}    {parts}              1
        "parts: 2 folders, 2 said" {wall_s 20 sim_ns 2 parts 2}    {parts}              0
        "parts not summed"        {wall_s 50 sim_ns 2 parts 2}     {parts}              1
        "no parts count"          {wall_s 20 sim_ns 2}             {parts}              1
        "unfinished run, no wall_s" {sim_ns 1}                     {nores}              0
        "parts_dirs: the 2 listed" {wall_s 20 sim_ns 2 parts 2 parts_dirs LIST} {parts stale} 0
        "parts_dirs: 1 of 2 listed" {wall_s 20 sim_ns 2 parts 2 parts_dirs ONE} {parts}     1
        "probe.txt, no wall_s"    {wall_s 10 sim_ns 1}             {probe}              1
        "probe.txt, wall_s"       {wall_s 10 sim_ns 1}             {probe probeok}      0
    } {
        set d [tcost::fresh unreadable]
        tcost::run $d ok/runs/b/tt/sch [dict create wall_s 5 sim_ns 1]
        set base $d/blk/runs/b/ff/pex
        set info [string map [list LIST [list [list $base/parts/1 $base/parts/2]] ONE [list $base/parts/1]] $info]
        set dir [tcost::run $d blk/runs/b/ff/pex $info "" [expr {"nores" in $extra}]]
        if {"parts" in $extra} {
            foreach p {1 2} { tcost::run $d blk/runs/b/ff/pex/parts/$p [dict create wall_s 10 sim_ns 1] }
        }
        if {"stale" in $extra} { tcost::run $d blk/runs/b/ff/pex/parts/old [dict create sim_ns 1] }
        if {"probe" in $extra} {
            set pr [tcost::run $d blk/runs/b/ff/pex/probe [expr {"probeok" in $extra ? {wall_s 3 sim_ns 1} : {sim_ns 1}}] "" 1]
            zidal::write_file $pr/probe.txt "k\t1\n"
        }
        lassign [t::sh tclsh flow/cost.tcl build=$d] rc out
        if {$rc != $want} { lappend bad "$what: exit $rc (want $want)"; continue }
        if {$want && ![string match "*FAIL cost: *blk/runs/b/ff/pex*" $out]} { lappend bad "$what: the run is not named: $out" }
        if {!$want && ![string match "*OK   cost*" $out]} { lappend bad "$what: no OK line" }
    }
    # a build without any run cannot be reported
    set d [tcost::fresh empty]
    lassign [t::sh tclsh flow/cost.tcl build=$d] rc out
    if {$rc != 1 || ![string match "*no run in*" $out]} { lappend bad "empty build: exit $rc" }
    lassign [t::sh tclsh flow/cost.tcl build=$d start=soon] rc out
    if {$rc != 1} { lappend bad "start=soon: exit $rc" }
    list [expr {$bad eq ""}] [join $bad {; }]
}

# The loop model's runs (no run.info): wall from point.txt to sim.log, simulated time from vvp's
# "$finish called at" line in its unit, summed per variant/scenario in both orders of unequal
# values; a finished run (monitor.tsv) without that line fails, an unfinished one is a note.
set ::tests(cost.beh_times) {
    set bad {}
    set t0 1700000000
    foreach order {0 1} {
        set d [tcost::fresh beh$order]
        lassign [expr {$order ? {7 3} : {3 7}}] w1 w2
        tcost::beh $d design/tt/lock/p1 $t0 $w1 "2000000 (1fs)"
        tcost::beh $d design/tt/lock/p2 $t0 $w2 "6000 (1ps)"
        tcost::beh $d ver1/ss/mc/p1 $t0 4 "1000000 (1fs)"
        lassign [cost::run $d] text nerr tot
        if {$nerr} { lappend bad "order $order: $text"; continue }
        # 3 + 7 s over 2 + 6 ns; 4 s over 1 ns
        foreach {n want} {design/lock {2 8 10.0 1.25} ver1/mc {1 1 4.0 4}} {
            set got [tcost::row2 $text beh $n beh]
            if {$got ne $want} { lappend bad "order $order $n: {$got}, want {$want}" }
        }
        if {[tcost::row1 $text beh] ne {3 3 0.2}} { lappend bad "order $order: block line {[tcost::row1 $text beh]}" }
        if {[dict get $tot longest] != 7} { lappend bad "order $order: longest [dict get $tot longest], want 7" }
    }
    set d [tcost::fresh behbad]
    tcost::beh $d design/tt/lock/p1 $t0 3 ""
    lassign [t::sh tclsh flow/cost.tcl build=$d] rc out
    if {$rc != 1 || ![string match "*FAIL cost: *design/tt/lock/p1*finish*" $out]} { lappend bad "a finished run without its \$finish line: exit $rc" }
    set d [tcost::fresh behunfinished]
    tcost::beh $d design/tt/lock/p1 $t0 3 "" 0
    tcost::beh $d design/tt/lock/p2 $t0 3 "1000 (1ps)"
    lassign [t::sh tclsh flow/cost.tcl build=$d] rc out
    if {$rc != 0 || ![string match "*note: 1 loop-model run*" $out]} { lappend bad "an unfinished run: exit $rc: $out" }
    list [expr {$bad eq ""}] [join $bad {; }]
}

# make all prints the cost: its recipe records the start before the steps and runs flow/cost.tcl
# with it after the datasheets, inside the recipe's rc logic.
set ::tests(cost.make_all_prints_it) {
    set mk [zidal::read_file [file join $zidal::root Makefile]]
    if {![regexp {\nall:[^\n]*\n((?:\t[^\n]*\n)+)} $mk -> recipe]} { error "no all: recipe in the Makefile" }
    set s [string first {date +%s > $(BUILD)/make.start} $recipe]
    set st [string first {$(STEPS)} $recipe]
    set ds [string first {flow/datasheet.tcl} $recipe]
    set c [string first {flow/cost.tcl build=$(BUILD) start=$$(cat $(BUILD)/make.start) || rc=1} $recipe]
    set ex [string first {exit $$rc} $recipe]
    list [expr {$s >= 0 && $s < $st && $ds >= 0 && $c > $ds && $ex > $c}] "start at $s, steps at $st, datasheet at $ds, cost at $c, exit at $ex"
}
