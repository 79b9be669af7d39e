# Sign-off gates (DRC in both tools, guard ring, LVS, extraction count, netlist, layout):
# each has a case just past its limit that must fail and one just inside that must pass
# (tests/gates.tcl, inputs in tests/cases/).  Each case counts as one test.
source [file join $here gates.tcl]
# More cases (same form as gates::cases):
#  - latch-up, Magic LU.2/LU.3 (tests/cases/lutap: a tap cell, an inv_1 at x um): the inverter's
#    far diffusion edge 14.915 um from the tap's contact passes, 14.920 um fails (Magic's
#    reach: 17 x 0.84 + 0.635 um of growth from the tap contact, the rule says 15 um);
#  - supply connected by metal (flow/lvs.tcl's supply check; tests/cases/rows2: two hd rows,
#    VGND rails strapped or not): unstrapped, netgen matches and the check fails;
#  - the shared layout helpers (flow/maglib.tcl, tests/cases/maglib) draw DRC-clean layout.
lappend gates::cases \
    drc_latchup_tap_14.915  lutap   {{layout x=14.22} drc}           OK   {[dict get $r magic_total] == 0} \
    drc_latchup_tap_14.920  lutap   {{layout x=14.225} drc}          FAIL {[dict get $r magic:LU.2] > 0 && [dict get $r magic:LU.3] > 0} \
    lvs_supply_strapped     rows2   {netlist {layout strap=1} lvs}   OK   {[dict get $r supplies] == 2 && [dict get $r supplies_split] == 0} \
    lvs_supply_via_substrate rows2  {netlist {layout strap=0} lvs}   FAIL {[dict get $r match] == 1 && [dict get $r supplies_split] == 1} \
    layout_maglib_helpers_clean maglib {layout drc}                  OK   {}
set ::tests(gates) {
    lassign [gates::run] p f
    # each case printed its own PASS/FAIL line; this wrapper's report stands for one of them
    if {$f} { incr ::passed $p; incr ::failed [expr {$f - 1}] } else { incr ::passed [expr {$p - 1}] }
    list [expr {$f == 0}] "all $p sign-off gate cases above"
}
