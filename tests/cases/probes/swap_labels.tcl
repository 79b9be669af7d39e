# tests/cases/probes/swap_labels.tcl -- helper of the planted label swaps (sourced by them):
# swap_labels <mag-file> <A> <B> exchanges the texts of the one label named A and the one named B
# (rlabel/flabel lines of the .mag, text = last word).  Anything else than exactly one label of each
# name is an error: a planted fault that does not apply must never pass as caught.
proc swap_labels {mag a b} {
    set f [open $mag]; set t [read $f]; close $f
    set lines [split $t \n]
    set ia {}; set ib {}
    set i 0
    foreach l $lines {
        if {[regexp {^[rf]label\s} $l]} {
            set w [lindex [regexp -all -inline {\S+} $l] end]
            if {$w eq $a} { lappend ia $i }
            if {$w eq $b} { lappend ib $i }
        }
        incr i
    }
    if {[llength $ia] != 1 || [llength $ib] != 1} {
        error "$mag: [llength $ia] label(s) $a and [llength $ib] label(s) $b (want one of each)"
    }
    foreach {i from to} [list $ia $a $b $ib $b $a] {
        lset lines $i [regsub "[string map {[ \\[ ] \\]} $from]\$" [lindex $lines $i] $to]
    }
    set f [open $mag w]; puts -nonewline $f [join $lines \n]; close $f
    return "$mag: labels $a (line [expr {$ia + 1}]) and $b (line [expr {$ib + 1}]) swapped"
}
