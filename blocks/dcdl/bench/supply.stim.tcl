# dcdl independent supply deck (supply.spice), its clock and codes: the lock code of the power
# frequency from the probe's table with this script's own arithmetic (not pulses.tcl).
namespace eval stim {}
proc stim::graybits {n} {
    set g [expr {$n ^ ($n >> 1)}]
    set b {}
    foreach i {7 6 5 4 3 2 1 0} { lappend b [expr {($g >> $i) & 1}] }
    return $b
}
proc stim::text {probe info part} {
    set vdd [dict get $info vdd]
    set f [dict get $info fpower]
    set d0 [expr {(([dict get $probe tout_f] - [dict get $probe tin_f]) + ([dict get $probe tout_r] - [dict get $probe tin_r])) / 2.0}]
    set tap [expr {(([dict get $probe tt15_f] - [dict get $probe tt0_f]) + ([dict get $probe tt15_r] - [dict get $probe tt0_r])) / 30.0}]
    set k [expr {max(0, min(255, int(floor((0.5 / $f - $d0) / $tap + 0.5))))}]
    set per [expr {1.0 / $f}]
    set src [format "Vclk clk 0 pulse(%s 0 0.3n 50p 50p %.6g %.6g)\n" $vdd [expr {$per / 2.0 - 50e-12}] $per]
    foreach b [stim::graybits $k] i {7 6 5 4 3 2 1 0} { append src "Vb$i b$i 0 dc [expr {$b * $vdd}]\n" }
    # asleep: codes 0 and 255 (two runs of the deck: SLEEP1, SLEEP2 set them, IN parked high)
    set cs [list 0 255]
    set out {}
    foreach c $cs n {1 2} {
        set a ""
        foreach b [stim::graybits $c] i {7 6 5 4 3 2 1 0} { append a "alter vb$i dc = [expr {$b * $vdd}]\n" }
        append a "alter @vclk\[pulse\] = \[ $vdd $vdd 0 50p 50p 1n 2n \]"
        dict set out SLEEP$n $a
        dict set out CODE$n $c
    }
    dict set out LOCK "echo \"code_lock\t$k\" >> meas.txt"
    dict merge $out [dict create STIM $src TSTOP [format %.6g [expr {0.3e-9 + 2 * $per + 0.2e-9}]] \
        T1 [format %.6g [expr {0.3e-9 + $per}]] T2 [format %.6g [expr {0.3e-9 + 2 * $per}]]]
}
