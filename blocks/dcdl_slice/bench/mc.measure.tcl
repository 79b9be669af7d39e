# Steps of every run (tdr/tdf@mc<i>_c<k>), pooled over code and edge, then statistics.
set steps {}
dict for {k v} $m {
    if {[regexp {^td([rf])@mc(\d+)_c(\d)$} $k -> e r c]} { set d($r,$e,$c) $v; set runs($r) 1 }
}
set i 0
foreach r [lsort -integer [array names runs]] {
    foreach e {r f} {
        for {set c 0} {$c < 3} {incr c} {
            dict set m step@mc[incr i] [expr {$d($r,$e,[expr {$c+1}]) - $d($r,$e,$c)}]
        }
    }
    dict set m tap@mc$r [expr {(($d($r,r,3)-$d($r,r,0)) + ($d($r,f,3)-$d($r,f,0)))/6.0}]
}
mcstat step
mcstat tap
result mc_runs [llength [array names runs]]
