# flow/behpoints.tcl -- the points of the behavioural loop model's benches (sourced, never run).
# One source: spec/conditions.tsv (rows beh_*).  A point is a dict: name (the result keys' suffix),
# scenario, f (MHz), duty (%), phase (fraction of a period before EN rises), seed, mc, case.
# Groups (one make rule each, run in series inside): variant/scenario with variant
#   design  - the corrector (handover/zidal.v)          scenarios lock, mc, harmonic, badin
#   counter - the same with a counter-only controller   scenario lock (search baseline)
#   ver1    - a Ver.1-style half-delay-line corrector   scenario mc (duty-error baseline)
source [file join [file dirname [info script]] common.tcl]
namespace eval behpoints {}

proc behpoints::cond {name} {
    foreach r [zidal::read_tsv [file join $zidal::root spec conditions.tsv]] {
        if {[dict get $r name] eq $name} { return [dict get $r values] }
    }
    zidal::die "spec/conditions.tsv has no row '$name'"
}
# corners the model has tables for: the short set
proc behpoints::corners {} { lmap c [zidal::corners "" short] {dict get $c name} }

proc behpoints::groups {nmc} {
    set g {design/lock design/harmonic design/badin counter/lock}
    if {$nmc > 0} { lappend g design/mc ver1/mc }
    return $g
}

proc behpoints::pt {name scenario f duty {phase 0} {seed 1} {mc 0} {case ""}} {
    dict create name $name scenario $scenario f $f duty $duty phase $phase seed $seed mc $mc case $case
}

# the points of one group
proc behpoints::list {group nmc} {
    lassign [split $group /] variant scenario
    set out {}
    switch -- $group {
        design/lock - counter/lock {
            foreach f [behpoints::cond beh_freq] {
                foreach d [behpoints::cond beh_duty] { lappend out [behpoints::pt f${f}_d$d lock $f $d] }
            }
        }
        design/harmonic {
            foreach f [behpoints::cond beh_harm_freq] {
                foreach d [behpoints::cond beh_harm_duty] {
                    set i 0
                    foreach p [behpoints::cond beh_harm_phase] {
                        lappend out [behpoints::pt f${f}_d${d}_p$i harmonic $f $d $p]; incr i
                    }
                }
            }
        }
        design/badin {
            lassign [behpoints::cond beh_badin_point] f d
            foreach c [behpoints::cond beh_badin] { lappend out [behpoints::pt $c badin $f $d 0 1 0 $c] }
        }
        design/mc - ver1/mc {
            set fs [behpoints::cond [expr {$variant eq "ver1" ? "beh_ver1_freq" : "beh_mc_freq"}]]
            foreach f $fs {
                foreach d [behpoints::cond beh_mc_duty] {
                    for {set s 1} {$s <= $nmc} {incr s} {
                        lappend out [behpoints::pt mc_f${f}_d$d mc $f $d 0 $s 1]
                    }
                }
            }
        }
        default { zidal::die "unknown behavioural bench group '$group'" }
    }
    return $out
}

# the run folder of a point
proc behpoints::dir {build group corner p} {
    lassign [split $group /] variant scenario
    set leaf [dict get $p name]
    if {[dict get $p mc]} { append leaf _s[dict get $p seed] }
    file join $build beh $variant $corner $scenario $leaf
}
