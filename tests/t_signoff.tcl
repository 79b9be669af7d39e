# Sign-off gaps, each with a planted case that must fail and the real one that must pass:
# - a run must have simulated its view's netlist: the fingerprint flow/sim.tcl records in run.info
#   (zidal::netrecord) against the extraction's (flow/pex.tcl) and the schematic netlist's
#   (flow/netlist.tcl) record -- an extracted netlist with every capacitor removed, and the extracted
#   netlist run as the schematic view, must fail flow/check.tcl;
# - every tran line of every bench deck takes its max step from the flow (@STEP@), and the half-step
#   comparison of tests/t_flow.tcl (tflow::step_agree) fails on a coarse step;
# - flow/xcheck.tcl fails a key that only one side of a pair has, naming the key and the side.
# Planted inputs: tests/cases/signoff/; scratch builds: build/tests/signoff/.

namespace eval tsig {}

# A scratch build holding the real records of block b (netlist step, extraction of every RC style)
# and the netlists themselves, for flow/sim.tcl to run on; returns the block's build folder.
proc tsig::copy {name b} {
    set d $::tbuild/signoff/$name
    file delete -force $d
    file mkdir $d/$b/netlist
    foreach f {result.tsv} { file copy $::build/$b/netlist/$f $d/$b/netlist/$f }
    file copy $::build/$b/netlist/$b.spice $d/$b/netlist/$b.spice
    foreach r [glob -nocomplain $::build/$b/pex/*/result.tsv] {
        set rc [file tail [file dirname $r]]
        file mkdir $d/$b/pex/$rc
        file copy $r $d/$b/pex/$rc/result.tsv
        file copy $::build/$b/pex/$b.$rc.spice $d/$b/pex/$b.$rc.spice
    }
    return $d/$b
}
# check::run on a one-row table (the real row ls.istat_vdd at tt on one view) over build d;
# returns {nfail the row's line}
proc tsig::check {d view} {
    foreach r [zidal::read_tsv [zidal::spec_file]] { if {[dict get $r id] eq "ls.istat_vdd"} { set row $r } }
    set row [dict replace $row corners tt views $view]
    set t "[join [dict keys $row] \t]\n[join [dict values $row] \t]\n"
    zidal::write_file $d/spec.tsv $t
    zidal::write_file $d/unmet.tsv "id\tkind\twhy\tbest\tattempts\n"
    zidal::write_file $d/deliv.tsv "id\tkind\twhat\tbrief\tbuilt_when\n"
    lassign [check::run $d short $d/spec.tsv $d/unmet.tsv $d/deliv.tsv 0] text nfail
    list $nfail [lsearch -inline [split $text \n] ls.istat_vdd*]
}
proc tsig::sim {bd args} { t::sh tclsh flow/sim.tcl blocks/lvlshift $bd bench=static corner=tt {*}$args }

# An extracted netlist with every capacitor removed, simulated on the pex view: the checker must
# fail it; the untouched netlist, simulated the same way, must pass.
set ::tests(signoff.pex_without_caps_fails) {
    set bd [tsig::copy pex lvlshift]
    set rc [dict get [lindex [zidal::corners tt] 0] rc]
    lassign [tsig::sim $bd view=pex] rc0 out0
    if {$rc0} { error "the untouched copy did not simulate: $out0" }
    lassign [tsig::check [file dirname $bd] pex] n0 line0
    set net $bd/pex/lvlshift.$rc.spice
    set lines [split [zidal::read_file $net] \n]
    set kept [lsearch -all -inline -not -regexp $lines {^[Cc]}]
    if {[llength $kept] == [llength $lines]} { error "no capacitor in $net" }
    zidal::write_file $net [join $kept \n]
    lassign [tsig::sim $bd view=pex] rc1 out1
    if {$rc1} { error "the copy without capacitors did not simulate: $out1" }
    lassign [tsig::check [file dirname $bd] pex] n1 line1
    puts "  untouched:   [string trim $line0]"
    puts "  no caps:     [string trim $line1]"
    list [expr {$n0 == 0 && $n1 > 0 && [string match "*FAIL: not the view's netlist*C *-> 0*" $line1]}] \
        "[expr {[llength $lines] - [llength $kept]}] capacitors removed: $n1 failure(s), untouched: $n0"
}

# The schematic view run on another netlist (the extracted one, same subcircuit and pins) must fail;
# the schematic netlist must pass.
set ::tests(signoff.sch_wrong_netlist_fails) {
    set bd [tsig::copy sch lvlshift]
    set rc [dict get [lindex [zidal::corners tt] 0] rc]
    lassign [tsig::sim $bd view=sch] rc0 out0
    if {$rc0} { error "the untouched copy did not simulate: $out0" }
    lassign [tsig::check [file dirname $bd] sch] n0 line0
    file copy -force $bd/pex/lvlshift.$rc.spice $bd/netlist/lvlshift.spice
    lassign [tsig::sim $bd view=sch] rc1 out1
    if {$rc1} { error "the copy did not simulate: $out1" }
    lassign [tsig::check [file dirname $bd] sch] n1 line1
    puts "  untouched:   [string trim $line0]"
    puts "  wrong net:   [string trim $line1]"
    list [expr {$n0 == 0 && $n1 > 0 && [string match "*FAIL: not the view's netlist*" $line1]}] \
        "extracted netlist as sch: $n1 failure(s), untouched: $n0"
}

# Every sch/pex run of the real build recorded the netlist of its view.
set ::tests(signoff.real_runs_recorded_their_netlist) {
    set bad {}; set n 0
    foreach f [t::files $::build/*/runs/*/*/*/run.info] {
        set parts [file split [file dirname $f]]
        lassign [lrange $parts end-4 end] b - - corner vt
        set v [lindex [split $vt -] 0]
        if {$v ni {sch pex}} continue
        incr n
        set why [zidal::netlist_mismatch $::build $b $corner $v $f]
        if {$why ne ""} { lappend bad "[file dirname $f]: $why" }
    }
    list [expr {$bad eq "" && $n > 0}] "$n run folders[expr {$bad eq "" ? "" : ": [join [lrange $bad 0 3] {; }]"}]"
}

# Every tran line of every bench deck takes its max step from the flow; the planted decks (a literal
# max step, no max step) fail the scan and flow/sim.tcl refuses them before ngspice runs.
set ::tests(signoff.decks_take_step_from_flow) {
    set bad {}; set n 0
    foreach f [t::files $zidal::root/blocks/*/bench/*.spice] {
        foreach t [zidal::tran_steps [zidal::read_file $f]] {
            incr n
            if {[lindex $t 1] ne "@STEP@"} { lappend bad "[file tail [file dirname [file dirname $f]]]/[file tail $f]: [lindex $t 0]" }
        }
    }
    set caught {}; set missed {}
    set bd [tsig::copy decks lvlshift]
    foreach c {literal_step no_max_step} {
        set f $zidal::root/tests/cases/signoff/lvlshift/bench/$c.spice
        set scan [lsearch -all -inline -not -index 1 [zidal::tran_steps [zidal::read_file $f]] @STEP@]
        lassign [t::sh tclsh flow/sim.tcl [file dirname [file dirname $f]] $bd bench=$c corner=tt view=sch] rc out
        puts "  $c: scan: [join [lmap s $scan {lindex $s 0}] {, }]; sim: [string trim $out]"
        if {$scan ne "" && $rc != 0 && [string match "*max step from the flow*" $out] &&
            ![file exists $bd/runs/$c/tt/sch/sim.log]} { lappend caught $c } else { lappend missed $c }
    }
    list [expr {$bad eq "" && $n > 0 && $missed eq ""}] \
        "$n tran lines of the bench decks[expr {$bad eq "" ? "" : ", NOT from the flow: [join $bad {; }]"}]; planted caught: [join $caught {, }][expr {$missed eq "" ? "" : "; MISSED: [join $missed {, }]"}]"
}

# The half-step comparison (tflow::step_agree, tests/t_flow.tcl) on a deliberately coarse step
# (40 ps against 20 ps) must fail and at the flow's step (5 ps against 2.5 ps) pass.  On the real
# benches the max step does not bind (their reltol/chgtol step control resolves the edges: the
# lvlshift and dcdl_slice delays move < 0.2 ps from 5 ps to 1 ns), so the bench is the smallest
# delay deck, lvlshift/edge at VDDH 3.3 V, with truncation-error control switched off
# (tests/cases/signoff/lvlshift/bench/step_bound.spice).  And two runs of one deck that hard-codes
# its step (a run whose deck is not at its run.info step) must fail the comparison too.
set ::tests(signoff.half_step_catches_coarse_step) {
    set bd [tsig::copy step lvlshift]
    set cases $zidal::root/tests/cases/signoff/lvlshift
    foreach step {40p 20p 5p 2.5p} {
        lassign [t::sh tclsh flow/sim.tcl $cases $bd bench=step_bound corner=tt view=sch step=$step vddh=3.3 tag=$step] rc out
        if {$rc} { error "step $step: $out" }
    }
    set r $bd/runs/step_bound/tt
    lassign [tflow::step_agree {tpr tpf} $r/sch-40p $r/sch-20p] nc bc
    lassign [tflow::step_agree {tpr tpf} $r/sch-5p $r/sch-2.5p] nn bn
    # the reviewer's case: the deck ran at 5 ps whatever step was asked (its run.info says 2.5p)
    file delete -force $r/sch-fixed; file copy $r/sch-5p $r/sch-fixed
    set info [zidal::read_result $r/sch-fixed/run.info]
    zidal::write_result $r/sch-fixed/run.info [dict replace $info step 2.5p]
    lassign [tflow::step_agree {tpr tpf} $r/sch-5p $r/sch-fixed] nf bf
    puts "  40p vs 20p:       [expr {$bc eq "" ? "agree ($nc delays)" : "FAIL: [join $bc {; }]"}]"
    puts "  5p vs 2.5p:       [expr {$bn eq "" ? "agree ($nn delays)" : "FAIL: [join $bn {; }]"}]"
    puts "  hard-coded 5p:    [expr {$bf eq "" ? "agree ($nf delays)" : "FAIL: [join $bf {; }]"}]"
    list [expr {$bc ne "" && $nc > 0 && $bn eq "" && $nn > 0 && [string match "*not at its step 2.5p*" $bf]}] \
        "coarse: [llength $bc] delay(s) > 1 ps apart; flow step: $nn delays within 1 ps; hard-coded step: [expr {$bf eq "" ? "NOT caught" : "caught"}]"
}

# flow/xcheck.tcl's verdict on the pair ls.tpd_rise over build d: its line and the first reason
proc tsig::line {d} {
    set lines [split [lindex [xcheck::run $d short] 0] \n]
    set i [lsearch -regexp $lines {^(OK|FAIL) +ls\.tpd_rise }]
    set l [string trim [lindex $lines $i]]
    if {[string match FAIL* $l]} { append l " | [string trim [lindex $lines $i+1]]" }
    return $l
}
# A key of the pair's figure that only one side has fails xcheck, naming the key and the side:
# the real lvlshift pair (ls.tpd_rise, bench clock vs independent edge) copied, one key removed from
# the bench side, then one from the independent side; untouched, the copy passes.
set ::tests(signoff.xcheck_key_missing_fails) {
    set bd [tsig::copy xcheck lvlshift]
    foreach bench {clock edge} {
        foreach f [t::files $::build/lvlshift/runs/$bench/*/*/result.tsv] {
            set run [file dirname $f]
            if {[string match *-* [file tail $run]]} continue   ;# tagged test runs
            set to $bd/runs/$bench/[file tail [file dirname $run]]/[file tail $run]
            file mkdir $to
            foreach x {run.info result.tsv} { file copy $run/$x $to/$x }
        }
    }
    set d [file dirname $bd]
    set l0 [tsig::line $d]
    set ok [string match "OK *" $l0]
    set msgs {}
    foreach {side bench} {bench clock independent edge} {
        set f $bd/runs/$bench/tt/sch/result.tsv
        set keep [zidal::read_file $f]
        set lines [split $keep \n]
        set k [lindex [split [lindex [lsearch -inline -glob $lines tpr@*] 0] \t] 0]
        zidal::write_file $f [join [lsearch -all -inline -not -glob $lines $k\t*] \n]
        set l [tsig::line $d]
        puts "  $k removed on the $side side: $l"
        if {![string match "FAIL *$k missing on the $side side (lvlshift/$bench)*" $l]} { set ok 0 }
        lappend msgs "$side side: [string match FAIL* $l]"
        zidal::write_file $f $keep
    }
    puts "  untouched: $l0"
    list $ok "untouched: [lindex $l0 0]; [join $msgs {, }]"
}

# The extraction is repeatable: the 8-bit line extracted afresh twice at once, from two build folders
# of paths of different lengths, gives the netlist make all extracted (while it extracted the other RC
# styles of the same layout) byte for byte (zidal::magic_run, flow/pex.tcl: before, three runs on one
# layout gave three R networks).  A layout folder without the top cell fails the step.
set ::tests(signoff.pex_repeatable) {
    set ref $::build/dcdl/pex/dcdl.nom.spice
    if {![file readable $ref]} { return [list 0 "no $ref (make all first)"] }
    set sums [list [zidal::netrecord $ref]]
    set dirs [list $::tbuild/signoff/pexrep/a/dcdl $::tbuild/signoff/pexrep/a_longer_path_name/dcdl]
    foreach d $dirs {
        file delete -force $d $d.rc; file mkdir $d
        file link -symbolic $d/layout $::build/dcdl/layout
        exec sh -c "tclsh flow/pex.tcl blocks/dcdl $d rc=nom check=0 > $d.log 2>&1; echo \$? > $d.rc" &
    }
    # both at once (the test runner's limit stops a hang)
    foreach d $dirs { while {![file exists $d.rc]} { after 500 } }
    set r {}
    foreach d $dirs {
        set f $d/pex/dcdl.nom.spice
        if {![file readable $f]} { return [list 0 "no $f: [zidal::read_file $d.log]"] }
        lappend sums [zidal::netrecord $f]
    }
    set ok [expr {[llength [lsort -unique $sums]] == 1}]
    lappend r "make all's and two fresh extractions: [llength [lsort -unique $sums]] distinct ([lindex $sums 0 end])"
    # a layout folder without dcdl.mag: the step fails
    set d $::tbuild/signoff/pexrep/nolay/dcdl
    file delete -force $d; file mkdir $d/layout
    foreach f [glob -directory $::build/dcdl/layout *.mag] { if {[file tail $f] ne "dcdl.mag"} { file copy $f $d/layout } }
    set e [catch {exec tclsh flow/pex.tcl blocks/dcdl $d rc=nom check=0 2>@1} msg]
    lappend r "no top cell: [expr {$e ? "FAIL" : "ran"}]"
    if {!$e} { set ok 0 }
    list $ok [join $r "; "]
}
