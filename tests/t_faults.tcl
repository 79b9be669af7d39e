# Planted faults: CI builds a faulty copy of a block for each and runs the flow step that
# must catch it; each prints "fault <name>: caught by <check>" or "fault <name>: NOT caught".
# The copy lives in build/tests/faults/<name>/ (blocks copied, children's layouts linked).

namespace eval tf {}
# copy block b into the fault folder; returns {blockdir builddir}
proc tf::setup {fault b {children {}}} {
    set root $::tbuild/faults/$fault
    file delete -force $root
    file mkdir $root/src
    file copy $zidal::root/blocks/$b $root/src/$b
    foreach c $children { file link -symbolic $root/$c $::build/$c }
    return [list $root/src/$b $root/$b]
}
# run a flow step; returns {rc output}
proc tf::step {step bd bld args} { t::sh tclsh flow/$step.tcl $bd $bld {*}$args }
# a fault proves something only if the unfaulted block passes the same check
proc tf::good {b step} {
    if {![file exists $::build/$b/$step/ok]} { error "the unfaulted $b does not pass $step either: the fault proves nothing" }
}
proc tf::verdict {fault caught by msg} {
    puts [expr {$caught ? "fault $fault: caught by $by" : "fault $fault: NOT caught"}]
    list $caught $msg
}
# append Magic Tcl to a copied layout script: erase/paint the box a layout publishes as a
# cell property "x1 y1 x2 y2 layer" (microns)
proc tf::edit_site {layout prop action} {
    # the layout scripts restore the snap they found; box values below are internal units
    set f [open $layout a]
    puts $f "\n# --- planted fault: $action the site published as property $prop"
    puts $f "snap internal"
    puts $f "lassign \[property $prop\] x1 y1 x2 y2 layer"
    puts $f "box values \[expr {round(\$x1*200)}\] \[expr {round(\$y1*200)}\] \[expr {round(\$x2*200)}\] \[expr {round(\$y2*200)}\]"
    puts $f "$action \$layer"
    close $f
}

# a layout fault at a published site, which LVS must catch
proc tf::lvs_fault {fault b children prop action} {
    tf::good $b lvs
    lassign [tf::setup $fault $b $children] bd bld
    tf::edit_site $bd/layout.tcl $prop $action
    foreach s {netlist layout} { lassign [tf::step $s $bd $bld] rc out; if {$rc} { error "$s: $out" } }
    lassign [tf::step lvs $bd $bld] rc out
    tf::verdict $fault [expr {$rc != 0}] LVS [lindex [split $out \n] end]
}
set ::tests(fault.tap_open)    { tf::lvs_fault tap_open dcdl {} fault_tap_open erase }
set ::tests(fault.rails_short) { tf::lvs_fault rails_short spine {lvlshift dcdl_slice} fault_rails_short paint }
set ::tests(fault.hv_spacing) {
    tf::good lvlshift drc
    lassign [tf::setup hv_spacing lvlshift] bd bld
    lassign [tf::step layout $bd $bld hv_gap=1.5] rc out; if {$rc} { error "layout: $out" }
    lassign [tf::step drc $bd $bld] rc out
    set r [zidal::read_result $bld/drc/result.tsv]
    set hit [expr {$rc != 0 && [dict exists $r magic:nwell.8] && [dict get $r magic:nwell.8] > 0}]
    tf::verdict hv_spacing $hit "DRC (Magic nwell.8)" [lindex [split $out \n] end]
}
set ::tests(fault.guard_ring_missing) {
    tf::good lvlshift guardring
    lassign [tf::setup guard_ring_missing lvlshift] bd bld
    lassign [tf::step layout $bd $bld guard_ring=0] rc out; if {$rc} { error "layout: $out" }
    lassign [tf::step guardring $bd $bld] rc out
    tf::verdict guard_ring_missing [expr {$rc != 0}] "guard-ring check" [lindex [split $out \n] end]
}
set ::tests(fault.device_missized) {
    # the shifter's key input device shrunk 8x: the receiver's threshold leaves VDDH/2
    foreach row [zidal::read_tsv [zidal::spec_file]] {
        if {[dict get $row bench] in {lvlshift/clock lvlshift/static} &&
            [dict get [check::row [dict replace $row corners tt views sch] $::build short] status] ne "met"} {
            error "the unfaulted lvlshift misses [dict get $row id] already: the fault proves nothing"
        }
    }
    lassign [tf::setup device_missized lvlshift] bd bld
    set sch [zidal::read_file $bd/lvlshift.sch]
    set dev MNPA   ;# the receiver's CLK_IN pull-up (blocks/lvlshift/README.md)
    # greedy: the instance's attribute block ends at its brace, so this finds its one W=
    set n [regsub "(name=$dev\\M\[^\}\]*\\mW=)(\[0-9.\]+)" $sch {\1[expr {\2/8.0}]} sch2]
    if {$n != 1} { error "device $dev with W= not found once in lvlshift.sch" }
    set sch2 [subst -nobackslashes -novariables $sch2]
    zidal::write_file $bd/lvlshift.sch $sch2
    lassign [tf::step netlist $bd $bld] rc out; if {$rc} { error "netlist: $out" }
    foreach bench {clock static} {
        lassign [t::sh tclsh flow/sim.tcl $bd $bld bench=$bench corner=tt view=sch] rc out
        if {$rc} { error "the faulty copy did not simulate: $out" }
    }
    # caught only by rows measured and outside their limits (not by a failed run)
    set missed {}
    foreach row [zidal::read_tsv [zidal::spec_file]] {
        if {[dict get $row block] ne "lvlshift" || [dict get $row bench] ni {lvlshift/clock lvlshift/static}} continue
        set e [check::row [dict replace $row corners tt views sch] [file dirname $bld] short]
        if {[dict get $e status] eq "miss" && [string match "*outside limits*" [dict get $e why]]} { lappend missed [dict get $row id] }
    }
    tf::verdict device_missized [expr {$missed ne ""}] "spec check ([join $missed {, }])" "W of $dev / 8"
}

# Supply connected by metal (flow/lvs.tcl -> flow/supplies.py): a strap cut so that two pieces
# of a supply meet only through the substrate (p+ taps).  Extraction joins them, so netgen
# matches; the supply check must fail.  Caught only when netgen matched and the supply check
# split the net (else the fault would not prove the supply check); DRC's verdict is printed.
proc tf::supply_fault {fault b prop} {
    tf::good $b lvs
    lassign [tf::setup $fault $b] bd bld
    tf::edit_site $bd/layout.tcl $prop erase
    foreach s {netlist layout} { lassign [tf::step $s $bd $bld] rc out; if {$rc} { error "$s: $out" } }
    lassign [tf::step drc $bd $bld] drc -
    lassign [tf::step lvs $bd $bld] rc out
    set r [zidal::read_result $bld/lvs/result.tsv]
    set hit [expr {$rc != 0 && [dict get $r match] == 1 && [dict get $r supplies_split] > 0}]
    set msg [lindex [split $out \n] end]
    tf::verdict $fault $hit "the supply check (netgen alone: [expr {[dict get $r match] ? "match" : "no match"}], DRC [expr {$drc ? "fails" : "clean"}])" $msg
}
# the met2 strap between the slice's VSS rail (y 0) and the row-1/2 VGND rail (y 5.44)
set ::tests(fault.vss_strap)  { tf::supply_fault vss_strap dcdl_slice fault_vss_strap }
# the met1 strap from the shifter's VSS (buffer rail, east pin) to its p+ guard ring
set ::tests(fault.ring_strap) { tf::supply_fault ring_strap lvlshift fault_ring_strap }

# Latch-up (Magic drc(full) LU.2/LU.3, which the KLayout deck lacks): the slice's row 2
# (decoder) drawn without its two tap cells (layout parameter notaps=2); its p-diff is then
# farther than 15 um from any n-tap of its well.  Counted per rule from drc listall why.
set ::tests(fault.taps_missing) {
    tf::good dcdl_slice drc
    lassign [tf::setup taps_missing dcdl_slice] bd bld
    lassign [tf::step layout $bd $bld notaps=2] rc out; if {$rc} { error "layout: $out" }
    lassign [tf::step drc $bd $bld] rc out
    set r [zidal::read_result $bld/drc/result.tsv]
    set lu {}
    dict for {k v} $r { if {[string match magic:LU.* $k] && $v > 0} { lappend lu "[string range $k 6 end]=$v" } }
    tf::verdict taps_missing [expr {$rc != 0 && [llength $lu]}] "DRC (Magic [join $lu { }])" [lindex [split $out \n] end]
}
