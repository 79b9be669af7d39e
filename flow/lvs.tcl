# flow/lvs.tcl <blockdir> <builddir> -- layout vs schematic for block <b>.
# Magic extracts <builddir>/layout/<b>.mag with "extract unique" first (without
# it two halves of an opened net that share a label are joined and LVS passes),
# ext2spice lvs; netgen (kit setup) compares with <builddir>/netlist/<b>.lvs.spice,
# whose side also reads the kit's sky130_fd_sc_hd spice so standard cells compare
# at transistor level.  netgen exits 0 on every outcome: the verdict is parsed
# from its report (top-level "Circuits match uniquely.", no property/pin errors).
# Then supply connectivity by metal (flow/supplies.py, KLayout, on <b>.gds): extraction
# joins every p+ tap through the substrate and every n+ tap through its well, so a supply
# cut in two metal pieces (a strap or via missing) still matches; each supply pin (port use
# power/ground in <b>.mag) must be one piece of li/met1..met5 and vias.  A split supply is
# an LVS error (row so.lvs).
# Probed nets: when the block's bench templates declare "* PROBES: <names>" (nets a bench reads by
# name in the extracted netlist), each must name, in the flat extraction as flow/pex.tcl names it,
# the net LVS pairs with the schematic net of that name (flow/probes.tcl: a second, flat netgen
# comparison with the probes promoted to ports on both sides).  A probe that is not is an LVS
# error; <stepdir>/probes.tsv ("probe<TAB>status", status "paired" or why not) records each.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] probes.tcl]
set a [zidal::step_args lvs $argv]
dict with a {}
set kit [zidal::kit]
set lay [file join $builddir layout]
set sch [file join $builddir netlist $block.lvs.spice]
if {![file exists [file join $lay $block.mag]]} { zidal::fail lvs $block "no $lay/$block.mag (run flow/layout.tcl first)" }
if {![file exists $sch]} { zidal::fail lvs $block "no $sch (run flow/netlist.tcl first)" }
file mkdir $stepdir
file delete -force [file join $stepdir ok]   ;# make target, written on OK only
foreach f [glob -nocomplain -directory $stepdir *.ext *.spice *.out *.json] { file delete $f }
file delete -force [file join $stepdir probes.tsv] [file join $stepdir probes]
# the probes of the block's bench templates (their union, in the order met); a malformed
# PROBES line stops the step: the pairing it asks for cannot be made
set probes {}
foreach tmpl [lsort [glob -nocomplain -directory [file join $blockdir bench] *.spice]] {
    if {[catch {zidal::bench_probes $tmpl} pl]} { zidal::fail lvs $block "PROBES of [file tail $tmpl]: $pl" }
    foreach p $pl { if {$p ni $probes} { lappend probes $p } }
}

# --- extraction (all .ext files into the lvs folder, never next to kit cells) ---
set ext [file join $stepdir $block.spice]
set script [string map [list @DIR@ [list $stepdir] @LAY@ [list $lay] @B@ [list $block] \
    @PATHS@ [list [zidal::magic_paths $builddir $block]]] {
cd @DIR@
addpath @LAY@
foreach p @PATHS@ { addpath $p }
load @B@
select top cell
extract path .
extract no all
extract do local
extract unique
extract all
ext2spice lvs
ext2spice -o @B@.spice
puts "ZIDAL done 1"
}]
lassign [zidal::magic_run $stepdir extract $script] log marks
if {![file exists $ext] || [lsearch -index 0 $marks done] < 0} {
    zidal::fail lvs $block "Magic extraction failed (see $stepdir/extract.log)"
}
# Magic keeps only one of two ports shorted together, without a word: list what it says.
set extwarn {}
foreach line [split $log \n] {
    if {[regexp -nocase {shorted|port.*(removed|merged)|both named} $line]} { lappend extwarn [string trim $line] }
}

set extwarn [lsort -unique $extwarn]
# --- netgen --------------------------------------------------------------------
set hd [file join $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set setup [file join $kit libs.tech netgen $env(PDK)_setup.tcl]
set rpt [file join $stepdir netgen.out]
zidal::write_file [file join $stepdir netgen.tcl] [string map [list @EXT@ [list $ext] @HD@ [list $hd] \
    @SCH@ [list $sch] @B@ $block @SETUP@ [list $setup] @RPT@ [list $rpt]] {
set l [readnet spice @EXT@]
set s [readnet spice @HD@]
readnet spice @SCH@ $s
lvs "$l @B@" "$s @B@" @SETUP@ @RPT@ -json
quit
}]
set env(HOME) [file join $stepdir .home]; file mkdir $env(HOME)
lassign [zidal::run_tool [file join $stepdir netgen.log] netgen -batch source [file join $stepdir netgen.tcl] < /dev/null] code nlog
if {![file exists $rpt]} { zidal::fail lvs $block "netgen wrote no report (see $stepdir/netgen.log)" }
set r [zidal::read_file $rpt]

# The top cell is compared last: judge the last "Circuit 1 ... / Circuit 2 ..." section.
set i [string last "\nSubcircuit summary:" $r]
set top [expr {$i >= 0 ? [string range $r $i end] : $r}]
set why {}
if {![regexp {Circuits match uniquely\.} $top]} { lappend why "top circuits do not match uniquely" }
if {[regexp -nocase {property errors|mismatch.*propert} $r]} { lappend why "property errors" }
if {[regexp {\*\*Mismatch\*\*|\(no pin|\(no matching pin\)|failed pin matching} $top]} { lappend why "pin mismatch" }
# Kit primitives (sky130_fd_pr__*) are placeholders by design; any other cell compared
# as a black box (e.g. a sub-block missing on one side) would hide its contents.
set bb {}
foreach {- c} [regexp -all -inline {cell (\S+) is a placeholder} $r] { if {![string match sky130_fd_pr__* $c]} { lappend bb $c } }
if {[llength $bb]} { lappend why "black box cell(s): [join [lsort -unique $bb] {, }]" }
# Pins of the top .subckt on both sides: names a dropped (shorted) port directly.
proc subckt_pins {file cell} {
    set t [string map {"\n+" " "} [zidal::read_file $file]]
    foreach line [split $t \n] {
        if {[regexp -nocase "^\\.subckt\\s+(\\S+)\\s+(.*)$" $line -> c pins] && $c eq $cell} {
            return [lsearch -all -inline -not -regexp $pins =]
        }
    }
    return {}
}
set lp [subckt_pins $ext $block]; set sp [subckt_pins $sch $block]
set missing [lmap p $sp { expr {[lsearch -exact $lp $p] < 0 ? $p : [continue]} }]
set extra   [lmap p $lp { expr {[lsearch -exact $sp $p] < 0 ? $p : [continue]} }]
if {[llength $missing]} { lappend why "schematic pin(s) missing in the layout: [join $missing {, }]" }
if {[llength $extra]}   { lappend why "layout pin(s) not in the schematic: [join $extra {, }]" }
set nd [regexp -all -line {^\s*Number of devices:.*Mismatch} $top]
set nn [regexp -all -line {^\s*Number of nets:.*Mismatch} $top]
if {$nd} { lappend why "device count differs" }
if {$nn} { lappend why "net count differs" }
set nomatch [llength $why]

# --- supply connectivity by metal (KLayout) ---------------------------------------
# supply pins: the ports of <b>.mag with use power or ground, or named as a supply
set supplies {}
foreach {- name use} [regexp -all -inline -line {^[rf]label \S+ .* (\S+)\nport \d+ \S+(?: (\S+))?} \
        [zidal::read_file [file join $lay $block.mag]]] {
    if {$use in {power ground} || [regexp -nocase {^(VDD|VSS|VPWR|VGND|VPB|VNB)} $name]} { lappend supplies $name }
}
set supplies [lsort -unique $supplies]
set gds [file join $lay $block.gds]
set nsplit 0; set splitmsg {}; set sumline ""
if {[llength $supplies]} {
    if {![file exists $gds]} { zidal::fail lvs $block "no $gds for the supply check (run flow/layout.tcl first)" }
    lassign [zidal::run_tool [file join $stepdir supplies.log] klayout -b -r [file join $zidal::root flow supplies.py] \
        -rd gds=$gds -rd top=$block -rd supplies=[join $supplies { }] < /dev/null] - slog
    foreach line [split $slog \n] {
        if {[regexp {^SUPPLY net (\S+) pieces=\d+ FAIL ?(.*)$} $line -> sn sw]} {
            # where the pieces without the pin lie
            set pcs {}
            foreach l [split $slog \n] {
                if {[regexp {^SUPPLY piece (\S+) \d+ (\S+) no-pin$} $l -> n2 bb] && $n2 eq $sn} { lappend pcs $bb }
            }
            lappend splitmsg "supply $sn: $sw[expr {[llength $pcs] ? " (piece without the pin at [join $pcs {, }])" : ""}]"
        }
        regexp {^SUPPLY summary .*$} $line sumline
    }
    if {$sumline eq ""} { zidal::fail lvs $block "the supply check did not finish (see $stepdir/supplies.log)" }
    regexp {split=(\d+)} $sumline -> nsplit
    if {$nsplit && ![llength $splitmsg]} { lappend splitmsg "$nsplit supply net(s) split (see $stepdir/supplies.log)" }
    lappend why {*}$splitmsg
}
set why [lsort -unique $why]

# --- probed nets: each paired with the schematic net of its name (flow/probes.tcl) -------
set unpaired {}
set pmsg ""
if {[llength $probes]} {
    set pr [probes::pair $block $builddir $lay $sch [file join $stepdir probes] $probes]
    probes::write_tsv [file join $stepdir probes.tsv] [dict get $pr status]
    dict for {p s} [dict get $pr status] { if {$s ne "paired"} { lappend unpaired "$p ($s)" } }
    set pmsg "; [llength $probes] probed net(s) paired ([dict get $pr seconds] s)"
}
set errors [expr {[llength $why] + [llength $unpaired]}]
if {[llength $unpaired]} {
    set more [expr {[llength $unpaired] > 4 ? " and [expr {[llength $unpaired] - 4}] more" : ""}]
    lappend why "[llength $unpaired] of [llength $probes] probed net(s) not paired with the schematic net of their name: [join [lrange $unpaired 0 3] {, }]$more (see [file join $stepdir probes.tsv])"
}
zidal::write_result [file join $stepdir result.tsv] [dict create errors $errors \
    match [expr {$nomatch == 0}] layout_pins [llength $lp] schematic_pins [llength $sp] extract_warnings [llength $extwarn] \
    supplies [llength $supplies] supplies_split $nsplit probes [llength $probes] probes_unpaired [llength $unpaired] report $rpt]
if {[llength $why]} {
    set msg "[join $why {, }] (report $rpt)"
    if {[llength $extwarn]} { append msg "; Magic: [join [lrange $extwarn 0 2] {; }]" }
    zidal::fail lvs $block $msg
}
zidal::write_file [file join $stepdir ok] ""
zidal::ok lvs $block "circuits match uniquely, pins match; supplies [join $supplies {, }] each one metal net$pmsg"
