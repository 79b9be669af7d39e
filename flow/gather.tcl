# flow/gather.tcl -- join the parts of a bench run in parts ('* PARTS:', flow/sim.tcl part=<p>) and
# measure them as one run.
#   tclsh flow/gather.tcl <blockdir> <builddir> bench=<name> corner=<c> view=sch|pex ?tag=..?
# The bench's run folder build/<b>/runs/<bench>/<corner>/<view>[-tag]/ gets: meas.txt, every key of
# every part's meas.txt (a key two parts both wrote is an error: the parts must not measure the
# same thing twice); run.info, the parts' common record (the same netlist, record and conditions:
# a part that simulated another netlist, corner or view is an error) with wall_s and sim_ns summed,
# parts (their count) and parts_dirs (their folders, which the measure script may read); then
# flow/measure.tcl there.  A part that did not finish (no `done`) fails the gather.
source [file join [file dirname [info script]] common.tcl]

lassign $argv blockdir builddir
if {$blockdir eq "" || $builddir eq ""} { zidal::die "usage: gather.tcl <blockdir> <builddir> bench=.. corner=.. view=.." }
set opt [dict create tag ""]
foreach a [lrange $argv 2 end] {
    if {![regexp {^(\w+)=(.*)$} $a -> k v]} { zidal::die "bad argument '$a' (want key=value)" }
    dict set opt $k $v
}
foreach k {bench corner view} { if {![dict exists $opt $k]} { zidal::die "gather.tcl: $k= is required" } }
zidal::pdk_check
set blockdir [file normalize $blockdir]; set builddir [file normalize $builddir]
set block [file tail $blockdir]
set bench [dict get $opt bench]
set tmpl [file join $blockdir bench $bench.spice]
if {![file readable $tmpl]} { zidal::die "no bench '$bench' for block $block ($tmpl)" }
if {[catch {zidal::bench_parts $tmpl} parts]} { zidal::die $parts }
if {$parts eq ""} { zidal::die "bench $bench is not run in parts: nothing to gather" }
set run [file join $builddir runs $bench [dict get $opt corner] [dict get $opt view]]
if {[dict get $opt tag] ne ""} { append run -[dict get $opt tag] }
set what "$block/$bench [dict get $opt corner]/[dict get $opt view][expr {[dict get $opt tag] ne "" ? "-[dict get $opt tag]" : ""}]"

set meas {}; set mtext ""; set info {}; set wall 0.0; set simns 0.0; set dirs {}; set nmc 0
# keys every part records alike (the netlist and the conditions), and those summed or per part
set same {block bench corner view model temp vdd vddh rc netlist step freqs vddhs fpower set}
foreach p $parts {
    set pd [file join $run parts $p]
    if {![file exists [file join $pd done]]} { zidal::fail gather $what "part $p did not finish (no $pd/done; see $pd/sim.log)" }
    set pi [zidal::read_result [file join $pd run.info]]
    foreach k [concat $same [lsearch -all -inline -glob [dict keys $pi] net_*]] {
        if {![dict exists $pi $k]} { zidal::fail gather $what "part $p: run.info has no $k" }
        if {![dict exists $info $k]} { dict set info $k [dict get $pi $k]; continue }
        if {[dict get $info $k] ne [dict get $pi $k]} {
            zidal::fail gather $what "part $p ran with $k = [dict get $pi $k], another part with [dict get $info $k]"
        }
    }
    foreach k {wall_s sim_ns nmc} {
        if {![dict exists $pi $k] || ![string is double -strict [dict get $pi $k]]} { zidal::fail gather $what "part $p: run.info has no number $k" }
    }
    set wall [expr {$wall + [dict get $pi wall_s]}]
    set simns [expr {$simns + [dict get $pi sim_ns]}]
    set nmc [expr {$nmc + [dict get $pi nmc]}]
    lappend dirs $pd
    set mf [file join $pd meas.txt]
    if {![file readable $mf]} { zidal::fail gather $what "part $p wrote no meas.txt" }
    foreach line [split [zidal::read_file $mf] \n] {
        if {[string trim $line] eq ""} continue
        set k [string trim [lindex [split $line \t] 0]]
        if {[dict exists $meas $k]} { zidal::fail gather $what "key '$k' written by part $p and by part [dict get $meas $k]" }
        dict set meas $k $p
        append mtext "$line\n"
    }
}
foreach k {blockdir seed} { dict set info $k [dict get [zidal::read_result [file join $run parts [lindex $parts 0] run.info]] $k] }
dict set info blockdir $blockdir
dict set info nmc $nmc
dict set info wall_s $wall
dict set info sim_ns $simns
dict set info parts [llength $parts]
dict set info parts_dirs [join $dirs " "]
foreach f [glob -nocomplain -directory $run -types f *] { file delete $f }
zidal::write_file [file join $run meas.txt] $mtext
zidal::write_result [file join $run run.info] $info
if {[catch {exec tclsh [file join $zidal::root flow measure.tcl] $run} msg]} {
    puts $msg
    zidal::fail gather $what "measure failed"
}
zidal::ok gather $what "[llength $parts] parts ([format %.0f $wall] s, [format %.1f $simns] ns)"
