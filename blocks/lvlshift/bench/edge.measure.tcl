# Independent measure of the lvlshift figures from single edges (see edge.spice):
# delays from 50 % crossings; duty distortion = (fall delay - rise delay)/period, per clock
# frequency; rail current at the power frequency = charge of one rise + one fall per period
# plus the static current; disabled currents from the DC sweep end points.
set vdd [dict get $info vdd]
foreach vh [dict get $info vddhs] {
    set w [wave::load edge_vh$vh.txt]
    set t [dict get $w time]; set vin [dict get $w v(in)]; set vout [dict get $w v(out)]
    set tpr [wave::delay $t $vin [expr {$vh/2.0}] $vout [expr {$vdd/2.0}] rise]
    set tpf [wave::delay $t $vin [expr {$vh/2.0}] $vout [expr {$vdd/2.0}] fall]
    foreach f [dict get $info freqs] {
        result tpr@vh${vh}_f$f $tpr
        result tpf@vh${vh}_f$f $tpf
        result dd@vh${vh}_f$f [expr {($tpf - $tpr)*1e-12*$f*100}]
    }
    # charge per edge: integrate the rail current over each edge window, less the static part
    foreach {col key} {i(vsup) idd i(vsuph) iddh} {
        set i [dict get $w $col]
        set ihi [wave::avg $t $i 18e-9 21.5e-9]
        set ilo [wave::avg $t $i 38e-9 41.5e-9]
        set qr [expr {([wave::avg $t $i 1.5e-9 12e-9] - $ihi)*10.5e-9}]
        set qf [expr {([wave::avg $t $i 21.5e-9 32e-9] - $ilo)*10.5e-9}]
        set fp [dict get $info fpower]
        result $key@vh$vh [expr {-(($qr+$qf)*$fp + 0.5*($ihi+$ilo))*1e6}]
    }
    set d [wave::load dc_vh$vh.txt]
    set ns [llength [dict get $d i(vsup)]]
    foreach lvl {0 1} idx [list 0 [expr {$ns-1}]] {
        result istat_vdd@vh${vh}_in$lvl [expr {-[lindex [dict get $d i(vsup)] $idx]*1e6}]
        result istat_vddh@vh${vh}_in$lvl [expr {-[lindex [dict get $d i(vsuph)] $idx]*1e6}]
        result vout_dis@vh${vh}_in$lvl [lindex [dict get $d v(out)] $idx]
    }
}
