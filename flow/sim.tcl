# flow/sim.tcl -- simulate one bench of one block at one corner and view.
#   tclsh flow/sim.tcl <blockdir> <builddir> bench=<name> corner=<c> view=sch|pex
#                      ?set=short|long? ?step=5p? ?nmc=30? ?seed=1? ?freq=..? ?vddh=..? ?tag=..?
# Writes build/<b>/runs/<bench>/<corner>/<view>[-tag]/ : deck.spice, .spiceinit, dut.spice,
# run.info, sim.log and whatever the deck writes; then runs flow/measure.tcl there.
# Bench templates are blocks/<b>/bench/<bench>.spice with header directives:
#   * PINS: <pin order the bench instances the DUT with>   (mapped by name onto the netlist)
#   * CORNERS: short | <corner names>     * MC: 1 (mismatch section <model>_mm)
source [file join [file dirname [info script]] common.tcl]

namespace eval sim {}

lassign $argv blockdir builddir
if {$blockdir eq "" || $builddir eq ""} { zidal::die "usage: sim.tcl <blockdir> <builddir> bench=.. corner=.. view=sch|pex" }
set opt [dict create set short step 5p nmc 30 seed 1 tag "" freq "" vddh ""]
foreach a [lrange $argv 2 end] {
    if {![regexp {^(\w+)=(.*)$} $a -> k v]} { zidal::die "bad argument '$a' (want key=value)" }
    dict set opt $k $v
}
foreach k {bench corner view} {
    if {![dict exists $opt $k]} { zidal::die "sim.tcl: $k= is required" }
}
set kit [zidal::pdk_check]
set blockdir [file normalize $blockdir]
set builddir [file normalize $builddir]
set block [file tail $blockdir]
set bench [dict get $opt bench]
set view  [dict get $opt view]
set corner [lindex [zidal::corners [dict get $opt corner]] 0]
set tmpl [file join $blockdir bench $bench.spice]
if {![file readable $tmpl]} { zidal::die "no bench '$bench' for block $block ($tmpl)" }
set text [zidal::read_file $tmpl]

# header directives
set pins [zidal::directive $text PINS]
if {$pins eq ""} { zidal::die "$tmpl has no '* PINS:' line" }
set mc [zidal::directive $text MC 0]

# conditions: the bench's points come from spec/conditions.tsv; an explicit point outside
# the brief's range is refused.
set cond {}
foreach r [zidal::read_tsv [file join $zidal::root spec conditions.tsv]] {
    if {[dict get $r set] in [list all [dict get $opt set]]} {
        dict set cond [dict get $r name] [dict get $r values]
    }
}
foreach {k range unit} {freq freq_range Hz vddh vddh_range V} {
    if {[dict get $opt $k] ne ""} { dict set cond $k [dict get $opt $k] }
    lassign [dict get $cond $range] lo hi
    foreach v [dict get $cond $k] {
        if {![string is double -strict $v] || $v < $lo*0.999999 || $v > $hi*1.000001} {
            zidal::die "$k=$v $unit is outside the brief's range $lo..$hi $unit (spec/conditions.tsv $range)"
        }
    }
}

# DUT netlist of the view; pex uses the RC style paired with the corner
set rc [dict get $corner rc]
switch -- $view {
    sch { set net [file join $builddir netlist $block.spice] }
    pex { set net [file join $builddir pex $block.$rc.spice] }
    default { zidal::die "unknown view '$view' (sch or pex)" }
}
if {![file readable $net]} { zidal::die "no $view netlist $net (run the netlist/pex step first)" }

# run folder: one per run, cleaned first so no stale output is ever measured
set run [file join $builddir runs $bench [dict get $corner name] $view]
if {[dict get $opt tag] ne ""} { append run -[dict get $opt tag] }
file delete -force $run
file mkdir $run

# pin-ordered wrapper: the bench's pin order mapped by name onto the netlist's ports
set ports {}
set ntext [string map [list "\n+" " "] [zidal::read_file $net]]
if {![regexp -nocase -line "^\\.subckt\\s+$block\\s+(.*)$" $ntext -> ports]} {
    zidal::die "$net has no .subckt $block"
}
set ports [lsearch -all -inline -not -regexp $ports {=}]
set upins [string toupper $pins]
set map {}
foreach p $ports {
    set i [lsearch -exact $upins [string toupper $p]]
    if {$i < 0} { zidal::die "$view netlist port '$p' of $block is not among the bench pins ($pins)" }
    lappend map [lindex $pins $i]
}
foreach p $pins {
    if {[lsearch -exact [string toupper $ports] [string toupper $p]] < 0} {
        zidal::die "bench pin '$p' missing from the $view netlist of $block (ports: $ports)"
    }
}
# bus bits (CODE[1]) become plain node names (CODE_1_) on the wrapper's side
proc sim::flat {names} { join [lmap p $names {string map {[ _ ] _} $p}] " " }
set w ".include $net\n.subckt dut [sim::flat $pins]\nXw [sim::flat $map] $block\n.ends dut\n"
zidal::write_file [file join $run dut.spice] $w

set model [dict get $corner model]
if {$mc} { set model ${model}_mm }
set sc [file join $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set subst [list \
    @KIT@ $kit @MODEL@ $model @TEMP@ [dict get $corner temp] @VDD@ [dict get $corner vdd] \
    @VDDH@ [dict get $corner vddh] @DUT@ [file join $run dut.spice] @SC@ $sc \
    @STEP@ [dict get $opt step] @FREQS@ [dict get $cond freq] @VDDHS@ [dict get $cond vddh] \
    @FPOWER@ [dict get $cond fpower] @TRIN@ [dict get $cond tr_in] @CLOAD@ [dict get $cond cload] @RSRC@ [dict get $cond rsrc] \
    @NMC@ [dict get $opt nmc] @SEED@ [dict get $opt seed]]
# every other condition row is a placeholder too: @<NAME>@ (a:b expands to the integers a..b)
dict for {k v} $cond {
    set vals {}
    foreach x $v {
        if {[regexp {^(\d+):(\d+)$} $x -> a b]} { for {set i $a} {$i <= $b} {incr i} { lappend vals $i } } else { lappend vals $x }
    }
    lappend subst @[string toupper $k]@ $vals
}
set deck [string map $subst $text]
if {[regexp {@[A-Z]+@} $deck m]} { zidal::die "$tmpl: unknown placeholder $m" }
# models: the kit's .lib line turned to that section trimmed to the devices and bins the deck
# uses (flow/trimlib.tcl, written into the run folder; identical results, less memory and load
# time); models=full runs the kit line as written.  bypass=1 adds .options bypass=1 (faster, but
# it moved delays by up to 0.5 ps and a transient leakage by 0.4 uA: never for the flow's figures).
if {![dict exists $opt models] || [dict get $opt models] ne "full"} {
    source [file join $zidal::root flow trimlib.tcl]
    if {[catch {trimlib::deck $deck $run [file join $run models.lib.spice]} res]} {
        zidal::fail sim "$block/$bench" "[dict get $corner name]/$view: $res"
    }
    set deck [lindex $res 0]
}
if {[dict exists $opt bypass] && [dict get $opt bypass] eq "1"} {
    regsub -line {^\.lib\s.*$} $deck "&\n.options bypass=1" deck
}
zidal::write_file [file join $run deck.spice] $deck
# .spiceinit from the kit's combined/spinit, one thread per run
zidal::write_file [file join $run .spiceinit] \
    "[zidal::read_file [file join $kit libs.tech combined spinit]]\nset num_threads=1\n"
zidal::write_result [file join $run run.info] [dict create block $block blockdir $blockdir \
    bench $bench corner [dict get $corner name] view $view model $model \
    temp [dict get $corner temp] vdd [dict get $corner vdd] vddh [dict get $corner vddh] \
    rc $rc netlist $net step [dict get $opt step] freqs [dict get $cond freq] \
    vddhs [dict get $cond vddh] fpower [dict get $cond fpower] nmc [dict get $opt nmc] seed [dict get $opt seed]]

# What the run simulates, for the checkers: every tran line takes its max step from the flow
# (@STEP@), and the netlist the DUT wrapper includes is fingerprinted into run.info
# (zidal::netrecord; flow/check.tcl and flow/xcheck.tcl hold it against the view's record).
foreach ts [zidal::tran_steps $text] {
    if {[lindex $ts 1] ne "@STEP@"} { zidal::die "$tmpl: '[lindex $ts 0]' does not take its max step from the flow (@STEP@)" }
}
regexp -line {^\.include\s+(\S+)} [zidal::read_file [file join $run dut.spice]] -> inc
zidal::write_result [file join $run run.info] [dict merge [zidal::read_result [file join $run run.info]] \
    [dict create netlist $inc] [zidal::netrecord $inc]]

cd $run
catch {exec ngspice -b deck.spice >& sim.log}   ;# verdict from the log and the measures
set log [zidal::read_file sim.log]
# ngspice exits 0 on many failures: read the log for the fatal ones; missing measures
# are caught by the measure step
foreach pat {{timestep too small} {simulation\(s\) aborted} {Could not find} {unknown subckt} {cannot open}} {
    if {[regexp -nocase -line "^.*$pat.*$" $log line]} {
        zidal::fail sim "$block/$bench" "[dict get $corner name]/$view: ngspice: [string trim $line] (see $run/sim.log)"
    }
}
if {[catch {exec tclsh [file join $zidal::root flow measure.tcl] $run} msg]} {
    puts $msg
    zidal::fail sim "$block/$bench" "[dict get $corner name]/$view: measure failed"
}
zidal::ok sim "$block/$bench" "[dict get $corner name]/$view"
