# Bad input stops at once with a clear message: wrong kit, unset PDK_ROOT, unknown corner,
# frequency or VDDH outside the brief's range; make release refuses while rows are unmet.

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
