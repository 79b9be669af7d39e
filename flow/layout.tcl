# flow/layout.tcl <blockdir> <builddir> ?key=value ...? -- build <b>.mag/<b>.gds in
# <builddir>/layout by sourcing <blockdir>/layout.tcl inside Magic (batch), with
# key=value as the layout parameters ::P(key).  Only cells created here are saved:
# kit cells and other blocks' cells are never rewritten (Magic's writeall would).
source [file join [file dirname [info script]] common.tcl]
set a [zidal::step_args layout $argv]
dict with a {}
set src [file join $blockdir layout.tcl]
if {![file readable $src]} { zidal::fail layout $block "no layout script $src" }
file mkdir $stepdir
# Old results must go: a stale <b>.mag would be loaded instead of a new cell.
foreach f [glob -nocomplain -directory $stepdir *.mag *.gds *.ext] { file delete $f }


set script [string map [list @DIR@ [list $stepdir] @PATHS@ [list [zidal::magic_paths $builddir $block]] \
    @B@ [list $block] @SRC@ [list $src] @P@ [list $params]] {
cd @DIR@
foreach p @PATHS@ { addpath $p }
array set ::P @P@
load @B@
box values 0 0 0 0
if {[catch {source @SRC@} err]} {
    puts "ZIDAL error [list $err]"
    puts $::errorInfo
}
load @B@
select top cell
select area
set w [what -list]
puts "ZIDAL shapes [expr {[llength [lindex $w 0]] + [llength [lindex $w 2]]}]"
puts "ZIDAL labels [llength [lindex $w 1]]"
select clear
# Save only cells that live here (new ones, "default" path, or <cell>.mag in this folder);
# "save" writes the edit cell, so each one is loaded (already in memory) first.
set here [pwd]
foreach c [cellname list allcells] {
    if {$c eq "(UNNAMED)"} continue
    set fp [cellname list filepath $c]
    if {$fp eq "default" || [file dirname [file normalize $fp]] eq $here} {
        if {[catch {load $c -silent; save $c} err]} { puts "ZIDAL error [list "save $c: $err"]" } else { puts "ZIDAL saved $c" }
    } else { puts "ZIDAL kept [list $c $fp]" }
}
load @B@
if {[catch {gds write @B@.gds} err]} { puts "ZIDAL error [list "gds write: $err"]" }
}]
lassign [zidal::magic_run $stepdir build $script] log marks
set errs {}; set shapes 0; set saved 0
foreach m $marks {
    lassign $m k v
    switch $k { error { lappend errs [lindex $v 0] } shapes { set shapes $v } saved {
        incr saved   ;# and the file must really be there (Magic's save can write elsewhere)
        if {![file exists [file join $stepdir $v.mag]]} { lappend errs "$v.mag not written" }
    } }
}
set mag [file join $stepdir $block.mag]; set gds [file join $stepdir $block.gds]
if {![file exists $mag]} { lappend errs "no $block.mag written" }
if {![file exists $gds] || [file size $gds] == 0} { lappend errs "no $block.gds written" }
if {$shapes == 0} { lappend errs "cell $block is empty (layout.tcl drew nothing)" }
zidal::write_result [file join $stepdir result.tsv] [dict create errors [llength $errs] \
    shapes $shapes cells_saved $saved params $params]
if {[llength $errs]} {
    if {[file exists $gds]} { file rename -force $gds $gds.bad }   ;# not a make target when failed
    zidal::fail layout $block "[join $errs {; }] (log $stepdir/build.log)" }
zidal::ok layout $block "$shapes layers/subcells, $saved cell(s) saved -> $gds"
