# Independent dcdl_slice delays: 50 % crossings of the second pulse (edge.spice), then the same
# tap/step/pulse-width arithmetic as the clocked bench (delay.measure.tcl).
set vm [expr {[dict get $info vdd]/2.0}]
set m {}
foreach f [dict get $info freqs] {
    for {set k 0} {$k < 4} {incr k} {
        set w [wave::load edge_c${k}_f$f.txt]
        set t [dict get $w time]; set vi [dict get $w v(in)]; set vo [dict get $w v(out)]
        dict set m tdr@c${k}_f$f [wave::delay $t $vi $vm $vo $vm rise 2]
        dict set m tdf@c${k}_f$f [wave::delay $t $vi $vm $vo $vm fall 2]
        if {$k == 0} {
            # tap outputs: pulse width minus the input's, and the tap delay from T0 to T3
            set pin [expr {[wave::cross $t $vi $vm fall 2] - [wave::cross $t $vi $vm rise 2]}]
            foreach n {0 1 2 3} {
                set vt [dict get $w v(xdut.xw.t$n)]
                set r($n) [wave::cross $t $vt $vm rise 2]; set fl($n) [wave::cross $t $vt $vm fall 2]
                dict set m pwt@t${n}_f$f [expr {($fl($n) - $r($n) - $pin)*1e12}]
            }
            dict set m tapn@f$f [expr {(($r(3)-$r(0)) + ($fl(3)-$fl(0)))/6.0*1e12}]
        }
    }
}
source [file join [dict get $info blockdir] bench delay.measure.tcl]
# supply current (uA): mean over the second full period of the two-pulse source, and the
# last value of a 20 ns run at a constant input (sleep)
set per [expr {1.0/[dict get $info fpower]}]
set t4 [expr {2e-9 + $per}]
foreach k {0 3} {
    set w [wave::load supply_c$k.txt]
    result idd@c$k [expr {1e6*[wave::avg [dict get $w time] [dict get $w i(vsense)] $t4 [expr {$t4 + $per}]]}]
    foreach l {0 1} side {lo hi} {
        set w [wave::load leak_c${k}_in$l.txt]
        result istat_$side@c$k [expr {1e6*[lindex [dict get $w i(vsense)] end]}]
    }
}
