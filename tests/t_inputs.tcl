# Bad input stops at once with a clear message: wrong kit, unset PDK_ROOT, unknown corner,
# frequency or VDDH outside the brief's range; make release refuses while rows are unmet;
# a bad make command line (SET, BUILD, counts, make check without results) writes nothing.

set ::tests(input.nokit) {
    lassign [t::sh env PDK=nokit make --no-print-directory test] rc out
    list [expr {$rc != 0 && [string match "*kit 'nokit' not found*" $out] && [llength [split $out \n]] < 6}] \
        "PDK=nokit make test -> rc $rc: [string range [lindex [split $out \n] 0] 0 90]"
}
set ::tests(input.no_pdk_root) {
    lassign [t::sh env -u PDK_ROOT make --no-print-directory test] rc out
    list [expr {$rc != 0 && [string match "*PDK_ROOT is not set*sky130A*" $out]}] "rc $rc: [string range $out 0 90]"
}
set ::tests(input.unknown_corner) {
    lassign [t::sh tclsh flow/sim.tcl blocks/lvlshift $::build/lvlshift bench=clock corner=xx view=sch] rc out
    list [expr {$rc != 0 && [string match "*unknown corner 'xx'*known: tt*" $out]}] [string range $out 0 90]
}
set ::tests(input.freq_above_range) {
    lassign [t::sh tclsh flow/sim.tcl blocks/lvlshift $::tbuild/lvlshift bench=clock corner=tt view=sch freq=161e6] rc out
    list [expr {$rc != 0 && [string match "*freq=161e6*outside the brief's range*" $out]}] [string range $out 0 90]
}
set ::tests(input.freq_below_range) {
    lassign [t::sh tclsh flow/sim.tcl blocks/lvlshift $::tbuild/lvlshift bench=clock corner=tt view=sch freq=39e6] rc out
    list [expr {$rc != 0 && [string match "*freq=39e6*outside*" $out]}] [string range $out 0 90]
}
set ::tests(input.vddh_above_range) {
    lassign [t::sh tclsh flow/sim.tcl blocks/lvlshift $::tbuild/lvlshift bench=clock corner=tt view=sch vddh=3.7] rc out
    list [expr {$rc != 0 && [string match "*vddh=3.7*outside*" $out]}] [string range $out 0 90]
}
set ::tests(input.unknown_view) {
    lassign [t::sh tclsh flow/sim.tcl blocks/lvlshift $::build/lvlshift bench=clock corner=tt view=foo] rc out
    list [expr {$rc != 0 && [string match "*unknown view 'foo'*" $out]}] [string range $out 0 90]
}
set ::tests(input.release_refused_while_unmet) {
    lassign [t::sh make --no-print-directory release] rc out
    set n [llength [zidal::read_tsv [zidal::unmet_file]]]
    list [expr {$n == 0 || ($rc != 0 && [string match "*refused*" $out])}] "unmet rows $n, rc $rc"
}

# A bad make command line stops while make reads the Makefile (flow/args.tcl): one line
# naming the value, exit non-zero, and nothing written (the BUILD folder is not created).
# Runs make with MAKEFLAGS unset so an outer make's flags never leak in.
proc t::refused {pattern args} {
    lassign [t::sh env -u MAKEFLAGS -u MAKELEVEL make --no-print-directory {*}$args] rc out
    set lines [split [string trim $out] \n]
    set ok [expr {$rc != 0 && [llength $lines] == 1 && [string match $pattern $out]}]
    return [list $ok "make $args -> rc $rc, [llength $lines] line(s): [string range [lindex $lines 0] 0 140]"]
}
set ::tests(input.bad_set) {
    set b [file join $::tbuild input_bad_set]
    file delete -force $b
    # the allowed names are the set column of spec/corners.tsv, not a second list
    set sets {}
    foreach c [zidal::read_tsv [zidal::corner_file]] { if {[dict get $c set] ni $sets} { lappend sets [dict get $c set] } }
    lassign [t::refused "*SET=foo is not a corner set (allowed: [join $sets {, }];*" SET=foo BUILD=$b] ok msg
    list [expr {$ok && "short" in $sets && ![file exists $b]}] "$msg; BUILD created: [file exists $b]"
}
set ::tests(input.build_with_space) {
    set b [file join $::tbuild input_sp]
    file delete -force $b "$b x"
    lassign [t::refused "*BUILD=\"$b x\": make cannot handle a space*" "BUILD=$b x"] ok msg
    list [expr {$ok && ![file exists $b] && ![file exists "$b x"] && ![file exists x]}] \
        "$msg; written: [file exists $b] [file exists "$b x"] [file exists x]"
}
set ::tests(input.build_with_colon) {
    set b [file join $::tbuild input_c:1]
    file delete -force $b [file join $::tbuild input_c]
    lassign [t::refused "*BUILD=\"$b\": make cannot handle*':'*" BUILD=$b] ok msg
    list [expr {$ok && ![file exists $b] && ![file exists [file join $::tbuild input_c]]}] $msg
}
set ::tests(input.build_is_file) {
    file mkdir $::tbuild
    set b [file join $::tbuild input_file]
    file delete -force $b
    zidal::write_file $b "not a folder\n"
    set before [file mtime $b]
    lassign [t::refused "*BUILD=$b is an existing file, not a folder*" BUILD=$b] ok1 msg1
    lassign [t::refused "*BUILD=$b is an existing file*" clean BUILD=$b] ok2 msg2
    set same [expr {[file isfile $b] && [zidal::read_file $b] eq "not a folder\n" && [file mtime $b] == $before}]
    file delete $b
    list [expr {$ok1 && $ok2 && $same}] "$msg1; make clean too: $ok2; file untouched: $same"
}
set ::tests(input.build_is_project) {
    set bad {}
    # N=1 is refused after BUILD: a safety net, should the BUILD check ever let one through
    foreach b [list . .. [file dirname $zidal::root] $zidal::root] {
        lassign [t::refused "*BUILD=$b is the project folder or holds it*" clean BUILD=$b N=1] ok msg
        if {!$ok} { lappend bad $msg }
    }
    list [expr {$bad eq "" && [file exists Makefile]}] [expr {$bad eq "" ? "make clean BUILD=. / .. / the project / its parent refused" : [join $bad "; "]}]
}
set ::tests(input.bad_counts) {
    set b [file join $::tbuild input_counts]
    file delete -force $b
    set bad {}
    foreach {arg pat} {NMC=1 "*NMC=1: want 0 (skip*" NMC=x "*NMC=x: want*" N=1 "*N=1: want*>= 2*" JOBS=0 "*JOBS=0: want*"} {
        lassign [t::refused $pat $arg BUILD=$b] ok msg
        if {!$ok} { lappend bad $msg }
    }
    list [expr {$bad eq "" && ![file exists $b]}] [expr {$bad eq "" ? "NMC=1, NMC=x, N=1, JOBS=0 refused" : [join $bad "; "]}]
}
set ::tests(input.check_without_results) {
    set b [file join $::tbuild input_nores]
    file delete -force $b
    lassign [t::refused "*no results in BUILD=$b: run `make BUILD=$b` first*" check BUILD=$b] ok1 msg1
    set made [file exists $b]
    file mkdir $b
    lassign [t::refused "*no results in BUILD=$b*" check BUILD=$b] ok2 msg2
    lassign [t::refused "*no results in BUILD=$b*" xcheck BUILD=$b] ok3 msg3
    set empty [expr {[glob -nocomplain -directory $b *] eq ""}]
    file delete -force $b
    list [expr {$ok1 && $ok2 && $ok3 && !$made && $empty}] "$msg1; folder created: $made; empty folder: $ok2, xcheck: $ok3, still empty: $empty"
}
# make help lists every variable of the Makefile (the `?=` lines) with its default
set ::tests(input.help_lists_variables) {
    lassign [t::sh env -u MAKEFLAGS -u MAKELEVEL make --no-print-directory help] rc out
    set miss {}; set n 0
    foreach line [split [zidal::read_file Makefile] \n] {
        if {![regexp {^([A-Z]+)\s*\?=\s*(.*)$} $line -> v d]} continue
        incr n
        if {![regexp -line "^\\s+[string map {$ \\$ ( \\( ) \\)} $v=$d]\\s+\\S" $out]} { lappend miss $v }
    }
    list [expr {$rc == 0 && $n >= 7 && $miss eq ""}] "$n variables, missing from make help: [join $miss {, }]"
}
# make NMC=0: plan writes no Monte Carlo bench rule and lists the skipped benches
set ::tests(input.nmc0_skips_mc) {
    set b [file join $::tbuild input_nmc0]
    file delete -force $b
    lassign [t::sh tclsh flow/plan.tcl $b short 0] rc out
    set mk [zidal::read_file $b/flow.mk]
    set mcb {}
    foreach t [lsort [glob blocks/*/bench/*.spice]] {
        if {[zidal::bench_mc $t]} {
            lappend mcb "[file tail [file dirname [file dirname $t]]]/[file rootname [file tail $t]]"
        }
    }
    # the behavioural model's Monte Carlo baseline is skipped with them (flow/plan.tcl)
    if {[file exists handover/zidal.v]} { lappend mcb ctrl/baseline }
    set skipped [lmap r [zidal::read_tsv $b/skipped.tsv] {dict get $r bench}]
    set rules [regexp -all {/runs/mc/} $mk]
    lassign [t::sh tclsh flow/plan.tcl $b short 30] rc2 out2
    set back [expr {[regexp -all {/runs/mc/} [zidal::read_file $b/flow.mk]] > 0 && ![file exists $b/skipped.tsv]}]
    file delete -force $b
    list [expr {$rc == 0 && $rc2 == 0 && $mcb ne "" && $rules == 0 && [lsort $skipped] eq [lsort $mcb] && $back}] \
        "mc benches [join $mcb {, }]; skipped.tsv [join $skipped {, }]; mc rules with NMC=0: $rules; back with NMC=30: $back"
}
