# flow/guardring.tcl <blockdir> <builddir> ?maxgap=5.0? -- every HV device of
# <b>.gds must sit in a closed, contacted p+ substrate ring (and, in an n-well, a
# closed contacted n+ ring inside that well).  Geometry in flow/guardring.py (KLayout);
# the verdict comes from its "GUARD" lines, never from klayout's exit code.
# Writes <builddir>/guardring/ (result.tsv, ok): the folder flow/plan.tcl and
# flow/check.tcl read (docs/flow.md says guard/).
source [file join [file dirname [info script]] common.tcl]
set a [zidal::step_args guardring $argv]
dict with a {}
set gds [file join $builddir layout $block.gds]
if {![file exists $gds]} { zidal::fail guardring $block "no $gds (run flow/layout.tcl first)" }
set maxgap [expr {[dict exists $params maxgap] ? [dict get $params maxgap] : 5.0}]
file mkdir $stepdir
file delete -force [file join $stepdir ok]   ;# make target, written on OK only
set env(HOME) [file join $stepdir .home]; file mkdir $env(HOME)
lassign [zidal::run_tool [file join $stepdir guardring.log] klayout -b \
    -r [file join $zidal::root flow guardring.py] -rd gds=$gds -rd top=$block -rd maxgap=$maxgap < /dev/null] code log
set bad {}; set sum ""
foreach line [split $log \n] {
    if {[regexp {^GUARD dev \d+ (\S+) \S+ FAIL (.*)$} $line -> box why]} { lappend bad "$box: $why" }
    regexp {^GUARD summary devices=(\d+) bad=(\d+) pring=(\d+) nring=(\d+)} $line sum ndev nbad npr nnr
}
if {$sum eq ""} { zidal::fail guardring $block "the KLayout check did not finish (see $stepdir/guardring.log)" }
zidal::write_result [file join $stepdir result.tsv] [dict create hv_devices $ndev unguarded $nbad \
    p_rings $npr n_rings $nnr maxgap_um $maxgap]
if {$nbad} { zidal::fail guardring $block "$nbad of $ndev HV device(s) not guarded: [join [lrange $bad 0 3] {; }]" }
zidal::write_file [file join $stepdir ok] ""
if {$ndev == 0} { zidal::ok guardring $block "no HV device (diff inside hvi): passes trivially"; exit 0 }
zidal::ok guardring $block "$ndev HV device(s), each in a closed contacted ring ($npr p+, $nnr n+ rings)"
