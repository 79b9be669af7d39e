# Sign-off gates (DRC in both tools, guard ring, LVS, extraction count, netlist, layout):
# each has a case just past its limit that must fail and one just inside that must pass
# (tests/gates.tcl, inputs in tests/cases/).  Each case counts as one test.
source [file join $here gates.tcl]
set ::tests(gates) {
    lassign [gates::run] p f
    # each case printed its own PASS/FAIL line; this wrapper's report stands for one of them
    if {$f} { incr ::passed $p; incr ::failed [expr {$f - 1}] } else { incr ::passed [expr {$p - 1}] }
    list [expr {$f == 0}] "all $p sign-off gate cases above"
}
