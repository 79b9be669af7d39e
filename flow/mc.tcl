# flow/mc.tcl <build> <N> <jobs> -- Monte Carlo with N runs of every block's mc bench on both views,
# in parallel (one ngspice thread each), into runs/mc/<corner>/<view>-n<N>; prints the runs, mean,
# sigma and the 3-sigma bounds (flow/mcreport.tcl).  A bench in parts ('* PARTS:') runs its parts
# (the draws shared out over them) and flow/gather.tcl joins them; a bench with a probe
# ('* PROBE:' or its own bench/<bench>.probe.sp) needs the probe's run (made here if `make` has not).
source [file join [file dirname [info script]] common.tcl]
lassign $argv build n jobs
zidal::pdk_check
if {![string is integer -strict $n] || $n < 2} { zidal::die "N=$n: want a run count >= 2" }
set probes {}; set cmds {}; set gathers {}
foreach t [lsort [glob -nocomplain [file join $zidal::root blocks * bench mc.spice]]] {
    set bd [file dirname [file dirname $t]]; set b [file tail $bd]
    set c [lindex [zidal::bench_corners $t] 0]
    if {[catch {zidal::bench_parts $t} parts]} { zidal::die $parts }
    if {[catch {zidal::bench_probe $t} pb]} { zidal::die $pb }
    foreach v [expr {[file exists $bd/layout.tcl] ? {sch pex} : {sch}}] {
        set sim [list tclsh [file join $zidal::root flow sim.tcl] $bd [file join $build $b] bench=mc corner=$c view=$v nmc=$n tag=n$n]
        if {$pb ne "" && ![file exists [file join $build $b runs $pb $c $v probe probe.txt]]} {
            lappend probes [list $b $c $v [list tclsh [file join $zidal::root flow sim.tcl] $bd [file join $build $b] bench=$pb corner=$c view=$v phase=probe]]
        }
        if {$parts eq ""} { lappend cmds [list $b $c $v $sim]; continue }
        foreach p $parts { lappend cmds [list $b $c/$p $v [concat $sim part=$p]] }
        lappend gathers [list $b $c $v [list tclsh [file join $zidal::root flow gather.tcl] $bd [file join $build $b] bench=mc corner=$c view=$v tag=n$n]]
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
# run a list of {block corner view command}, at most $jobs at once
proc pool {cmds} {
    global running jobs
    foreach c $cmds {
        while {$running >= $jobs} { vwait running }
        lassign $c b cn v cmd
        set ch [open "|$cmd 2>@1"]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list done $ch "$b $cn/$v"]
        incr running
    }
    while {$running > 0} { vwait running }
}
pool $probes
pool $cmds
pool $gathers
exec tclsh [file join $zidal::root flow mcreport.tcl] $build n$n >@stdout

# the behavioural loop model's Monte Carlo (the design and the Ver.1 baseline) with N runs per
# point, in <build>/beh-n<N>: duty and phase error mean, sigma and 3-sigma bounds per corner/point
if {[file exists [file join $zidal::root handover zidal.v]]} {
    source [file join $zidal::root flow behpoints.tcl]
    set bb [file join $build beh-n$n]
    set cmds {}
    foreach c [behpoints::corners] {
        foreach v {design ver1} {
            if {[catch {exec tclsh [file join $zidal::root flow behsim.tcl] compile build=$bb variant=$v corner=$c} err]} {
                puts "FAIL mc beh compile $v/$c: $err"; incr fails
            }
            lappend cmds [list beh $c $v [list tclsh [file join $zidal::root flow behsim.tcl] run build=$bb group=$v/mc corner=$c nmc=$n]]
        }
    }
    pool $cmds
    puts "== Behavioural loop model, Monte Carlo with $n runs per point (mismatch drawn into the tables)"
    puts [format "%-7s %-6s %-14s %-9s %4s %8s %8s %8s %8s" variant corner point figure runs mean sigma -3s +3s]
    foreach c [behpoints::corners] {
        foreach v {design ver1} {
            set by {}
            foreach p [behpoints::list $v/mc $n] {
                set f [file join [behpoints::dir $bb $v/mc $c $p] monitor.tsv]
                if {![file readable $f]} continue
                set r [zidal::read_result $f]
                foreach k {duty_err phase_err} { if {[dict exists $r $k] && !($v eq "ver1" && $k eq "phase_err")} { dict lappend by [dict get $p name],$k [dict get $r $k] } }
            }
            dict for {pk vals} $by {
                lassign [split $pk ,] pt k
                lassign [zidal::meansd $vals] m sd
                puts [format "%-7s %-6s %-14s %-9s %4d %8.3f %8.3f %8.3f %8.3f" $v $c $pt $k [llength $vals] $m $sd [expr {$m - 3*$sd}] [expr {$m + 3*$sd}]]
            }
        }
    }
}
exit [expr {$fails > 0}]
