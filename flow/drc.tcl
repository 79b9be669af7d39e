# flow/drc.tcl <blockdir> <builddir> -- DRC of the built layout by two tools:
#  Magic drc(full) on <b>.mag (counts per rule from "drc listall why": "drc count"
#  counts top-cell tiles and disagrees), and the KLayout sky130 mr deck on <b>.gds
#  with feol/beol/offgrid on (density/fill is a separate deck, not run: not a tile).
# OK only when both tools report zero.  Magic also has nwell.8 (HV well spacing),
# LU.* and difftap.17 that the KLayout deck lacks; KLayout has a few Magic lacks.
# Latch-up (LU.2/LU.3: diffusion within 15 um of a tap) is thus Magic's alone: its sum is
# written as magic_latchup too (tests: fault.taps_missing, gate drc_latchup_tap_*).
source [file join [file dirname [info script]] common.tcl]
set a [zidal::step_args drc $argv]
dict with a {}
set lay [file join $builddir layout]
set gds [file join $lay $block.gds]
if {![file exists [file join $lay $block.mag]] || ![file exists $gds]} {
    zidal::fail drc $block "no layout in $lay (run flow/layout.tcl first)"
}
file mkdir $stepdir
file delete -force [file join $stepdir ok]   ;# make target, written on OK only
set res {}

# --- Magic ------------------------------------------------------------------
set rpt [file join $stepdir magic.rpt]; file delete -force $rpt
set script [string map [list @LAY@ [list $lay] @PATHS@ [list [zidal::magic_paths $builddir $block]] \
    @B@ [list $block] @RPT@ [list $rpt]] {
cd @LAY@
foreach p @PATHS@ { addpath $p }
if {![file exists @B@.mag]} { puts "ZIDAL error [list {no @B@.mag}]" }
load @B@
select top cell
drc style drc(full)
drc check
drc catchup
set s [cif scale out]   ;# microns per internal unit
set f [open @RPT@ w]
foreach {why boxes} [drc listall why] {
    puts "ZIDAL rule [list $why [llength $boxes]]"
    puts $f "$why\t[llength $boxes]"
    foreach b $boxes { set um {}; foreach v $b { lappend um [format %.3f [expr {$v*$s}]] }; puts $f "  $um" }
}
close $f
puts "ZIDAL done 1"
}]
lassign [zidal::magic_run $stepdir magic $script] log marks
set mtotal 0; set mrules {}; set mdone 0
foreach m $marks {
    lassign $m k v
    if {$k eq "rule"} {
        lassign $v why n
        set id [expr {[regexp {\(([^()]+)\)\s*$} $why -> x] ? $x : $why}]
        dict incr mrules $id $n; incr mtotal $n
    }
    if {$k eq "done"} { set mdone 1 }
    if {$k eq "error"} { zidal::fail drc $block "Magic: [lindex $v 0]" }
}
if {!$mdone || ![file exists $rpt]} { zidal::fail drc $block "Magic DRC did not finish (see $stepdir/magic.log)" }

# --- KLayout ----------------------------------------------------------------
set deck [file join [zidal::kit] libs.tech klayout drc $env(PDK)_mr.drc]
set lyrdb [file join $stepdir klayout.lyrdb]
file delete -force $lyrdb      ;# a failed run leaves the old report behind
set env(HOME) [file join $stepdir .home]; file mkdir $env(HOME)
lassign [zidal::run_tool [file join $stepdir klayout.log] klayout -b -r $deck \
    -rd input=$gds -rd top_cell=$block -rd report=$lyrdb \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd seal=0 -rd floating_met=0 -rd thr=2 < /dev/null] code klog
if {![file exists $lyrdb]} { zidal::fail drc $block "KLayout wrote no report (see $stepdir/klayout.log)" }
# The deck only logs its sections when the switches took (names are feol/beol/offgrid).
if {![regexp {FEOL section} $klog] || ![regexp {BEOL section} $klog]} {
    zidal::fail drc $block "KLayout deck ran without its FEOL/BEOL sections (see $stepdir/klayout.log)"
}
# Count <item>s (violations) in the lyrdb, per <category>; the <categories> header is skipped.
set x [zidal::read_file $lyrdb]
set ktotal 0; set krules {}
set i [string first <items> $x]
if {$i >= 0} {
    foreach chunk [lrange [split [string map [list <item> \x01] [string range $x $i end]] \x01] 1 end] {
        set cat ?
        regexp {<category>'?([^<']*)'?</category>} $chunk -> cat
        dict incr krules $cat; incr ktotal
    }
}

dict set res magic_total $mtotal
dict set res magic_latchup [tcl::mathop::+ 0 {*}[lmap {k v} $mrules { expr {[string match LU.* $k] ? $v : 0} }]]
dict set res klayout_total $ktotal
dict for {k v} $mrules { dict set res magic:$k $v }
dict for {k v} $krules { dict set res klayout:$k $v }
zidal::write_result [file join $stepdir result.tsv] $res
set summary "Magic $mtotal ([join [lmap {k v} $mrules {set _ "$k=$v"}] { }]), KLayout $ktotal ([join [lmap {k v} $krules {set _ "$k=$v"}] { }])"
if {$mtotal || $ktotal} { zidal::fail drc $block $summary }
zidal::write_file [file join $stepdir ok] ""
zidal::ok drc $block "clean in Magic and KLayout"
