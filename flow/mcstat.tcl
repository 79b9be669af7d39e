# Monte Carlo statistics shared by the mc benches' measure scripts: for a key measured
# as <key>@mc<i>, report the runs and <key>_mu, _sigma, _min, _max, _lo3s, _hi3s, and _3s
# (3 sigma: a spread row that holds the random part alone, whatever the mean); returns them as a dict.
proc mcstat {key} {
    upvar #0 m m
    set v {}
    dict for {k x} $m { if {[string match $key@mc* $k]} { lappend v $x; result $k $x } }
    set n [llength $v]
    if {$n < 2} { error "Monte Carlo: fewer than 2 runs of $key" }
    lassign [zidal::meansd $v] mu sg
    set st [dict create mu $mu sigma $sg min [tcl::mathfunc::min {*}$v] max [tcl::mathfunc::max {*}$v] \
        lo3s [expr {$mu-3*$sg}] hi3s [expr {$mu+3*$sg}] 3s [expr {3*$sg}] n $n]
    dict for {s val} $st { result ${key}_$s $val }
    return $st
}
