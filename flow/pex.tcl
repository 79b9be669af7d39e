# flow/pex.tcl <blockdir> <builddir> ?rc=nom|hrhc|lrlc|...? -- parasitic extraction of
# the flattened layout with Magic's ngspice(<rc>) style (nom = ngspice()), R by
# extresist, C to cthresh 0 (capacitors written as exactly 0 left out), into
# <builddir>/pex/<b>.<rc>.spice as .subckt <b>; every net keeps a node of its plain name.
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
set out [file join $stepdir $block.$rc.spice]; file delete -force $out $out.rnet $out.cnet

# Supply and ground ports (Magic "port ... power|ground" in the .mag) are left out of
# extresist: it otherwise routes device sources through the substrate/well net as a
# resistive layer (kilo-ohms between an NMOS source and VSS, measured here), and the
# supply grid is a separate analysis.
set supplies {}
foreach {- name use} [regexp -all -inline -line {label \S+ .* (\S+)\nport \d+ \S+ (power|ground)} \
                          [zidal::read_file [file join $lay $block.mag]]] { lappend supplies $name }
# Magic runs in a folder of a fixed-length name (/tmp/zidal-pex.XXXXXXXX), reading the layouts
# through links there and writing by relative paths: the strings it holds, its working folder's
# among them, are then the same size whatever the clone's and the build's paths, and so is its
# heap; its extraction is repeatable (zidal::magic_run says why that matters).  What it wrote is
# moved to $run after.
if {[catch {exec mktemp -d /tmp/zidal-pex.XXXXXXXX} tmp]} { zidal::fail pex $block "mktemp: $tmp" }
set rel {}; set i 0
foreach p [concat [list $lay] [zidal::magic_paths $builddir $block]] {
    if {[string match [zidal::kit]/* $p]} { lappend rel $p; continue }
    file link -symbolic [file join $tmp lay$i] $p
    lappend rel lay$i; incr i
}
set script [string map [list @SUP@ [list $supplies] @B@ [list $block] \
    @PATHS@ [list $rel] @STYLE@ [list $style] @OUT@ out.rnet @CONLY@ out.cnet] {
foreach p @PATHS@ { addpath $p }
load @B@
flatten @B@_flat
load @B@_flat
select top cell
extract path .
extract do local
extract style @STYLE@
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o @CONLY@
ext2sim labels on
ext2sim
extresist tolerance 10
# every alias of a supply net (the substrate node may carry the canonical name)
set f [open @B@_flat.ext]; set ext [read $f]; close $f
set ign @SUP@
foreach pass {1 2 3} {
    foreach {- a b} [regexp -all -inline -line {^equiv "([^"]+)" "([^"]+)"} $ext] {
        if {$a in $ign || $b in $ign} { lappend ign $a $b }
    }
    set ign [lsort -unique $ign]
}
foreach n $ign { extresist ignore $n }
puts "ZIDAL ignored [llength $ign]"
extresist all
ext2spice extresist on
ext2spice -o @OUT@
puts "ZIDAL done 1"
}]
set mrc [catch {zidal::magic_run $tmp extract $script} res]
foreach f [glob -nocomplain -directory $tmp -tails * .home] {
    if {[string match lay* $f]} continue
    switch -- $f { out.rnet { set to $out.rnet } out.cnet { set to $out.cnet } default { set to [file join $run $f] } }
    file rename -force [file join $tmp $f] $to
}
file delete -force $tmp
if {$mrc} { zidal::fail pex $block $res }
lassign $res log marks
if {![file exists $out.rnet] || ![file exists $out.cnet] || [lsearch -index 0 $marks done] < 0} {
    zidal::fail pex $block "Magic extraction failed (see $run/extract.log)"
}
# R from extresist, C from the plain extraction of the same .ext files: extresist moves
# coupling capacitance to the substrate, may count it twice, and drops the coupling of
# nets left without a plain-named node (magic issue #550; measured here: +0.34 fF to
# ground and -40 % coupling on a delay-line tap node).  Each capacitor is put on its net's
# plain node, or on the first node extresist split that net into.
namespace eval pex {}
proc pex::lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[string index $l 0] eq "+" && [llength $out]} { lset out end "[lindex $out end] [string range $l 1 end]" } else { lappend out $l }
    }
    return $out
}
set rl [pex::lines [zidal::read_file $out.rnet]]
set nodes {}
set keep {}
foreach l $rl {
    set w [regexp -all -inline {\S+} $l]
    switch -regexp -- [string tolower [lindex $w 0]] {
        {^c} { continue }
        {^r} { dict set nodes [lindex $w 1] 1; dict set nodes [lindex $w 2] 1 }
        {^x} { foreach n [lrange $w 1 end] { if {[string match -nocase sky130_* $n]} break; dict set nodes $n 1 } }
        {^\.subckt} { foreach n [lrange $w 2 end] { dict set nodes $n 1 } }
    }
    lappend keep $l
}
proc pex::map {n nodes} {
    if {[dict exists $nodes $n] || $n in {0 VSUBS}} { return $n }
    # extresist names the pieces of net "a_1_2#" a_1_2.t0, a_1_2.n1, ...
    set sub [lsort [lsearch -all -inline -glob [dict keys $nodes] "[string trimright $n #].*"]]
    return [expr {[llength $sub] ? [lindex $sub 0] : $n}]
}
# A capacitor Magic writes as exactly 0 (cthresh 0 keeps every coupling pair, however small, and
# prints one below its resolution as "0") is left out: it is no element at all, yet each one adds
# matrix entries and fill-in (the 8-bit line: 16,171 of 36,590, KLU factor time -56 %, the
# delays bit-identical).  Any other value is kept, however small.
set caps {}; set k 0; set nzero 0
foreach l [pex::lines [zidal::read_file $out.cnet]] {
    set w [regexp -all -inline {\S+} $l]
    if {![string match -nocase c* [lindex $w 0]]} continue
    set val [lindex $w 3]
    if {![regexp -nocase {^([-+0-9.eE]+)([a-z]*)$} $val -> num unit] || ![string is double -strict $num]} {
        zidal::fail pex $block "capacitor line not understood: '$l'"
    }
    if {$num == 0} { incr nzero; continue }
    lappend caps "C[incr k] [pex::map [lindex $w 1] $nodes] [pex::map [lindex $w 2] $nodes] $val"
}
set ends [lsearch -regexp $keep {^\.ends}]
if {$ends < 0} { zidal::fail pex $block "no .ends in the extresist netlist" }
set t [join [concat [lrange $keep 0 [expr {$ends-1}]] $caps [lrange $keep $ends end]] \n]
# Every net of the plain extraction keeps a node of its own name: where extresist split a net into
# pieces and none kept the plain name (the 8-bit line's select lines S5, S6: only S5.t0, S5.t1), the
# piece its capacitance went to (pex::map) takes it, so a bench reading the net by name (v(S5)) finds
# it on the extracted view as on the schematic (LVS pairs the name: flow/lvs.tcl, flow/probes.tcl).
set plain {}
foreach l [pex::lines [zidal::read_file $out.cnet]] {
    set w [regexp -all -inline {\S+} $l]
    switch -regexp -- [string tolower [lindex $w 0]] {
        {^c} { foreach n [lrange $w 1 2] { dict set plain $n 1 } }
        {^x} { foreach n [lrange $w 1 end] { if {[string match -nocase sky130_* $n]} break; dict set plain $n 1 } }
    }
}
set ren {}
foreach n [dict keys $plain] {
    if {[dict exists $nodes $n] || $n in {0 VSUBS} || [string match *#* $n]} continue
    set m [pex::map $n $nodes]
    if {$m ne $n} { dict set ren $m $n }
}
if {[dict size $ren]} {
    set out2 {}
    foreach l [split $t \n] {
        if {[string index $l 0] ni {R C X r c x}} { lappend out2 $l; continue }
        lappend out2 [join [lmap w [split $l " "] { expr {[dict exists $ren $w] ? [dict get $ren $w] : $w} }] " "]
    }
    set t [join $out2 \n]
}
# The flattened cell is <b>_flat: give the subckt the block's name.
set t [regsub -all -line -nocase "^(\\.(subckt|ends)\\s+)${block}_flat\\M" $t "\\1$block"]
zidal::write_file $out $t
# counts and checksum of the file as written: the record every pex-view run must match
set rec [zidal::netrecord $out]
lassign [lmap k {R C X} {dict get $rec net_$k}] nr nc nx
set why {}
if {![regexp -line -nocase "^\\.subckt\\s+$block\\s" $t]} { lappend why "no .subckt $block" }
if {$nr == 0} { lappend why "no R element" }
if {$nc == 0} { lappend why "no C element" }

# ngspice must be able to load it with the kit's models (a dummy instance, all pins grounded).
set sim skipped
if {![llength $why] && (![dict exists $params check] || [dict get $params check])} {
    regexp -line -nocase "^\\.subckt\\s+$block\\s+(.*)$" $t -> pins
    set deck [file join $run check.spice]
    set text "* pex load check\n.lib [file join $kit libs.tech combined sky130.lib.spice] tt\n.include $out\nX1 [lrepeat [llength [lsearch -all -inline -not -regexp $pins =]] 0] $block\n.control\nop\necho ZIDAL-SIM-OK\n.endc\n.end\n"
    # the kit section trimmed to the devices and bins used (flow/trimlib.tcl), as the benches load it
    source [file join $zidal::root flow trimlib.tcl]
    if {[catch {trimlib::deck $text $run [file join $run models.lib.spice]} res]} { lappend why $res } else { set text [lindex $res 0] }
    zidal::write_file $deck $text
    file copy -force [file join $kit libs.tech combined spinit] [file join $run .spiceinit]
    set f [open [file join $run .spiceinit] a]; puts $f "set num_threads=1"; close $f
    set pwd [pwd]; cd $run
    lassign [zidal::run_tool [file join $run check.log] ngspice -b $deck < /dev/null] code slog
    cd $pwd
    set sim [expr {[regexp {ZIDAL-SIM-OK} $slog] && ![regexp -nocase {error|unknown (sub|model)} $slog] ? "ok" : "failed"}]
    if {$sim ne "ok"} { lappend why "ngspice could not run it (see $run/check.log)" }
}
# One result file per RC corner (in its own run folder: parallel corners never race).
zidal::write_result [file join $run result.tsv] [dict merge [dict create R $nr C $nc C_zero_dropped $nzero renamed [dict size $ren] devices $nx sim $sim \
    ok [expr {[llength $why] == 0}]] $rec]
if {[llength $why]} { zidal::fail pex $block "rc=$rc: [join $why {, }] ($out)" }
zidal::ok pex $block "rc=$rc ($style): $nr R, $nc C ($nzero zero-valued left out), $nx devices, [dict size $ren] net(s) named on a piece, ngspice load $sim -> $out"
