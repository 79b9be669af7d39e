# flow/measure.tcl -- the measure step: turn what a bench wrote into named results.
#   tclsh flow/measure.tcl <rundir>
# Reads <rundir>/run.info and the deck's outputs (meas.txt: "key<TAB>value" lines written
# by ngspice; wave_*.txt: wrdata tables).  If blocks/<b>/bench/<bench>.measure.tcl exists it
# is sourced with the dict `m` (meas.txt) and the wave:: procs, and calls `result key value`;
# otherwise meas.txt is the result.  Writes <rundir>/result.tsv; re-runnable without simulating.
# A bench run in parts (flow/gather.tcl) has its parts' folders in `parts` (run.info parts_dirs),
# each holding its deck's own files (e.g. the schedule its stimulus script wrote).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] wave.tcl]

set run [file normalize [lindex $argv 0]]
if {![file readable [file join $run run.info]]} { zidal::die "$run has no run.info" }
set info [zidal::read_result [file join $run run.info]]
set parts [expr {[dict exists $info parts_dirs] ? [dict get $info parts_dirs] : {}}]
set m {}
if {[file readable [file join $run meas.txt]]} {
    foreach line [split [zidal::read_file [file join $run meas.txt]] \n] {
        if {[string trim $line] eq ""} continue
        lassign [split $line \t] k v
        set v [string trim $v]
        if {![string is double -strict $v]} { zidal::die "$run: measure '$k' has no value ('$v'): see sim.log" }
        dict set m [string trim $k] $v
    }
}
set results {}
proc result {k v} {
    if {![string is double -strict $v]} { error "result $k = '$v' is not a number" }
    dict set ::results $k [format %.6g $v]
}
source [file join $zidal::root flow mcstat.tcl]
set script [file join [dict get $info blockdir] bench [dict get $info bench].measure.tcl]
cd $run
if {[file readable $script]} {
    if {[catch {source $script} err]} { zidal::die "$run: [file tail $script]: $err" }
} else {
    dict for {k v} $m { result $k $v }
}
if {[dict size $results] == 0} { zidal::die "$run: no results (see sim.log)" }
zidal::write_result [file join $run result.tsv] $results
