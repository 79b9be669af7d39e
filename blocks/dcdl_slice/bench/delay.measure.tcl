# dcdl_slice figures from per-code edge delays (tdr/tdf@c<k>_f<f>, ps), shared by the
# clocked bench (delay) and the independent deck (edge):
#   step@c<k>_<edge>_f : delay(k+1) - delay(k); tap: mean over edges of (delay(3)-delay(0))/3
#   nonmono: steps <= 0; dpw_tap: (PW change at code 3 - at code 0)/3 = ((tdf3-tdr3)-(tdf0-tdr0))/3
foreach f [dict get $info freqs] {
    set nonmono 0
    foreach e {r f} {
        for {set k 0} {$k < 4} {incr k} {
            set d($e,$k) [dict get $m td$e@c${k}_f$f]
            result td$e@c${k}_f$f $d($e,$k)
        }
        for {set k 0} {$k < 3} {incr k} {
            set s [expr {$d($e,[expr {$k+1}]) - $d($e,$k)}]
            result step@c${k}_${e}_f$f $s
            if {$s <= 0} { incr nonmono }
        }
    }
    result tap@f$f [expr {(($d(r,3)-$d(r,0)) + ($d(f,3)-$d(f,0)))/6.0}]
    result nonmono@f$f $nonmono
    result dpw_tap@f$f [expr {(($d(f,3)-$d(r,3)) - ($d(f,0)-$d(r,0)))/3.0}]
}
