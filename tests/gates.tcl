# tests/gates.tcl -- tests of the sign-off gates in flow/: for each gate a case just
# inside its limit (must print OK) and one just past it (must FAIL), on the small
# inputs in tests/cases/.  Each case runs in its own folder build/tests/<case>/.
#   standalone:  tclsh tests/gates.tcl ?case-glob ...?   (exit code = failed cases)
#   integrated:  source tests/gates.tcl; gates::run ?globs?  -> {passed failed}
namespace eval gates {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    # name  block  steps (each "step ?key=value ...?")  expected verdict of the last
    # step  extra check (Tcl expr; $r = last step's result.tsv dict, $out = its output)
    variable cases {
        netlist_inv_ok          inv        {netlist}                        OK   {}
        netlist_missing_symbol  badsym     {netlist}                        FAIL {[string match *IS?MISSING* $out]}
        layout_one_box_ok       layoutcase {{layout draw=1}}                OK   {}
        layout_empty_cell       layoutcase {{layout draw=0}}                FAIL {[dict get $r shapes] == 0}
        layout_saves_subcells   hvring     {layout}                         OK   {[dict get $r cells_saved] == 3}
        layout_script_error     layoutcase {{layout raise=1}}               FAIL {[string match *deliberate* $out]}
        drc_met1_space_0.140    m1space    {{layout space=0.14} drc}        OK   {}
        drc_met1_space_0.135    m1space    {{layout space=0.135} drc}       FAIL {[dict get $r magic:met1.2] > 0 && [dict get $r klayout:m1.2] > 0}
        drc_hvnwell_space_2.000 hvnwell    {{layout space=2.0} drc}         OK   {}
        drc_hvnwell_space_1.995 hvnwell    {{layout space=1.995} drc}       FAIL {[dict get $r magic:nwell.8] > 0}
        drc_inv_clean           inv        {layout drc}                     OK   {}
        guard_closed_rings      hvring     {layout guardring}               OK   {[dict get $r hv_devices] == 2}
        guard_gap_one_grid      hvring     {{layout gap=0.005} guardring}   FAIL {[string match *open* $out]}
        guard_no_contacts       hvring     {{layout contacts=0} guardring}  FAIL {[string match *contact* $out]}
        guard_no_pring          hvring     {{layout ring=0} guardring}      FAIL {}
        guard_no_nring_in_well  hvring     {{layout nguard=0} guardring}    FAIL {[string match *n+* $out]}
        guard_no_hv_device      inv        {layout guardring}               OK   {[dict get $r hv_devices] == 0}
        lvs_inv_match           inv        {netlist layout lvs}             OK   {}
        lvs_inv_w_one_grid      inv        {netlist {layout wn=0.425} lvs}  FAIL {[string match *property* $out]}
        lvs_inv_open_net        inv        {netlist {layout open=1} lvs}    FAIL {}
        lvs_inv_shorted_ports   inv        {netlist {layout short=1} lvs}   FAIL {[string match *missing?in?the?layout* $out]}
        lvs_stdcell_match       sc         {netlist layout lvs}             OK   {}
        pex_inv_nom             inv        {layout {pex rc=nom}}            OK   {[dict get $r R] > 0 && [dict get $r C] > 0}
        pex_inv_hrhc            inv        {layout {pex rc=hrhc}}           OK   {[dict get $r R] > 0}
        pex_wire_zero_R         wire       {layout {pex rc=nom}}            FAIL {[dict get $r R] == 0 && [dict get $r C] > 0}
    }
}

# Run one flow step; returns {rc output}.  Scripts run with an empty HOME.
proc gates::step {step blockdir build args} {
    variable root
    set rc [catch {exec tclsh [file join $root flow $step.tcl] $blockdir $build {*}$args 2>@1} out]
    return [list $rc $out]
}

# Result table of a step.
proc gates::result {build step} {
    set f [file join $build $step result.tsv]
    if {![file exists $f]} { return {} }
    set r {}
    foreach line [lrange [split [string trim [read [set h [open $f]]][close $h]] \n] 1 end] {
        lassign [split $line \t] k v; dict set r $k $v
    }
    return $r
}

# One case: earlier steps must be OK, the last one must give $expect (the printed
# verdict and the exit code both) and pass the extra check.
proc gates::case {name block steps expect check} {
    variable root
    set dir [file join $root build tests $name]
    file delete -force $dir
    set build [file join $dir $block]
    set blockdir [file join $root tests cases $block]
    set n [llength $steps]; set i 0
    foreach s $steps {
        incr i
        set step [lindex $s 0]
        lassign [gates::step $step $blockdir $build {*}[lrange $s 1 end]] rc out
        set verdict [expr {[regexp "(?n)^OK +$step " $out] ? "OK" : [regexp "(?n)^FAIL $step " $out] ? "FAIL" : "?"}]
        set want [expr {$i < $n ? "OK" : $expect}]
        if {$verdict ne $want || ($want eq "OK") != ($rc == 0)} {
            return "step $step: wanted $want, got $verdict (exit $rc): [string range $out 0 300]"
        }
    }
    if {$check ne ""} {
        # extraction writes one result per RC corner: pex/<rc>/result.tsv
        set rdir $step
        foreach a [lrange [lindex $steps end] 1 end] { if {[regexp {^rc=(.*)$} $a -> rcv]} { set rdir $step/$rcv } }
        set r [gates::result $build $rdir]
        if {[catch {expr $check} ok] || !$ok} { return "check failed: $check ($out)" }
    }
    return ""
}

# Run the cases matching the globs; prints "PASS <name>" / "FAIL <name>: why" and
# returns {passed failed}.  Last case: no file of the kit was written meanwhile.
proc gates::run {{globs *}} {
    variable root; variable cases
    set saved [array get ::env HOME]
    set ::env(HOME) [file join $root build tests .home]
    file delete -force $::env(HOME); file mkdir $::env(HOME)
    set stamp [file join $root build tests .stamp]
    close [open $stamp w]; after 1100     ;# mtime resolution: be strictly after it
    set pass 0; set fail 0
    foreach {name block steps expect check} $cases {
        if {![llength [lmap g $globs {expr {[string match $g $name] ? 1 : [continue]}}]]} continue
        set t0 [clock milliseconds]
        set why [gates::case $name $block $steps $expect $check]
        set dt [format %.1fs [expr {([clock milliseconds] - $t0) / 1000.0}]]
        if {$why eq ""} { puts "PASS $name ($dt)"; incr pass } else { puts "FAIL $name: $why"; incr fail }
        flush stdout
    }
    if {[info exists ::env(PDK_ROOT)]} {
        set touched [split [string trim [exec find $::env(PDK_ROOT) -newer $stamp]] \n]
        if {[llength [lsearch -all -inline -not $touched {}]]} {
            puts "FAIL kit_untouched: [join [lrange $touched 0 4] {, }]"; incr fail
        } else { puts "PASS kit_untouched"; incr pass }
    }
    if {[llength $saved]} { set ::env(HOME) [lindex $saved 1] }
    return [list $pass $fail]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [gates::run [expr {[llength $argv] ? $argv : "*"}]] p f
    puts "gates: $p passed, $f failed"
    exit [expr {$f > 255 ? 255 : $f}]
}
