# flow/cost.tcl -- what the simulations of a build cost, against the CI time budget.
#   tclsh flow/cost.tcl ?build=build? ?start=<unix seconds>?
# Reads every run folder <build>/<b>/runs/<bench>/<corner>/<view>/ (tagged folders <view>-<tag>
# and the part folders .../parts/<part>/ of a gathered run are not runs of their own; the view beh
# holds the loop model's measured results, not a simulation): its run.info, written by flow/sim.tcl,
# gives wall_s (seconds of wall time of its ngspice process(es), one thread each, so about
# core-seconds) and sim_ns (simulated nanoseconds over its transient analyses; 0 without one); a
# gathered run gives the sums over its parts and parts = their count (held against the part
# folders it lists, parts_dirs, and their own run.info); a bench's probe run (.../<view>/probe/)
# counts as bench <bench>/probe.  The behavioural loop model's runs (flow/behsim.tcl, one vvp each,
# <build>/beh/<variant>/<corner>/<scenario>/<point>/) write no run.info: their time is taken from
# the files they leave,
# point.txt (written before vvp starts) to sim.log (vvp's output, last written when it ends), and
# their simulated time from vvp's "$finish called at <t> (<unit>)" line.
# Prints (1) per block: runs, processes and core-minutes, the total, and the CI budget (45 minutes
# wall on 8 cores): the core-minutes against 8 x 45, the lower bound on 8 cores (the longest run or
# the core-minutes / 8), and with start= (make all records it in <build>/make.start) the wall
# minutes of the bench phase, from the start to the end of the last run that ended after it;
# (2) per block, bench and view: runs, simulated ns, core-seconds and core-seconds per simulated ns.
# Not counted: netlists, layouts, sign-off, extraction, Icarus compiles, synthesis, the reports.
# The budget is a report and never fails the build; a run with a result.tsv whose run.info is
# missing or unparsable (no wall_s or sim_ns, a value not a number, parts not its part folders'
# count or sum), a probe.txt without its run's wall_s, a finished loop-model run without its times, a bad argument or a build without runs is
# an error: "FAIL cost: ...", exit 1.
source [file join [file dirname [info script]] common.tcl]
namespace eval cost {
    variable budget_min 45
    variable budget_cores 8
}

# A run.info: dict of key -> value, or an error naming the file and the line it cannot read.
proc cost::info {file} {
    if {![file readable $file]} { error "no $file" }
    set d {}; set first 1
    foreach line [split [zidal::read_file $file] \n] {
        if {[string trim $line] eq ""} continue
        set cells [split $line \t]
        if {[llength $cells] != 2} { error "$file: unparsed line '$line'" }
        if {$first} {
            set first 0
            if {$cells ne {key value}} { error "$file: no 'key value' header" }
            continue
        }
        dict set d [lindex $cells 0] [string trim [lindex $cells 1]]
    }
    return $d
}
# A non-negative number of a run.info (key), or an error.
proc cost::num {file d key} {
    if {![dict exists $d $key]} { error "$file has no $key" }
    set v [dict get $d $key]
    if {![string is double -strict $v] || $v < 0 || $v != $v} { error "$file: $key '$v' is not a number >= 0" }
    return [expr {double($v)}]
}

# One ngspice run folder: a dict block bench corner view dir wall sim procs longest longest_dir end,
# or an error.  A gathered run (a run.info with parts, or part folders) counts as its parts: parts
# is their count, its part folders those its run.info lists (parts_dirs; else every folder under
# parts/), each with a run.info whose wall_s and sim_ns sum to the run's.
proc cost::one {dir b bench corner view notevar} {
    upvar $notevar notes
    set info [file join $dir run.info]
    set d [cost::info $info]
    set wall [cost::num $info $d wall_s]
    set sim [cost::num $info $d sim_ns]
    set procs 1; set longest $wall; set ldir $dir
    set pdirs [lsort [glob -nocomplain -type d [file join $dir parts *]]]
    if {[dict exists $d parts] || $pdirs ne ""} {
        if {![dict exists $d parts] || ![string is integer -strict [dict get $d parts]] || [dict get $d parts] < 1} {
            error "$info: a gathered run ([llength $pdirs] part folders) without a part count 'parts'"
        }
        if {[dict exists $d parts_dirs]} {
            foreach p $pdirs { if {$p ni [dict get $d parts_dirs]} { lappend notes "$p: a part folder its run.info does not list (an older part: not counted)" } }
            set pdirs [dict get $d parts_dirs]
        }
        set procs [dict get $d parts]
        if {$procs != [llength $pdirs]} { error "$info: parts $procs, but [llength $pdirs] part folders ([join $pdirs { }])" }
        # the sums over the parts, and the longest part (one core each)
        set sw 0.0; set ss 0.0; set longest 0.0
        foreach p $pdirs {
            set pi [file join $p run.info]
            set pd [cost::info $pi]
            set pw [cost::num $pi $pd wall_s]
            set sw [expr {$sw + $pw}]
            set ss [expr {$ss + [cost::num $pi $pd sim_ns]}]
            if {$pw > $longest} { set longest $pw; set ldir $p }
        }
        if {abs($sw - $wall) > 0.01*$wall + 1.0 || abs($ss - $sim) > 1e-6*$sim + 1e-3} {
            error "$info: wall_s $wall sim_ns $sim, its parts sum to wall_s $sw sim_ns $ss"
        }
    }
    set end [file mtime $info]
    foreach f {result.tsv probe.txt sim.log} { if {[file exists $dir/$f]} { set end [expr {max($end, [file mtime $dir/$f])}] } }
    dict create block $b bench $bench corner $corner view $view dir $dir wall $wall sim $sim \
        procs $procs longest $longest longest_dir $ldir end $end
}

# The ngspice runs of a build: list of dicts (cost::one).  A bench's probe run (its folder probe/
# under the view's, flow/sim.tcl phase=probe; probe.txt its result) counts as bench <bench>/probe.
# errors: list of texts (upvar); notes: list of texts (upvar).
proc cost::spice_runs {build errvar notevar} {
    upvar $errvar errors $notevar notes
    set out {}
    foreach vdir [lsort [glob -nocomplain -type d [file join $build * runs * * *]]] {
        set view [file tail $vdir]
        if {[string match *-* $view] || $view eq "beh"} continue
        lassign [lrange [file split $vdir] end-4 end] b - bench corner
        foreach {dir name res} [list $vdir $bench result.tsv [file join $vdir probe] $bench/probe probe.txt] {
            if {$dir ne $vdir && ![file isdirectory $dir]} continue
            set hasres [file exists [file join $dir $res]]
            if {![file exists [file join $dir run.info]]} {
                if {$hasres} { lappend errors "$dir has a $res but no run.info" } \
                else { lappend notes "$dir: no run.info and no result (not counted)" }
                continue
            }
            if {[catch {cost::one $dir $b $name $corner $view notes} r]} {
                if {$hasres} { lappend errors $r } else { lappend notes "$dir (no result): $r (not counted)" }
                continue
            }
            lappend out $r
        }
    }
    return $out
}

# fractional modification times of the files under a folder: dict path -> seconds (find's %T@;
# Tcl's file mtime has whole seconds only)
proc cost::mtimes {dir} {
    set out {}
    if {![file isdirectory $dir]} { return $out }
    if {[catch {exec find $dir -type f ( -name point.txt -o -name sim.log -o -name monitor.tsv ) -printf {%T@ %p\n}} txt]} {
        error "find in $dir: $txt"
    }
    foreach line [split $txt \n] {
        if {$line eq ""} continue
        if {![regexp {^([0-9.]+) (.+)$} $line -> t p] || ![string is double -strict $t]} { error "find in $dir: unparsed line '$line'" }
        dict set out $p $t
    }
    return $out
}
# simulated ns of a vvp log: "$finish called at <t> (<n><unit>)", or "" when there is none
proc cost::vvp_ns {log} {
    if {![regexp {\$finish called at (\d+) \((\d+)(s|ms|us|ns|ps|fs)\)} [zidal::read_file $log] -> t n u]} { return "" }
    expr {double($t) * $n * [dict get {s 1e9 ms 1e6 us 1e3 ns 1.0 ps 1e-3 fs 1e-6} $u]}
}
# The loop model's runs: list of dicts like cost::spice_runs (block beh, bench <variant>/<scenario>)
proc cost::beh_runs {build errvar notevar} {
    upvar $errvar errors $notevar notes
    set out {}
    set mt [cost::mtimes [file join $build beh]]
    set failed 0
    foreach dir [lsort [glob -nocomplain -type d [file join $build beh * * * *]]] {
        lassign [lrange [file split $dir] end-3 end] variant corner scenario point
        set pt [file join $dir point.txt]; set log [file join $dir sim.log]
        set done [file exists [file join $dir monitor.tsv]]
        if {![dict exists $mt $pt] || ![dict exists $mt $log]} {
            if {$done} { lappend errors "$dir: a finished loop-model run without [expr {[dict exists $mt $pt] ? "sim.log" : "point.txt"}]: its time is unknown" } \
            else { lappend notes "$dir: no point.txt or sim.log (not counted)" }
            continue
        }
        set wall [expr {[dict get $mt $log] - [dict get $mt $pt]}]
        set sim [cost::vvp_ns $log]
        if {$wall < 0 || $sim eq ""} {
            if {$done} { lappend errors "$dir: [expr {$sim eq "" ? "no '\$finish called at' line in $log" : "sim.log older than point.txt"}]"; continue }
            incr failed
            if {$sim eq ""} { set sim 0.0 }
            if {$wall < 0} continue
        }
        lappend out [dict create block beh bench $variant/$scenario corner $corner view beh dir $dir wall $wall sim $sim \
            procs 1 longest $wall longest_dir $dir end [dict get $mt $log]]
    }
    if {$failed} { lappend notes "$failed loop-model run(s) without a monitor.tsv (failed): their time is counted, their simulated time when vvp logged it" }
    return $out
}

proc cost::f1 {x} { format %.1f $x }
# core-seconds per simulated ns, "-" without simulated time
proc cost::per_ns {wall sim} { expr {$sim > 0 ? [format %.3g [expr {$wall/$sim}]] : "-"} }

# The report: {text nerrors totals}; totals: dict core_min procs runs longest longest_dir bench_min
# (bench_min "" without start).  now: the time the report is made (seconds).
proc cost::run {build {start ""} {now ""}} {
    set errors {}; set notes {}
    if {$now eq ""} { set now [clock seconds] }
    if {$start ne "" && (![string is double -strict $start] || $start <= 0)} {
        return [list "FAIL cost: start='$start' is not a time in seconds since 1970\n" 1 {}]
    }
    set runs [concat [cost::spice_runs $build errors notes] [cost::beh_runs $build errors notes]]
    if {$runs eq "" && $errors eq ""} { lappend errors "no run in $build (no <b>/runs/*/*/*/run.info, no beh/ runs): run make first" }
    set out "== Simulation cost (flow/cost.tcl) of $build: wall seconds of each simulator process, one core each\n"
    # (1) per block
    set blk {}
    foreach r $runs {
        set b [dict get $r block]
        foreach {k v} [list runs 1 procs [dict get $r procs] wall [dict get $r wall] sim [dict get $r sim]] {
            dict set blk $b $k [expr {([dict exists $blk $b $k] ? [dict get $blk $b $k] : 0) + $v}]
        }
    }
    append out [format "%-14s %7s %9s %10s\n" block runs processes core-min]
    set tw 0.0; set tr 0; set tp 0
    foreach b [lsort [dict keys $blk]] {
        lassign [lmap k {runs procs wall} {dict get $blk $b $k}] n np w
        append out [format "%-14s %7d %9d %10s\n" $b $n $np [cost::f1 [expr {$w/60.0}]]]
        set tw [expr {$tw + $w}]; incr tr $n; incr tp $np
    }
    append out [format "%-14s %7d %9d %10s\n" total $tr $tp [cost::f1 [expr {$tw/60.0}]]]
    # the long pole: the longest single process (a gathered run's longest part)
    set longest 0.0; set ldir ""
    foreach r $runs { if {[dict get $r longest] > $longest} { set longest [dict get $r longest]; set ldir [dict get $r longest_dir] } }
    set cores $cost::budget_cores; set bmin $cost::budget_min
    set coremin [expr {$tw/60.0}]
    set bound [expr {max($coremin/$cores, $longest/60.0)}]
    append out "Budget (CI): $bmin min wall on $cores cores = [expr {$bmin*$cores}] core-minutes\n"
    append out "  simulation: [cost::f1 $coremin] core-minutes ([cost::f1 [expr {100.0*$coremin/($bmin*$cores)}]] % of [expr {$bmin*$cores}]): [expr {$coremin <= $bmin*$cores ? "holds" : "EXCEEDED"}]\n"
    append out "  longest run: [cost::f1 [expr {$longest/60.0}]] min[expr {$ldir ne "" ? " ($ldir)" : ""}]; lower bound on $cores cores\
        max(core-minutes / $cores, longest run) = [cost::f1 $bound] min: [expr {$bound <= $bmin ? "holds" : "EXCEEDED"}]\n"
    set bench_min ""
    if {$start ne ""} {
        set end ""
        foreach r $runs { if {[dict get $r end] >= $start && ($end eq "" || [dict get $r end] > $end)} { set end [dict get $r end] } }
        if {$end eq ""} {
            set bench_min 0.0
            append out "  bench phase: no run ended after make started ([clock format [expr {int($start)}] -format {%Y-%m-%d %H:%M:%S}]): nothing simulated again\n"
        } else {
            set bench_min [expr {($end - $start)/60.0}]
            append out "  bench phase: [cost::f1 $bench_min] min wall, from make's start [clock format [expr {int($start)}] -format {%H:%M:%S}]\
                to the end of its last run [clock format [expr {int($end)}] -format {%H:%M:%S}]: [expr {$bench_min <= $bmin ? "holds" : "EXCEEDED"}]\n"
        }
        append out "  make all to this report: [cost::f1 [expr {($now - $start)/60.0}]] min wall\n"
    } else { append out "  bench phase: wall not measured (no start=; make all passes it)\n" }
    if {[dict exists $blk beh]} { append out "  block beh: the behavioural loop model's vvp runs (bench = variant/scenario)\n" }
    append out "  not counted: netlists, layouts, sign-off, extraction, Icarus compiles, synthesis, reports\n"
    # (2) per block, bench and view
    set tab {}
    foreach r $runs {
        set k [list [dict get $r block] [dict get $r bench] [dict get $r view]]
        foreach {f v} [list runs 1 wall [dict get $r wall] sim [dict get $r sim]] {
            dict set tab $k $f [expr {([dict exists $tab $k $f] ? [dict get $tab $k $f] : 0) + $v}]
        }
    }
    append out "\n[format "%-14s %-18s %-5s %6s %12s %12s %12s" block bench view runs sim-ns core-s core-s/ns]\n"
    foreach k [lsort [dict keys $tab]] {
        lassign $k b n v
        lassign [lmap f {runs wall sim} {dict get $tab $k $f}] nr w sm
        append out [format "%-14s %-18s %-5s %6d %12s %12s %12s\n" $b $n $v $nr [format %.4g $sm] [cost::f1 $w] [cost::per_ns $w $sm]]
    }
    foreach n $notes { append out "note: $n\n" }
    foreach e $errors { append out "FAIL cost: $e\n" }
    set totals [dict create core_min $coremin procs $tp runs $tr longest $longest longest_dir $ldir bench_min $bench_min blocks $blk table $tab]
    list $out [llength $errors] $totals
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create build [file join $zidal::root build] start ""]
    foreach a $argv {
        if {![regexp {^(\w+)=(.*)$} $a -> k v] || $k ni {build start}} {
            puts "FAIL cost: bad argument '$a' (usage: tclsh flow/cost.tcl ?build=<dir>? ?start=<unix seconds>?)"; exit 1
        }
        dict set opt $k $v
    }
    lassign [cost::run [dict get $opt build] [dict get $opt start]] text nerr
    puts -nonewline $text
    if {$nerr} { puts "FAIL cost: $nerr run(s) whose cost cannot be read"; exit 1 }
    puts "OK   cost: every run's cost read (the budget is reported, not gated)"
}
