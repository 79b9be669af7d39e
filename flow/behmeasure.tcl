# flow/behmeasure.tcl -- gather the behavioural model's runs of one corner into the result files the
# checker reads (view beh), once from the bench's own monitor and once from the independent edge
# reader, so flow/xcheck.tcl can compare the two.
#   tclsh flow/behmeasure.tcl build=<b> corner=<c> ?nmc=30?
# Writes <b>/<block>/runs/<bench>/<corner>/beh/result.tsv (monitor) and .../<bench>_edges/...
# (edge reader) for: top/lock, top/relock, ctrl/lock, ctrl/relock, ctrl/harmonic, ctrl/badin,
# ctrl/baseline.  Keys carry the point: <key>@<point>.  Monte Carlo points give <key>@mc3s_lo_<p>
# and @mc3s_hi_<p> (mean -/+ 3 sigma) for duty and phase, @mcmax_<p> for counts.  A run that never
# locked (-1) counts 1e6 cycles, so it fails every cycle row instead of passing a max-only limit.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] behpoints.tcl]
namespace eval behmeasure {}

set opt [dict create build [file join $zidal::root build] nmc 30]
foreach a $argv {
    if {![regexp {^(\w+)=(.*)$} $a -> k v]} { zidal::die "behmeasure: bad argument '$a'" }
    dict set opt $k $v
}
set build [file normalize [dict get $opt build]]
set corner [dict get $opt corner]
set nmc [dict get $opt nmc]

set cyclekeys {lock_cycles wake_cycles dll_cycles dcc_cycles phase_cycles relock_cycles}
# bench -> keys it takes from the design's lock runs
set benchkeys {
    top/lock     {duty_err phase_err lock_cycles}
    top/relock   {relock_cycles}
    ctrl/lock    {wake_cycles dll_cycles dcc_cycles phase_cycles lock_drops window_viol}
    ctrl/relock  {relock_cycles}
}

# the per-run results of a group: list of {point seed dict}; file = monitor.tsv or edges.tsv
proc behmeasure::runs {build group corner file nmc} {
    global cyclekeys
    set out {}
    foreach p [behpoints::list $group $nmc] {
        set f [file join [behpoints::dir $build $group $corner $p] $file]
        if {![file readable $f]} { zidal::die "behmeasure: no $f (the run failed: see sim.log beside it)" }
        set r [zidal::read_result $f]
        foreach k $cyclekeys { if {[dict exists $r $k] && [dict get $r $k] < 0} { dict set r $k 1e6 } }
        lappend out [list [dict get $p name] [dict get $p seed] $r]
    }
    return $out
}

# MC groups: per point and key, the 3-sigma bounds (or the max for counts)
proc behmeasure::mc {runs keys} {
    global cyclekeys
    set by {}
    foreach r $runs {
        lassign $r pt seed d
        foreach k $keys { if {[dict exists $d $k]} { dict lappend by $pt,$k [dict get $d $k] } }
    }
    set out {}
    dict for {pk vals} $by {
        lassign [split $pk ,] pt k
        if {$k in $cyclekeys || $k in {lock_drops window_viol}} {
            dict set out $k@mcmax_$pt [tcl::mathfunc::max {*}$vals]
        } else {
            lassign [zidal::meansd $vals] mu sd
            dict set out $k@mc3s_lo_$pt [expr {$mu - 3*$sd}]
            dict set out $k@mc3s_hi_$pt [expr {$mu + 3*$sd}]
        }
    }
    return $out
}

proc behmeasure::worst3s {res prefix} {
    set w 0.0
    dict for {k v} $res { if {[string match $prefix* $k]} { set w [expr {max($w, abs($v))}] } }
    return $w
}

# one side (file = monitor.tsv or edges.tsv; suffix "" or "_edges")
proc behmeasure::side {build corner nmc file suffix} {
    global benchkeys
    set res {}
    dict for {b ks} $benchkeys { dict set res $b {} }
    set lock [behmeasure::runs $build design/lock $corner $file $nmc]
    foreach r $lock {
        lassign $r pt seed d
        dict for {b ks} $benchkeys {
            foreach k $ks { if {[dict exists $d $k]} { dict set res $b $k@$pt [dict get $d $k] } }
        }
    }
    set mcr {}
    if {$nmc > 0} {
        set mcr [behmeasure::mc [behmeasure::runs $build design/mc $corner $file $nmc] \
                     {duty_err phase_err lock_cycles relock_cycles wake_cycles dll_cycles dcc_cycles phase_cycles lock_drops window_viol}]
        dict for {k v} $mcr {
            dict for {b ks} $benchkeys {
                if {[lindex [split $k @] 0] in $ks} { dict set res $b $k $v }
            }
        }
    }
    dict set res ctrl/harmonic {}
    foreach r [behmeasure::runs $build design/harmonic $corner $file $nmc] {
        lassign $r pt seed d
        foreach k {harmonic_locks dmax_T lock_cycles} {
            if {[dict exists $d $k]} { dict set res ctrl/harmonic $k@$pt [dict get $d $k] }
        }
    }
    dict set res ctrl/badin {}
    foreach r [behmeasure::runs $build design/badin $corner $file $nmc] {
        lassign $r pt seed d
        foreach k {false_locks notrecovered} {
            if {![dict exists $d $k]} { zidal::die "behmeasure: badin $pt ($file) has no $k" }
            dict set res ctrl/badin $k@$pt [dict get $d $k]
        }
    }
    # baselines: the search (worst DLL lock over the grid, design vs counter-only) and the duty
    # error under mismatch (worst |mean +- 3 sigma| at the common frequencies, design vs Ver.1)
    set b {}
    set dw 0; set cw 0
    foreach r $lock { set d [lindex $r 2]; if {[dict exists $d dll_cycles]} { set dw [expr {max($dw, [dict get $d dll_cycles])}] } else { set dw 1e6 } }
    foreach r [behmeasure::runs $build counter/lock $corner $file $nmc] {
        set d [lindex $r 2]; if {[dict exists $d dll_cycles]} { set cw [expr {max($cw, [dict get $d dll_cycles])}] } else { set cw 1e6 }
    }
    dict set b dll_worst $dw; dict set b counter_dll_worst $cw
    dict set b search_ratio [expr {$cw > 0 ? double($dw) / $cw : 1e6}]
    if {$nmc > 0} {
        set v1 [behmeasure::mc [behmeasure::runs $build ver1/mc $corner $file $nmc] {duty_err}]
        set common {}
        foreach f [behpoints::cond beh_ver1_freq] { if {$f in [behpoints::cond beh_mc_freq]} { lappend common $f } }
        set w2 0.0; set w1 0.0
        foreach f $common {
            set w2 [expr {max($w2, [behmeasure::worst3s $mcr duty_err@mc3s_*_mc_f${f}_])}]
            set w1 [expr {max($w1, [behmeasure::worst3s $v1 duty_err@mc3s_*_mc_f${f}_])}]
        }
        dict set b duty3s_design $w2; dict set b duty3s_ver1 $w1
        dict set b ver1_ratio [expr {$w1 > 0 ? $w2 / $w1 : 1e6}]
    }
    dict set res ctrl/baseline $b
    dict for {bench d} $res {
        lassign [split $bench /] blk bn
        zidal::write_result [file join $build $blk runs $bn$suffix $corner beh result.tsv] $d
    }
    return $res
}

set mon [behmeasure::side $build $corner $nmc monitor.tsv ""]
behmeasure::side $build $corner $nmc edges.tsv _edges
set b [dict get $mon ctrl/baseline]
puts [format "OK   beh measure %s: %d lock points, search ratio %.3g (worst DLL lock %s vs %s cycles)%s" $corner \
    [llength [behpoints::list design/lock $nmc]] [dict get $b search_ratio] [dict get $b dll_worst] [dict get $b counter_dll_worst] \
    [expr {[dict exists $b ver1_ratio] ? [format ", duty 3s %.3g %% vs Ver.1 %.3g %%" [dict get $b duty3s_design] [dict get $b duty3s_ver1]] : ""}]]
