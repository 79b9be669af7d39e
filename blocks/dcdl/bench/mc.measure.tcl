# dcdl Monte Carlo: per draw r the delays at the 160 MHz lock code k and k+1 (tdr/tdf@mc<r>_d<0|1>)
# and PW(OUT) - PW(XREF) at k (pw@mc<r>); statistics by flow/mcstat.tcl.
#   pw: line.pw_mc (pw_lo3s, pw_hi3s); d: the delay at k, mean of edges; step: k -> k+1, each edge
set runs {}
dict for {k v} $m { if {[regexp {^td([rf])@mc(\d+)_d([01])$} $k -> e r dk]} { set d($r,$e,$dk) $v; lappend runs $r } }
set runs [lsort -integer -unique $runs]
set i 0
foreach r $runs {
    dict set m d@mc$r [expr {($d($r,r,0) + $d($r,f,0)) / 2.0}]
    foreach e {r f} { dict set m step@mc[incr i] [expr {$d($r,$e,1) - $d($r,$e,0)}] }
}
mcstat pw
mcstat d
mcstat step
result code_lock [dict get $m code_lock]
result mc_runs [llength $runs]
