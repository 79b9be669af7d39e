# flow/netlist.tcl <blockdir> <builddir> -- xschem netlists of <blockdir>/<b>.sch, top
# as .subckt: <builddir>/netlist/<b>.spice for simulation (lvs_netlist 0: devices keep
# their ad/as/pd/ps, so the schematic view has junction capacitance) and <b>.lvs.spice
# for LVS (lvs_netlist 1: sizes only).
# spiceprefix stays 1 (kit devices as X calls, key spiceprefix=0 for M lines):
# Magic's ext2spice and the kit's sky130_fd_sc_hd spice both write kit devices as X
# subcircuit calls; with M lines netgen meets native MOS classes (drain/gate/source/
# bulk) on one side and placeholders (1..4) on the other, and even a correct
# inverter fails (measured here, netgen 1.5.321).  Project xschemrc only, private
# empty HOME so no ~/.xschem of the user can change the result.
source [file join [file dirname [info script]] common.tcl]
set a [zidal::step_args netlist $argv]
dict with a {}
set sch [file join $blockdir $block.sch]
if {![file readable $sch]} { zidal::fail netlist $block "no schematic $sch" }
set rc [file join $zidal::root xschemrc]
if {![file readable $rc]} { zidal::fail netlist $block "no project xschemrc $rc" }

file mkdir $stepdir
set out [file join $stepdir $block.spice]
set lvs [file join $stepdir $block.lvs.spice]
file delete -force $out $lvs         ;# a failed run must not leave an old netlist
set home [file join $stepdir home]; file delete -force $home; file mkdir $home
set env(HOME) $home
set prefix [expr {[dict exists $params spiceprefix] ? [dict get $params spiceprefix] : 1}]
set log ""
foreach {file lvsflag} [list $lvs 1 $out 0] {
    lassign [zidal::run_tool [file join $stepdir xschem[file extension [file rootname $file]].log] xschem -q -x -n -s \
        --rcfile $rc --tcl "set lvs_netlist $lvsflag; set top_is_subckt 1; set spiceprefix $prefix" \
        -o $stepdir -N [file tail $file] $sch < /dev/null] code l
    append log $l
    if {![file exists $file]} { zidal::fail netlist $block "xschem wrote no [file tail $file] (see $stepdir)" }
}
if {![file exists $out]} { zidal::fail netlist $block "xschem wrote no netlist (see $stepdir/xschem.log)" }
set net "[zidal::read_file $out]\n[zidal::read_file $lvs]"
set bad {}
# xschem writes "IS MISSING" for a symbol it cannot find, and complains in its log.
foreach line [split "$net\n$log" \n] {
    if {[regexp -nocase {IS MISSING|\merror\M|not found|undefined|cannot|can't} $line]} { lappend bad [string trim $line] }
}
if {![regexp -line -nocase "^\\.subckt\\s+[string map {. \\.} $block]\\s" $net]} {
    lappend bad "no .subckt $block in the netlist"
}
set ndev 0; set nsub 0
foreach line [split [zidal::read_file $out] \n] {
    if {[regexp -nocase {^(m|xm|xr|xc|xd|xq)} $line]} { incr ndev } elseif {[regexp -nocase {^x} $line]} { incr nsub }
}
zidal::write_result [file join $stepdir result.tsv] [dict merge [dict create errors [llength $bad] \
    devices $ndev instances $nsub netlist $out] [zidal::netrecord $out]]
if {[llength $bad]} {
    file rename -force $out $out.bad   ;# keep it for reading, but not as make's target
    file rename -force $lvs $lvs.bad
    zidal::fail netlist $block "[llength $bad] problem(s): [join [lrange $bad 0 4] {; }]" }
zidal::ok netlist $block "$ndev devices, $nsub instances -> $out"
