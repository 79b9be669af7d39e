# spine figures from per-code edge delays: tap through the whole path (mean of edges,
# (delay(3)-delay(0))/3) and the path's duty distortion per code and frequency.
foreach f [dict get $info freqs] {
    foreach e {r f} { for {set k 0} {$k < 4} {incr k} { set d($e,$k) [dict get $m td$e@c${k}_f$f]; result td$e@c${k}_f$f $d($e,$k) } }
    result tap@f$f [expr {(($d(r,3)-$d(r,0)) + ($d(f,3)-$d(f,0)))/6.0}]
    for {set k 0} {$k < 4} {incr k} { result dd@c${k}_f$f [dict get $m dd@c${k}_f$f] }
}
