# flow/mc.tcl <build> <N> <jobs> -- Monte Carlo with N runs of every block's mc bench on
# both views, in parallel (one ngspice thread each), into runs/mc/<corner>/<view>-n<N>;
# prints the runs, mean, sigma and the 3-sigma bounds (flow/mcreport.tcl).
source [file join [file dirname [info script]] common.tcl]
lassign $argv build n jobs
zidal::pdk_check
if {![string is integer -strict $n] || $n < 2} { zidal::die "N=$n: want a run count >= 2" }
set cmds {}
foreach t [lsort [glob -nocomplain [file join $zidal::root blocks * bench mc.spice]]] {
    set bd [file dirname [file dirname $t]]; set b [file tail $bd]
    set c [lindex [zidal::bench_corners $t] 0]
    foreach v [expr {[file exists $bd/layout.tcl] ? {sch pex} : {sch}}] {
        lappend cmds [list $b $c $v [list tclsh [file join $zidal::root flow sim.tcl] $bd [file join $build $b] \
            bench=mc corner=$c view=$v nmc=$n tag=n$n]]
    }
}
# a small pool of workers: at most $jobs runs at once
set running 0; set fails 0
proc done {ch what} {
    global running fails
    if {[eof $ch]} {
        if {[catch {close $ch} err]} { puts "FAIL mc $what: $err"; incr fails }
        incr running -1
    } else { gets $ch line; if {$line ne ""} { puts $line } }
}
foreach c $cmds {
    while {$running >= $jobs} { vwait running }
    lassign $c b cn v cmd
    set ch [open "|$cmd 2>@1"]
    fconfigure $ch -blocking 0
    fileevent $ch readable [list done $ch "$b $cn/$v"]
    incr running
}
while {$running > 0} { vwait running }
exec tclsh [file join $zidal::root flow mcreport.tcl] $build n$n >@stdout
exit [expr {$fails > 0}]
