# The independent comparison must catch the four classic slips on the real results:
# a factor of 2, swapped rise/fall, a swapped sign and a min given for a max.  Each slip is
# applied to the bench result of the real run at tt/sch; the comparison with the untouched
# independent result must then fail (and pass untouched).

namespace eval tx {}
proc tx::map {res key script} {
    set out $res
    dict for {k v} $res {
        if {$k eq $key || [string match "$key@*" $k]} { dict set out $k [apply [list v $script] $v] }
    }
    return $out
}
proc tx::pairs {} {
    set out {}
    # every pair has results on both sides: a missing one is an error, never a skipped pair
    foreach p [zidal::read_tsv [file join $zidal::root spec xcheck.tsv]] {
        lassign [split [dict get $p bench] /] blk bench
        lassign [split [dict get $p indep] /] - indep
        # the row's first built view (sch, or beh for the behavioural model's rows)
        set v [lindex [xcheck::views [dict get $p id]] 0]
        set fa $::build/$blk/runs/$bench/tt/$v/result.tsv
        set fb $::build/$blk/runs/$indep/tt/$v/result.tsv
        if {![file readable $fa] || ![file readable $fb]} { error "no tt/$v results for [dict get $p id]" }
        lappend out [list $p [zidal::read_result $fa] [zidal::read_result $fb]]
    }
    return $out
}
proc tx::cmp {p ra rb} { xcheck::compare $ra $rb [dict get $p key] [dict get $p abs] [dict get $p rel] }

set ::tests(xcheck.untouched_agree) {
    set bad {}
    foreach q [tx::pairs] { lassign $q p ra rb; if {[tx::cmp $p $ra $rb] ne ""} { lappend bad [dict get $p id] } }
    list [expr {$bad eq ""}] [join $bad {, }]
}
set ::tests(xcheck.catches_factor_2) {
    set caught {}; set missed {}; set below {}
    foreach q [tx::pairs] {
        lassign $q p ra rb
        set k [lindex [split [dict get $p key] =] 0]
        set ra2 [tx::map $ra $k {expr {2.0*$v}}]
        # a figure within twice its tolerance of zero (e.g. a count of 0) has no resolvable x2
        set mx [tcl::mathfunc::max {*}[lmap v [check::pick $ra $k] {expr {abs($v)}}]]
        if {$mx <= 2*[dict get $p abs]} { lappend below [dict get $p id]; continue }
        if {[tx::cmp $p $ra2 $rb] ne ""} { lappend caught [dict get $p id] } else { lappend missed [dict get $p id] }
    }
    list [expr {$missed eq "" && $caught ne ""}] "caught: [join $caught {, }][expr {$below eq "" ? "" : "; within 2x tolerance of 0: [join $below {, }]"}][expr {$missed eq "" ? "" : "; MISSED: [join $missed {, }]"}]"
}
set ::tests(xcheck.catches_swapped_edges) {
    set caught {}; set missed {}
    foreach {id rk fk} {ls.tpd_rise tpr tpf dcdl.delay_rise tdr tdf} {
        foreach q [tx::pairs] {
            lassign $q p ra rb
            if {[dict get $p id] ne $id} continue
            set sw $ra
            dict for {k v} $ra {
                if {[string match $rk@* $k]} {
                    set fkk $fk@[lindex [split $k @] 1]
                    dict set sw $k [dict get $ra $fkk]; dict set sw $fkk $v
                }
            }
            if {[tx::cmp $p $sw $rb] ne ""} { lappend caught $id } else { lappend missed $id }
        }
    }
    list [expr {$missed eq "" && [llength $caught] == 2}] "caught: [join $caught {, }][expr {$missed eq "" ? "" : "; MISSED: [join $missed {, }]"}]"
}
set ::tests(xcheck.catches_swapped_sign) {
    set caught {}; set missed {}
    foreach q [tx::pairs] {
        lassign $q p ra rb
        set k [lindex [split [dict get $p key] =] 0]
        if {[dict get $p id] ni {ls.dd dcdl.dpw ls.tpd_rise dcdl.step}} continue
        if {[tx::cmp $p [tx::map $ra $k {expr {-$v}}] $rb] ne ""} { lappend caught [dict get $p id] } else { lappend missed [dict get $p id] }
    }
    list [expr {"ls.dd" in $caught && "ls.tpd_rise" in $caught}] "caught: [join $caught {, }][expr {$missed eq "" ? "" : "; not caught: [join $missed {, }]"}]"
}
set ::tests(xcheck.catches_min_for_max) {
    set caught {}; set missed {}
    foreach q [tx::pairs] {
        lassign $q p ra rb
        set k [lindex [split [dict get $p key] =] 0]
        set vals [check::pick $ra $k]
        set mn [tcl::mathfunc::min {*}$vals]
        if {[tcl::mathfunc::max {*}$vals] - $mn <= [dict get $p abs] + [dict get $p rel]*abs($mn)} continue
        if {[tx::cmp $p [tx::map $ra $k "expr {$mn}"] $rb] ne ""} { lappend caught [dict get $p id] } else { lappend missed [dict get $p id] }
    }
    list [expr {$missed eq "" && [llength $caught] >= 2}] "caught: [join $caught {, }][expr {$missed eq "" ? "" : "; MISSED: [join $missed {, }]"}]"
}

# The 8-bit line's figures of each edge (key@..._r / _f, or @r / @f): the rising and falling values
# exchanged on the bench side must fail the comparison with the untouched independent deck, pair by
# pair (every line pair with edge keys whose edges differ by more than the tolerance).
proc tx::swap_edges {res key} {
    set out $res
    dict for {k v} $res {
        if {!($k eq $key || [string match "$key@*" $k])} continue
        if {[regexp {^(.*[@_])r$} $k -> stem]} { set o ${stem}f } elseif {[regexp {^(.*[@_])f$} $k -> stem]} { set o ${stem}r } else continue
        if {[dict exists $res $o]} { dict set out $k [dict get $res $o] }
    }
    return $out
}
set ::tests(xcheck.catches_swapped_edges_line) {
    set caught {}; set missed {}; set alike {}
    foreach q [tx::pairs] {
        lassign $q p ra rb
        if {![string match line.* [dict get $p id]]} continue
        set k [lindex [split [dict get $p key] =] 0]
        set sw [tx::swap_edges $ra $k]
        if {$sw eq $ra} continue
        # edges within the tolerance of each other cannot be told apart
        set d 0
        dict for {kk v} $sw { set d [expr {max($d, abs($v - [dict get $ra $kk]) - [dict get $p abs] - [dict get $p rel] * abs($v))}] }
        if {$d <= 0} { lappend alike [dict get $p id]; continue }
        if {[tx::cmp $p $sw $rb] ne ""} { lappend caught [dict get $p id] } else { lappend missed [dict get $p id] }
    }
    list [expr {$missed eq "" && [llength $caught] >= 4}] "caught: [join $caught {, }][expr {$alike eq "" ? "" : "; edges alike within tolerance: [join $alike {, }]"}][expr {$missed eq "" ? "" : "; MISSED: [join $missed {, }]"}]"
}
