# Independent spine delays from the second of two pulses: 50 % crossings (VDDH/2 in, VDD/2 out);
# duty distortion per frequency = (fall delay - rise delay)/period.
set vmi [expr {[dict get $info vddh]/2.0}]; set vmo [expr {[dict get $info vdd]/2.0}]
foreach f [dict get $info freqs] {
    for {set k 0} {$k < 4} {incr k} {
        set w [wave::load edge_c${k}_f$f.txt]
        set t [dict get $w time]; set vi [dict get $w v(in)]; set vo [dict get $w v(out)]
        set tdr [wave::delay $t $vi $vmi $vo $vmo rise 2]
        set tdf [wave::delay $t $vi $vmi $vo $vmo fall 2]
        dict set m tdr@c${k}_f$f $tdr; dict set m tdf@c${k}_f$f $tdf
        dict set m dd@c${k}_f$f [expr {($tdf - $tdr)*1e-12*$f*100}]
    }
}
source [file join [dict get $info blockdir] bench clock.measure.tcl]
