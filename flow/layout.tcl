# flow/layout.tcl <blockdir> <builddir> ?key=value ...? -- build <b>.mag/<b>.gds in
# <builddir>/layout by sourcing <blockdir>/layout.tcl inside Magic (batch), with
# key=value as the layout parameters ::P(key).  The block script finds the shared
# helpers of flow/maglib.tcl (ml::rect, ml::via, ml::pin, hd rows ...) loaded.  Only
# cells created here are saved: kit cells and other blocks' cells are never rewritten
# (Magic's writeall would).
source [file join [file dirname [info script]] common.tcl]
set a [zidal::step_args layout $argv]
dict with a {}
set src [file join $blockdir layout.tcl]
if {![file readable $src]} { zidal::fail layout $block "no layout script $src" }
file mkdir $stepdir
# Old results must go: a stale <b>.mag would be loaded instead of a new cell.
foreach f [glob -nocomplain -directory $stepdir *.mag *.gds *.ext] { file delete $f }


set script [string map [list @DIR@ [list $stepdir] @PATHS@ [list [zidal::magic_paths $builddir $block]] \
    @B@ [list $block] @SRC@ [list $src] @P@ [list $params] \
    @MAGLIB@ [list [file join $zidal::root flow maglib.tcl]]] {
cd @DIR@
foreach p @PATHS@ { addpath $p }
array set ::P @P@
load @B@
box values 0 0 0 0
# the shared drawing helpers (ml::*), then the block's script
if {[catch {source @MAGLIB@; source @SRC@} err]} {
    puts "ZIDAL error [list $err]"
    puts $::errorInfo
}
load @B@
select top cell
# the cell's box (Magic's abutment box, no generated layers) in microns; units restored after
set zunits [units list]
units microns
puts "ZIDAL magbox [box values]"
catch {units {*}$zunits}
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
set errs {}; set shapes 0; set saved 0; set magbox {}
foreach m $marks {
    lassign $m k v
    switch $k { error { lappend errs [lindex $v 0] } shapes { set shapes $v } magbox { set magbox $v } saved {
        incr saved   ;# and the file must really be there (Magic's save can write elsewhere)
        if {![file exists [file join $stepdir $v.mag]]} { lappend errs "$v.mag not written" }
    } }
}
set mag [file join $stepdir $block.mag]; set gds [file join $stepdir $block.gds]
if {![file exists $mag]} { lappend errs "no $block.mag written" }
if {![file exists $gds] || [file size $gds] == 0} { lappend errs "no $block.gds written" }
if {$shapes == 0} { lappend errs "cell $block is empty (layout.tcl drew nothing)" }
# Bounding box of the GDS top cell as written (KLayout): every mask layer, including the
# implants and wells Magic's GDS rules grow past its cell box.  width/height/area are the
# block's footprint (datasheet); mag_* is Magic's own box of the cell, for comparison.
set bbox {}
if {[file exists $gds] && [file size $gds] > 0} {
    set py [file join $stepdir bbox.py]
    zidal::write_file $py [join {
        "try:"
        "    import pya as db"
        "except ImportError:"
        "    import klayout.db as db"
        "g = globals()"
        "ly = db.Layout(); ly.read(g['gds'])"
        "c = ly.cell(g['top']) or ly.top_cell()"
        "b = c.dbbox()"
        "print('ZIDAL bbox none' if b.empty() else 'ZIDAL bbox %.4f %.4f %.4f %.4f' % (b.left, b.bottom, b.right, b.top))"
    } \n]\n
    lassign [zidal::run_tool [file join $stepdir bbox.log] klayout -b -r $py -rd gds=$gds -rd top=$block < /dev/null] - blog
    if {![regexp -line {^ZIDAL bbox (.*)$} $blog -> bbox]} { lappend errs "KLayout could not read the bounding box of $gds (see $stepdir/bbox.log)" }
}
set res [dict create errors [llength $errs] shapes $shapes cells_saved $saved params $params]
if {[llength $bbox] == 4} {
    lassign $bbox x0 y0 x1 y1
    dict set res bbox_um "$x0 $y0 $x1 $y1"
    dict set res width_um [format %.4f [expr {$x1 - $x0}]]
    dict set res height_um [format %.4f [expr {$y1 - $y0}]]
    dict set res area_um2 [format %.4f [expr {($x1 - $x0)*($y1 - $y0)}]]
}
if {[llength $magbox] == 4} {
    lassign $magbox x0 y0 x1 y1
    dict set res mag_bbox_um "$x0 $y0 $x1 $y1"
    dict set res mag_width_um [format %.4f [expr {$x1 - $x0}]]
    dict set res mag_height_um [format %.4f [expr {$y1 - $y0}]]
}
zidal::write_result [file join $stepdir result.tsv] $res
if {[llength $errs]} {
    if {[file exists $gds]} { file rename -force $gds $gds.bad }   ;# not a make target when failed
    zidal::fail layout $block "[join $errs {; }] (log $stepdir/build.log)" }
zidal::ok layout $block "$shapes layers/subcells, $saved cell(s) saved -> $gds"
