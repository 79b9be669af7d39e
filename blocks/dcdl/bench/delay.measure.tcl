# dcdl figures from per-code edge delays, shared by the delay bench (meas) and the independent
# deck (edge.measure.tcl, crossings from wrdata in Tcl).  Input dict m (ps unless noted):
#   tdr@c<k>, tdf@c<k>   IN -> OUT delay of the rising / falling edge at coarse code k
#   tdr@f<j>, tdf@f<j>   the same at coarse code 0, fine code j = 1..7 (fine 0 = c0)
#   ins@r, ins@f (ns)     Y (inverted OUT) minus X_ref, after X's rising / falling edge, code 0
#   pwin                  the input pulse width (low pulse)
#   pwn@c<k>, tnf/tnr@c<k> pulse width and crossings at net t<k> (the output of tap k, k = 8m+7)
#   pwn@c7l, tnf/tnr@c7l  the same at t7 in the code-255 run (the per-tap pulse-width change)
# Figures (spec rows line.*): tap, range (ns), step@c<k>_<e>, nonmono, inl@c<k>, sel_delay@<e> (ns),
# ins@<e> (ns), fine_step@f<j>_<e>, fine_range@<e> (%), dpw_rel (%), dpw_sel, pwchg@c<k>.
set codes {}
foreach k [dict keys $m] { if {[regexp {^tdr@c(\d+)$} $k -> c]} { lappend codes $c } }
set codes [lsort -integer -unique $codes]
foreach c {0 255} {
    if {$c ni $codes} { error "no delay at code $c: the line's figures need both ends" }
}
foreach c $codes {
    foreach e {r f} {
        if {![dict exists $m td$e@c$c]} { error "td$e@c$c missing" }
        set d($e,$c) [dict get $m td$e@c$c]
        result td$e@c$c $d($e,$c)
    }
    # pulse-width change through the line at this code (a low pulse: fall first, rise last)
    result pwchg@c$c [expr {$d(r,$c) - $d(f,$c)}]
}
# mean tap over the whole line, each edge, then their mean; range: the shorter edge's (ns)
foreach e {r f} { set tape($e) [expr {($d($e,255) - $d($e,0)) / 255.0}] }
set tap [expr {($tape(r) + $tape(f)) / 2.0}]
result tap $tap
result range [expr {min($d(r,255) - $d(r,0), $d(f,255) - $d(f,0)) / 1000.0}]
# each code step k -> k+1 that the list holds; monotonic: every step, and every pair of listed codes
set nonmono 0
set prev ""
foreach c $codes {
    foreach e {r f} {
        if {[dict exists $m td$e@c[expr {$c + 1}]]} {
            set s [expr {[dict get $m td$e@c[expr {$c + 1}]] - $d($e,$c)}]
            result step@c${c}_$e $s
            if {$s <= 0} { incr nonmono }
        }
        if {$prev ne "" && $d($e,$c) <= $d($e,$prev)} { incr nonmono }
    }
    set prev $c
}
result nonmono $nonmono
# INL against the straight line through both ends, each edge (ps)
foreach c $codes {
    foreach e {r f} {
        result inl@c${c}_$e [expr {$d($e,$c) - ($d($e,0) + $c * $tape($e))}]
    }
}
# the selector path: code-0 delay minus one tap, each edge (ns); line.ins as measured (ns)
foreach e {r f} {
    result sel_delay@$e [expr {($d($e,0) - $tape($e)) / 1000.0}]
    result ins@$e [dict get $m ins@$e]
}
# the fine stage at coarse code 0: each step, and the range in % of the tap (each edge)
foreach e {r f} {
    set fd(0) $d($e,0)
    for {set j 1} {$j <= 7} {incr j} {
        if {![dict exists $m td$e@f$j]} { error "td$e@f$j missing" }
        set fd($j) [dict get $m td$e@f$j]
        result fine_step@f[expr {$j - 1}]_$e [expr {$fd($j) - $fd([expr {$j - 1}])}]
    }
    result fine_range@$e [expr {100.0 * ($fd(7) - $fd(0)) / $tape($e)}]
}
# the taps' own pulse-width change per tap, from t7 (tap 7) to t255 in the code-255 run,
# in % of the tap delay between those nodes (mean of the two edges)
set n [expr {255 - 7}]
set tapn [expr {(([dict get $m tnf@c255] - [dict get $m tnf@c7l]) + ([dict get $m tnr@c255] - [dict get $m tnr@c7l])) / (2.0 * $n) * 1e12}]
set dpw [expr {([dict get $m pwn@c255] - [dict get $m pwn@c7l]) / $n}]
result tapn $tapn
result dpw_tap $dpw
result dpw_rel [expr {100.0 * $dpw / $tapn}]
# the selector's pulse-width change, PW(OUT) - PW(tap k output), spread over the listed codes k = 8m+7
set sel {}
foreach c $codes {
    if {$c % 8 == 7} { lappend sel [expr {($d(r,$c) - $d(f,$c) + [dict get $m pwin]) - [dict get $m pwn@c$c]}] }
}
if {[llength $sel] < 2} { error "fewer than two codes 8m+7 in the list: no selector spread" }
result dpw_sel [expr {[tcl::mathfunc::max {*}$sel] - [tcl::mathfunc::min {*}$sel]}]
