# flow/lockmodel.tcl -- the first-lock search of docs/hand-analysis.md s2/s3, run decision by
# decision on an ideal sampled detector (sourced by flow/budget.tcl and the tests).
# It checks the closed-form counts and the "never past two periods" argument independently of
# them: over a grid of frequency x input duty x tap it runs
#   shorter - the milestone-1 search: a level probe reads both edge pairs at the level's top,
#             the first pair that reads late fixes the polarity, then a (3+K)-bit binary search
#             above the previous top (5 bits at K = 1) and one judgement decision;
#   vsar    - the brief's VSAR on the thesis' rising pair with the input as it comes: a full
#             (4+K)-bit search and a judgement at each level K = 1..4;
#   asbuilt - the controller as built in issue 6 (docs/loop-model.md): a level 0 (top 15) first,
#             "late" when either pair reads late (the search runs on the shorter target, the
#             polarity is read where it ends);
# and reports, per search, decisions, the lock code, and whether it locked a period or more
# past the right delay (a harmonic) or did not lock.
namespace eval lockmodel {}

# An ideal sampled-DFF pair on an edge pair whose aligned delay is t: it reads "late" when the
# delay, modulo the period, is at or past t (the pattern repeats every period).
proc lockmodel::late {d t T} { expr {fmod($d, $T) >= $t} }

# binary search on [lo, hi] for the first code that reads late (lo-1 assumed early); returns
# {code decisions maxdelay}.  The reading: one pair aligned at t, or with t2 also either of two
# pairs (the search as built reads either pair late).
proc lockmodel::search {lo hi t T tap ins {t2 ""}} {
    set a [expr {$lo - 1}]; set b $hi; set n 0; set dmax 0
    while {$b - $a > 1} {
        set mid [expr {($a + $b)/2}]
        set d [expr {$ins + $mid*$tap}]
        set dmax [expr {max($dmax, $d)}]
        incr n
        if {[lockmodel::late $d $t $T] || ($t2 ne "" && [lockmodel::late $d $t2 $T])} { set b $mid } else { set a $mid }
    }
    return [list $b $n $dmax]
}

# One search.  T, high time h of the input as it comes (ps); tap, ins = the code-0 delay
# difference of Y and X's reference (ps).  Returns a dict: decisions, code, target, delay,
# dmax (longest delay probed, in periods), verdict (lock | harmonic | fail).
proc lockmodel::run {alg T h tap ins} {
    set n 0; set dmax 0
    if {$alg eq "asbuilt"} {
        # the controller as built (docs/loop-model.md): level 0 (top 15) first, "late" = either
        # pair late, so the search runs on the shorter target; a 4-bit search at K = 0 from 0,
        # (3+K) bits above the previous top at K >= 1; one judgement
        set t [expr {min($h, $T - $h)}]
        for {set K 0} {$K <= 4} {incr K} {
            set top [expr {(1 << (4+$K)) - 1}]
            set d [expr {$ins + $top*$tap}]
            set dmax [expr {max($dmax, $d)}]
            incr n
            if {[lockmodel::late $d $h $T] || [lockmodel::late $d [expr {$T - $h}] $T]} break
        }
        if {$K > 4} { return [dict create decisions $n verdict fail dmax [expr {$dmax/$T}]] }
        set lo [expr {$K == 0 ? 0 : (1 << (3+$K))}]
        # either pair late: the first late code of the shorter target, unless the longer one
        # reads late below it (modulo the period), which the model then reports
        lassign [lockmodel::search $lo $top $h $T $tap $ins [expr {$T - $h}]] c k dm
        incr n $k; incr n
        set dmax [expr {max($dmax, $dm)}]
    } elseif {$alg eq "shorter"} {
        for {set K 1} {$K <= 4} {incr K} {
            set top [expr {(1 << (4+$K)) - 1}]
            set d [expr {$ins + $top*$tap}]
            set dmax [expr {max($dmax, $d)}]
            incr n
            # falling pair: aligned at d = h; rising pair: at d = T - h
            if {[lockmodel::late $d $h $T]} { set t $h; break }
            if {[lockmodel::late $d [expr {$T - $h}] $T]} { set t [expr {$T - $h}]; break }
        }
        if {$K > 4} { return [dict create decisions $n verdict fail dmax [expr {$dmax/$T}]] }
        set lo [expr {$K == 1 ? 0 : (1 << (3+$K))}]
        lassign [lockmodel::search $lo $top $t $T $tap $ins] c k dm
        incr n $k; incr n   ;# + the judgement decision
        set dmax [expr {max($dmax, $dm)}]
    } else {
        set t [expr {$T - $h}]
        for {set K 1} {$K <= 4} {incr K} {
            set top [expr {(1 << (4+$K)) - 1}]
            lassign [lockmodel::search 0 $top $t $T $tap $ins] c k dm
            incr n $k; incr n
            set dmax [expr {max($dmax, $dm)}]
            # judgement: early one code below, late at the code
            set ok [expr {$c <= $top && [lockmodel::late [expr {$ins + $c*$tap}] $t $T] &&
                          ($c == 0 || ![lockmodel::late [expr {$ins + ($c-1)*$tap}] $t $T])}]
            if {$ok && $c < $top} break
        }
        if {$K > 4} { return [dict create decisions $n verdict fail dmax [expr {$dmax/$T}]] }
    }
    set d [expr {$ins + $c*$tap}]
    # the right delay is t; a lock a period or more past it is a harmonic
    set verdict [expr {abs($d - $t) <= $tap ? "lock" : ($d >= $t + $T - $tap ? "harmonic" : "fail")}]
    dict create decisions $n code $c target $t delay $d dmax [expr {$dmax/$T}] verdict $verdict
}

# The grid: frequencies (Hz) x input duty (%) for one tap; returns a dict of tallies:
# n, lock, harmonic, fail, maxdec (decisions), dmax (periods), worst (a condition string)
proc lockmodel::grid {alg tap freqs duties} {
    set s [dict create n 0 lock 0 harmonic 0 fail 0 maxdec 0 dmax 0 worst ""]
    foreach f $freqs {
        set T [expr {1e12/$f}]
        foreach duty $duties {
            set r [lockmodel::run $alg $T [expr {$duty/100.0*$T}] $tap [expr {1.5*$tap}]]
            dict incr s n; dict incr s [dict get $r verdict]
            if {[dict get $r verdict] ne "lock" && [dict get $s worst] eq ""} {
                dict set s worst "[format %g [expr {$f/1e6}]] MHz, [format %g $duty] %: [dict get $r verdict]"
            }
            dict set s maxdec [expr {max([dict get $s maxdec], [dict get $r decisions])}]
            dict set s dmax [expr {max([dict get $s dmax], [dict get $r dmax])}]
        }
    }
    return $s
}

# The brief's ranges on a grid: 40-160 MHz in 16 steps, input duty 23-77 % in 1 % steps (25-75 %
# and the shifter's +-2 %).
proc lockmodel::freqs {} { set l {}; for {set i 0} {$i < 16} {incr i} { lappend l [expr {40e6 + $i*8e6}] }; return $l }
proc lockmodel::duties {} { set l {}; for {set d 23} {$d <= 77} {incr d} { lappend l $d }; return $l }
