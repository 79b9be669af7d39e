# flow/measure.tcl -- the measure step: turn what a bench wrote into named results.
#   tclsh flow/measure.tcl <rundir>
# Reads <rundir>/run.info and the deck's outputs (meas.txt: "key<TAB>value" lines written
# by ngspice; wave_*.txt: wrdata tables).  If blocks/<b>/bench/<bench>.measure.tcl exists it
# is sourced with the dict `m` (meas.txt) and the wave:: procs, and calls `result key value`;
# otherwise meas.txt is the result.  Writes <rundir>/result.tsv; re-runnable without simulating.
source [file join [file dirname [info script]] common.tcl]

namespace eval wave {}
# wrdata table (wr_singlescale + wr_vecnames): returns dict column-name -> list
proc wave::load {file} {
    if {![file readable $file]} { error "waveform $file missing" }
    set f [open $file]; gets $f hdr; set cols [regexp -all -inline {\S+} $hdr]
    set data {}; foreach c $cols { dict set data $c {} }
    while {[gets $f line] >= 0} {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != [llength $cols]} continue
        foreach c $cols x $v { dict lappend data $c $x }
    }
    close $f
    return $data
}
# time of the n-th crossing of `level` in direction rise|fall (linear interpolation), after t0
proc wave::cross {t v level dir n {t0 0}} {
    set k 0
    for {set i 1} {$i < [llength $t]} {incr i} {
        set ta [lindex $t [expr {$i-1}]]; set tb [lindex $t $i]
        if {$tb < $t0} continue
        set a [lindex $v [expr {$i-1}]]; set b [lindex $v $i]
        if {($dir eq "rise" && $a < $level && $b >= $level) ||
            ($dir eq "fall" && $a > $level && $b <= $level)} {
            if {[incr k] == $n} { return [expr {$ta + ($level-$a)*($tb-$ta)/double($b-$a)}] }
        }
    }
    error "no $dir crossing #$n of $level"
}
# delay in ps from the n-th <dir> crossing of vin at level li to that of vout at level lo
proc wave::delay {t vin li vout lo dir {n 1}} {
    expr {([wave::cross $t $vout $lo $dir $n] - [wave::cross $t $vin $li $dir $n])*1e12}
}
# average of v over [t0,t1] by the trapezoid rule
proc wave::avg {t v t0 t1} {
    set s 0.0
    for {set i 1} {$i < [llength $t]} {incr i} {
        set ta [lindex $t [expr {$i-1}]]; set tb [lindex $t $i]
        if {$tb <= $t0 || $ta >= $t1} continue
        set a [lindex $v [expr {$i-1}]]; set b [lindex $v $i]
        # clip the segment to [t0,t1]
        if {$ta < $t0} { set a [expr {$a+($b-$a)*($t0-$ta)/($tb-$ta)}]; set ta $t0 }
        if {$tb > $t1} { set b [expr {$a+($b-$a)*($t1-$ta)/($tb-$ta)}]; set tb $t1 }
        set s [expr {$s + 0.5*($a+$b)*($tb-$ta)}]
    }
    return [expr {$s/($t1-$t0)}]
}

set run [file normalize [lindex $argv 0]]
if {![file readable [file join $run run.info]]} { zidal::die "$run has no run.info" }
set info [zidal::read_result [file join $run run.info]]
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
