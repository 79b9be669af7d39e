# flow/wave.tcl -- readers of waveform tables (ngspice wrdata) and edge arithmetic, sourced by the
# measure step (flow/measure.tcl, and through it every bench's measure script) and by
# flow/datasheet.tcl for its plots.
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
