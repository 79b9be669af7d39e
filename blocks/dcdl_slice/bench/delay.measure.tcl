# dcdl_slice figures from per-code edge delays (tdr/tdf@c<k>_f<f>, ps), shared by the
# clocked bench (delay) and the independent deck (edge):
#   step@c<k>_<edge>_f : delay(k+1) - delay(k); tap: mean over edges of (delay(3)-delay(0))/3
#   nonmono: steps <= 0; pwchg: PW(OUT) - PW(IN) = tdf - tdr at each code
#   dpw_tap: the taps' own pulse-width change per tap, (PW(T3)-PW(T0))/3 at the tap outputs;
#   dpw_rel: dpw_tap in % of the tap delay between those nodes (tapn);
#   dpw_sel: spread over codes of the selector's share, PW(OUT at code c) - PW(T_c)
foreach f [dict get $info freqs] {
    set nonmono 0
    foreach e {r f} {
        for {set k 0} {$k < 4} {incr k} {
            set d($e,$k) [dict get $m td$e@c${k}_f$f]
            result td$e@c${k}_f$f $d($e,$k)
        }
        if {$e eq "f"} {
            # pulse-width change through the whole slice, PW(OUT) - PW(IN), at each code
            for {set k 0} {$k < 4} {incr k} { result pwchg@c${k}_f$f [expr {$d(f,$k) - $d(r,$k)}] }
        }
        for {set k 0} {$k < 3} {incr k} {
            set s [expr {$d($e,[expr {$k+1}]) - $d($e,$k)}]
            result step@c${k}_${e}_f$f $s
            if {$s <= 0} { incr nonmono }
        }
    }
    result tap@f$f [expr {(($d(r,3)-$d(r,0)) + ($d(f,3)-$d(f,0)))/6.0}]
    result nonmono@f$f $nonmono
    for {set k 0} {$k < 4} {incr k} { set pwt($k) [dict get $m pwt@t${k}_f$f] }
    set tapn [dict get $m tapn@f$f]
    set dpw [expr {($pwt(3) - $pwt(0))/3.0}]
    result tapn@f$f $tapn
    result dpw_tap@f$f $dpw
    result dpw_rel@f$f [expr {100.0*$dpw/$tapn}]
    set sel {}
    for {set k 0} {$k < 4} {incr k} { lappend sel [expr {($d(f,$k)-$d(r,$k)) - $pwt($k)}] }
    result dpw_sel@f$f [expr {[tcl::mathfunc::max {*}$sel] - [tcl::mathfunc::min {*}$sel]}]
}
