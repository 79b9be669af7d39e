# The trimmed model library (flow/trimlib.tcl, used by flow/sim.tcl): a small block
# (tests/cases/trimlib: two inverters at four sizes, one through a subcircuit, one with nf=2)
# gives the same operating point and the same mismatch draws (tt_mm, setseed/mc_source) with
# the trimmed library as with the kit's full library line; a size no bin holds and a device the
# kit lacks each stop the run before ngspice with one FAIL line naming the device; a wrong kit
# still gives the flow's kit error.

namespace eval ttl {}
# a build folder for case $name: the case netlist $net as the block's schematic netlist
proc ttl::setup {name net} {
    set b [file join $::tbuild trimlib $name]
    file delete -force $b
    file mkdir $b/netlist
    file copy [file join $zidal::root tests cases trimlib $net.spice] $b/netlist/inv.spice
    return $b
}
proc ttl::sim {b bench args} {
    t::sh tclsh flow/sim.tcl tests/cases/trimlib/inv $b bench=$bench corner=tt view=sch {*}$args
}

set ::tests(trimlib.same_results_as_full_library) {
    set b [ttl::setup good inv]
    set bad {}; set n 0
    foreach bench {op mc} {
        foreach {tag args} {trim {} full {models=full}} {
            lassign [ttl::sim $b $bench tag=$tag {*}$args] rc out
            if {$rc} { error "$bench $tag: $out" }
        }
        set t [zidal::read_file $b/runs/$bench/tt/sch-trim/meas.txt]
        set f [zidal::read_file $b/runs/$bench/tt/sch-full/meas.txt]
        incr n [llength [split [string trim $t] \n]]
        if {$t ne $f} { lappend bad "$bench: trimmed {[string trim $t]} != full {[string trim $f]}" }
    }
    # the runs used what they should: the full run the kit line, the trimmed run its own
    # library holding the mismatch switch of tt_mm and only some bins of each FET
    set deck [zidal::read_file $b/runs/mc/tt/sch-trim/deck.spice]
    set lib $b/runs/mc/tt/sch-trim/models.lib.spice
    if {![regexp -line "^\\.lib [string map {. \\.} $lib] tt_mm\$" $deck]} { lappend bad "trimmed deck does not load $lib tt_mm" }
    set text [zidal::read_file $lib]
    if {![regexp -line {^\.param MC_MM_SWITCH=1\s*$} $text]} { lappend bad "no MC_MM_SWITCH=1 in the trimmed tt_mm" }
    if {![regexp {sky130_fd_pr__nfet_01v8: (\d+) of (\d+) bins} $text -> k all] || $k >= $all} { lappend bad "nfet bins not trimmed" }
    if {![regexp -line {^\.lib \S+/sky130\.lib\.spice tt_mm$} [zidal::read_file $b/runs/mc/tt/sch-full/deck.spice]]} {
        lappend bad "models=full did not keep the kit line"
    }
    # mismatch is on: the draws differ from each other
    set m [zidal::read_result $b/runs/mc/tt/sch-trim/result.tsv]
    if {[llength [lsort -unique [dict values $m]]] < 2} { lappend bad "the mismatch draws are all equal: [dict values $m]" }
    list [expr {$bad eq ""}] "$n values identical (operating point, 2 mismatch draws)[expr {$bad eq "" ? "" : ": [join $bad {; }]"}]"
}

set ::tests(trimlib.missing_device_or_bin_named) {
    set bad {}; set msgs {}
    foreach {case want} {
        badbin "FAIL sim inv/op: tt/sch: trimlib: device 'sky130_fd_pr__nfet_01v8' at L=0.1 W=0.65 nf=1 (instance x5 in subckt half): no bin*"
        baddev "FAIL sim inv/op: tt/sch: trimlib: device 'sky130_fd_pr__pfet_1v8' (instance x4 in subckt half) is not defined*"
    } {
        set b [ttl::setup $case $case]
        lassign [ttl::sim $b op] rc out
        set lines [split [string trim $out] \n]
        if {!($rc != 0 && [llength $lines] == 1 && [string match $want $out])} { lappend bad "$case: rc $rc: $out" }
        if {[file exists $b/runs/op/tt/sch/sim.log]} { lappend bad "$case: ngspice ran" }
        lappend msgs [string range $out 0 70]
    }
    list [expr {$bad eq ""}] [expr {$bad eq "" ? [join $msgs { | }] : [join $bad {; }]}]
}

set ::tests(trimlib.nokit) {
    set b [ttl::setup nokit inv]
    lassign [t::sh env PDK=nokit tclsh flow/sim.tcl tests/cases/trimlib/inv $b bench=op corner=tt view=sch] rc out
    lassign [t::sh env PDK=nokit tclsh flow/trimlib.tcl tests/cases/trimlib/inv/bench/op.spice $b/x.lib.spice] rc2 out2
    set ok [expr {$rc != 0 && $rc2 != 0 && [llength [split [string trim $out] \n]] == 1
                  && [string match "ERROR: kit 'nokit' not found*" $out] && [string match "ERROR: kit 'nokit' not found*" $out2]
                  && ![file exists $b/x.lib.spice]}]
    list $ok "sim rc $rc, trimlib rc $rc2: [string range $out 0 80]"
}
