# What the flow actually used, read back from every run folder (deck.spice, dut.spice,
# run.info), compared with the spec's corner list, conditions and RC pairing; the step
# control (half step within 1 ps); Monte Carlo count and repeatability.

namespace eval tflow {}
# every simulator run: plain runs, the parts of a run in parts and the probes (a gathered run's own
# run.info has no deck: its parts are checked)
proc tflow::runs {} {
    concat [t::files $::build/*/runs/*/*/*/run.info] [t::files $::build/*/runs/*/*/*/parts/*/run.info] \
        [t::files $::build/*/runs/*/*/*/probe/run.info]
}
proc tflow::corner {name} { lindex [zidal::corners $name] 0 }

set ::tests(flow.decks_match_corner_list) {
    set bad {}; set n 0
    set conds {}
    foreach r [zidal::read_tsv [file join $zidal::root spec conditions.tsv]] {
        if {[dict get $r set] in {all short}} { dict set conds [dict get $r name] [dict get $r values] }
    }
    foreach f [tflow::runs] {
        set run [file dirname $f]
        if {[string match *-* [file tail $run]] || [string match *-* [file tail [file dirname [file dirname $run]]]]} continue  ;# tagged test runs
        set info [zidal::read_result $f]
        if {[dict exists $info parts_dirs]} continue
        set c [tflow::corner [dict get $info corner]]
        set deck [zidal::read_file $run/deck.spice]
        set dut [zidal::read_file $run/dut.spice]
        set mc [expr {[zidal::directive $deck MC 0] eq "1"}]
        set want [dict get $c model][expr {$mc ? "_mm" : ""}]
        incr n
        # the kit library, or that section trimmed into the run folder (flow/trimlib.tcl)
        set kitlib [file join [zidal::kit] libs.tech combined sky130.lib.spice]
        if {![regexp -line {^\.lib\s+(\S+)\s+(\S+)\s*$} $deck -> lib sec] || $sec ne $want ||
            ($lib ne $kitlib && !($lib eq "$run/models.lib.spice" &&
                                  [string match "* Section $sec of $kitlib,*" [zidal::read_file $lib]]))} {
            lappend bad "$run: model section [expr {[info exists sec] ? $sec : {?}}] != $want"
        }
        if {![regexp -line {^\.temp\s+(\S+)} $deck -> tmp] || $tmp != [dict get $c temp]} { lappend bad "$run: temp" }
        if {![regexp -line -nocase {^V\w*\s+vdd\s+0\s+(\S+)\s*$} $deck -> v] || $v != [dict get $c vdd]} { lappend bad "$run: VDD" }
        if {[regexp -line -nocase {^V\w*\s+vddh\s+0\s+(\S+)\s*$} $deck -> v] && $v != [dict get $c vddh]} { lappend bad "$run: VDDH" }
        # the foreach lists of the deck are the spec's conditions
        foreach {ph key} {vh vddh f freq} {
            if {[regexp -line "^\\s*foreach $ph (.*)$" $deck -> vals] && [string trim $vals] ne [dict get $conds $key]} {
                lappend bad "$run: $key points '$vals' != spec '[dict get $conds $key]'"
            }
        }
        set view [dict get $info view]
        set b [dict get $info block]
        set want [expr {$view eq "pex" ? "pex/$b.[dict get $c rc].spice" : "netlist/$b.spice"}]
        if {![string match "*$want" [lindex [regexp -inline -line {^\.include\s+(\S+)} $dut] 1]]} {
            lappend bad "$run: DUT netlist is not $want"
        }
        if {[file exists $run/.spiceinit] && ![string match "*num_threads=1*" [zidal::read_file $run/.spiceinit]]} {
            lappend bad "$run: not one thread"
        }
    }
    # every short corner ran every bench of every block on each view
    foreach b [glob -nocomplain -type d $::build/*/runs/*] {
        set bench [file tail $b]
        # the behavioural model's result folders (view beh only) are tests/t_behview.tcl's
        if {[lsort -unique [lmap d [glob -nocomplain -type d $b/*/*] {file tail $d}]] eq "beh"} continue
        set cs [lmap d [glob -nocomplain -type d $b/*] {file tail $d}]
        set want [zidal::bench_corners $zidal::root/blocks/[file tail [file dirname [file dirname $b]]]/bench/$bench.spice]
        foreach c $want { if {$c ni $cs} { lappend bad "$b: corner $c not run" } }
    }
    list [expr {$bad eq "" && $n > 0}] "$n run folders[expr {$bad eq "" ? "" : ": [join [lrange $bad 0 4] {; }]"}]"
}

# The same delays at half the max step, within 1 ps (default 5 ps -> 2.5 ps).
# tflow::step_agree: the delays (keys) of two run folders of one bench within 1 ps: {n bad}.  Each
# run's deck must have run at the step its run.info names, or the two could be one run twice
# (tests/t_signoff.tcl shows it fails on a coarse step).
proc tflow::step_agree {keys a h} {
    set bad {}; set n 0
    foreach d [list $a $h] {
        set step [dict get [zidal::read_result $d/run.info] step]
        foreach t [zidal::tran_steps [zidal::read_file $d/deck.spice]] {
            if {[lindex $t 1] ne $step} { lappend bad "[file tail $d]: '[lindex $t 0]' not at its step $step" }
        }
    }
    set ra [zidal::read_result $a/result.tsv]
    dict for {k v} [zidal::read_result $h/result.tsv] {
        if {[lindex [split $k @] 0] ni $keys} continue
        if {![dict exists $ra $k]} { lappend bad "$k not in [file tail $a]"; continue }
        incr n
        if {abs($v - [dict get $ra $k]) > 1.0} { lappend bad "$k [format %.2f [dict get $ra $k]] vs [format %.2f $v] at [file tail $h]" }
    }
    list $n $bad
}
set ::tests(flow.half_step_within_1ps) {
    set bad {}; set n 0
    foreach {blk bench keys} {dcdl_slice delay {tdr tdf} lvlshift clock {tpr tpf}} {
        # at 160 MHz and VDDH 3.3 V only (a point of the default run) to keep CI short
        set out [exec tclsh flow/sim.tcl blocks/$blk $::build/$blk bench=$bench corner=tt view=sch \
                     step=2.5p freq=160e6 vddh=3.3 tag=halfstep]
        set r $::build/$blk/runs/$bench/tt
        lassign [tflow::step_agree $keys $r/sch $r/sch-halfstep] k b
        incr n $k
        foreach x $b { lappend bad "$blk $x" }
    }
    list [expr {$bad eq "" && $n > 0}] "$n delays[expr {$bad eq "" ? "" : ": [join $bad {; }]"}]"
}

set ::tests(flow.mc_count_and_repeatable) {
    set bad {}
    foreach f [t::files $::build/*/runs/mc/*/*/result.tsv] {
        if {[string match *-* [file tail [file dirname $f]]]} continue   ;# tagged test runs
        set r [zidal::read_result $f]
        if {![dict exists $r mc_runs] || [dict get $r mc_runs] != 30} { lappend bad "$f: not 30 Monte Carlo runs" }
    }
    if {[llength [t::files $::build/*/runs/mc/*/*/result.tsv]] == 0} { lappend bad "no mc results" }
    foreach {tag seed} {rep1 1 rep2 1 rep3 7} {
        exec tclsh flow/sim.tcl blocks/lvlshift $::build/lvlshift bench=mc corner=tt view=sch nmc=3 seed=$seed tag=$tag
        set rep($tag) [zidal::read_result $::build/lvlshift/runs/mc/tt/sch-$tag/result.tsv]
    }
    if {$rep(rep1) ne $rep(rep2)} { lappend bad "same seed, different results" }
    if {$rep(rep1) eq $rep(rep3)} { lappend bad "other seed, same results" }
    list [expr {$bad eq ""}] [join $bad {; }]
}
