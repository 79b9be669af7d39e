# dcdl Monte Carlo: per draw r the delays at the 160 MHz lock code k and k+1 (tdr/tdf@mc<r>_d<0|1>),
# PW(OUT) - PW(XREF) at k (pw@mc<r>), IN -> tap j of the pulse at k (ttr/ttf@mc<r>_t<j>, j = 0..k+1);
# statistics by flow/mcstat.tcl:
#   pw: line.pw_mc (pw_lo3s, pw_hi3s); d: the delay at k, mean of edges; step: k -> k+1, each edge
#   (line.step_mc: step_lo3s, step_hi3s); tapstep: one tap's delay (tap j -> j+1, j < k+1, each edge).
# A draw whose pulse at k+1 left OUT after the change to k (late@mc > 0) or whose OUT had an edge
# after the last pulse's (extra@mc > 0) is an error: its figures would not be the codes'.
set runs {}
dict for {k v} $m { if {[regexp {^td([rf])@mc(\d+)_d([01])$} $k -> e r dk]} { set d($r,$e,$dk) $v; lappend runs $r } }
set runs [lsort -integer -unique $runs]
if {![llength $runs]} { error "no Monte Carlo draw in meas.txt" }
set k [dict get $m code_lock]
set i 0; set it 0
foreach r $runs {
    foreach key [list late@mc$r extra@mc$r pw@mc$r] { if {![dict exists $m $key]} { error "draw $r: no $key" } }
    if {[dict get $m late@mc$r] > 0} { error "draw $r: the first pulse left OUT [dict get $m late@mc$r] ps after the code change" }
    if {[dict get $m extra@mc$r] > 0.01} { error "draw $r: OUT has an edge after the second pulse's" }
    foreach e {r f r f} dk {0 0 1 1} { if {![info exists d($r,$e,$dk)]} { error "draw $r: no td$e@mc${r}_d$dk" } }
    dict set m d@mc$r [expr {($d($r,r,0) + $d($r,f,0)) / 2.0}]
    foreach e {r f} { dict set m step@mc[incr i] [expr {$d($r,$e,1) - $d($r,$e,0)}] }
    for {set j 0} {$j <= $k + 1} {incr j} {
        foreach e {r f} {
            if {![dict exists $m tt$e@mc${r}_t$j]} { error "draw $r: no tt$e@mc${r}_t$j" }
            result tt$e@mc${r}_t$j [dict get $m tt$e@mc${r}_t$j]
            if {$j > 0} { dict set m tapstep@mc[incr it] [expr {[dict get $m tt$e@mc${r}_t$j] - [dict get $m tt$e@mc${r}_t[expr {$j - 1}]]}] }
        }
    }
    foreach e {r f} { result td$e@mc${r}_d1 $d($r,$e,1); result td$e@mc${r}_d0 $d($r,$e,0) }
}
mcstat pw
mcstat d
mcstat step
mcstat tapstep
result code_lock $k
result mc_runs [llength $runs]
