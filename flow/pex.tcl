# flow/pex.tcl <blockdir> <builddir> ?rc=nom|hrhc|lrlc|...? -- parasitic extraction of
# the flattened layout with Magic's ngspice(<rc>) style (nom = ngspice()), R by
# extresist, C to cthresh 0, into <builddir>/pex/<b>.<rc>.spice as .subckt <b>.
# A silent zero is a known failure: FAIL when the file has no R or no C element.
# ngspice then loads it with the kit's combined library (check=0 skips this).
source [file join [file dirname [info script]] common.tcl]
set a [zidal::step_args pex $argv]
dict with a {}
set rc [expr {[dict exists $params rc] ? [dict get $params rc] : "nom"}]
set style [expr {$rc eq "nom" ? "ngspice()" : "ngspice($rc)"}]
set kit [zidal::kit]
set styles {}   ;# the styles the kit's Magic tech offers, from its "style ngspice variants" line
regexp {style ngspice variants ([^\n]*)} [zidal::read_file [file join $kit libs.tech magic $env(PDK).tech]] -> styles
if {[string first "($rc)" [string map {() (nom)} $styles]] < 0} {
    zidal::fail pex $block "unknown rc '$rc' (kit styles: [string map {() (nom)} $styles])"
}
set lay [file join $builddir layout]
if {![file exists [file join $lay $block.mag]]} { zidal::fail pex $block "no $lay/$block.mag (run flow/layout.tcl first)" }
set run [file join $stepdir $rc]        ;# .ext/.sim/.res files of this corner
file delete -force $run; file mkdir $run
set out [file join $stepdir $block.$rc.spice]; file delete -force $out

set script [string map [list @DIR@ [list $run] @LAY@ [list $lay] @B@ [list $block] \
    @PATHS@ [list [zidal::magic_paths $builddir $block]] @STYLE@ [list $style] @OUT@ [list $out]] {
cd @DIR@
addpath @LAY@
foreach p @PATHS@ { addpath $p }
load @B@
flatten @B@_flat
load @B@_flat
select top cell
extract path .
extract do local
extract style @STYLE@
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o @OUT@
puts "ZIDAL done 1"
}]
lassign [zidal::magic_run $run extract $script] log marks
if {![file exists $out] || [lsearch -index 0 $marks done] < 0} {
    zidal::fail pex $block "Magic extraction failed (see $run/extract.log)"
}
# The flattened cell is <b>_flat: give the subckt the block's name.
set t [zidal::read_file $out]
set t [regsub -all -line -nocase "^(\\.(subckt|ends)\\s+)${block}_flat\\M" $t "\\1$block"]
zidal::write_file $out $t
set nr 0; set nc 0; set nx 0
foreach line [split $t \n] {
    switch -regexp -- [string tolower $line] { {^r} { incr nr } {^c} { incr nc } {^x} { incr nx } }
}
set why {}
if {![regexp -line -nocase "^\\.subckt\\s+$block\\s" $t]} { lappend why "no .subckt $block" }
if {$nr == 0} { lappend why "no R element" }
if {$nc == 0} { lappend why "no C element" }

# ngspice must be able to load it with the kit's models (a dummy instance, all pins grounded).
set sim skipped
if {![llength $why] && (![dict exists $params check] || [dict get $params check])} {
    regexp -line -nocase "^\\.subckt\\s+$block\\s+(.*)$" $t -> pins
    set deck [file join $run check.spice]
    zidal::write_file $deck "* pex load check\n.lib [file join $kit libs.tech combined sky130.lib.spice] tt\n.include $out\nX1 [lrepeat [llength [lsearch -all -inline -not -regexp $pins =]] 0] $block\n.control\nop\necho ZIDAL-SIM-OK\n.endc\n.end\n"
    file copy -force [file join $kit libs.tech combined spinit] [file join $run .spiceinit]
    set f [open [file join $run .spiceinit] a]; puts $f "set num_threads=1"; close $f
    set pwd [pwd]; cd $run
    lassign [zidal::run_tool [file join $run check.log] ngspice -b $deck < /dev/null] code slog
    cd $pwd
    set sim [expr {[regexp {ZIDAL-SIM-OK} $slog] && ![regexp -nocase {error|unknown (sub|model)} $slog] ? "ok" : "failed"}]
    if {$sim ne "ok"} { lappend why "ngspice could not run it (see $run/check.log)" }
}
# One result file per RC corner (in its own run folder: parallel corners never race).
zidal::write_result [file join $run result.tsv] [dict create R $nr C $nc devices $nx sim $sim \
    ok [expr {[llength $why] == 0}]]
if {[llength $why]} { zidal::fail pex $block "rc=$rc: [join $why {, }] ($out)" }
zidal::ok pex $block "rc=$rc ($style): $nr R, $nc C, $nx devices, ngspice load $sim -> $out"
