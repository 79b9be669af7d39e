# Gate cases of the specification table, generated from its own values: for every row and
# each side of its limit, a value just past the limit must fail the checker and one just
# inside must pass, end to end through check::row on result files (one corner/view each).
# Plus the unmet-list rules: a missing block row fails, a met listed row is stale.

namespace eval tspec {}
proc tspec::eps {row lim} {
    if {[dict get $row unit] eq "count"} { return 1 }
    return [expr {1e-3*max(abs($lim), 1.0)}]
}
# write one synthetic result for a row: value v under its first result key, at one corner/view
proc tspec::case {row v dir} {
    file delete -force $dir
    set r [dict replace $row corners tt views sch]
    foreach s [check::sources $r $dir short] {
        lassign $s c vw f
        zidal::write_result $f [dict create [lindex [dict get $row result] 0]@case $v]
    }
    return [dict get [check::row $r $dir short 1] status]
}

set ::tests(spec.gate_cases) {
    set n 0; set bad {}
    foreach row [zidal::read_tsv [zidal::spec_file]] {
        if {[dict get $row bench] eq ""} continue
        foreach side {min max} sign {-1 1} {
            set lim [dict get $row $side]
            if {$lim eq ""} continue
            set e [tspec::eps $row $lim]
            set d $::tbuild/spec/[dict get $row id]
            set past [tspec::case $row [expr {$lim + $sign*$e}] $d]
            set in   [tspec::case $row [expr {$lim - $sign*$e}] $d]
            set at   [tspec::case $row $lim $d]
            incr n 3
            if {$past ne "miss"} { lappend bad "[dict get $row id] $side: just past passed" }
            if {$in ne "met"}    { lappend bad "[dict get $row id] $side: just inside failed" }
            if {$at ne "met"}    { lappend bad "[dict get $row id] $side: at the limit failed" }
        }
    }
    list [expr {$bad eq "" && $n > 0}] "$n cases[expr {$bad eq "" ? "" : ": [join $bad {; }]"}]"
}

# every limited row has a gate on each side it names, and sides are not swapped
set ::tests(spec.table_well_formed) {
    set bad {}
    foreach row [zidal::read_tsv [zidal::spec_file]] {
        set id [dict get $row id]
        if {[dict get $row kind] ni {binding stretch block}} { lappend bad "$id kind" }
        foreach k {brief reason corners} { if {[dict get $row $k] eq ""} { lappend bad "$id no $k" } }
        if {[dict get $row min] ne "" && [dict get $row max] ne "" && [dict get $row min] > [dict get $row max]} {
            lappend bad "$id min > max"
        }
        if {[dict get $row kind] ne "stretch" && [dict get $row min] eq "" && [dict get $row max] eq ""} {
            lappend bad "$id has no limit"
        }
    }
    list [expr {$bad eq ""}] [join $bad {; }]
}

set ::tests(spec.unmet_rules) {
    # synthetic spec: one binding and one block row, both with one measured value
    set d $::tbuild/unmet
    file delete -force $d; file mkdir $d
    set hdr "id\tblock\tkind\tfigure\tunit\tmin\tmax\tbrief\tcorners\tbench\tresult\tviews\treason\trevision\n"
    zidal::write_file $d/spec.tsv "$hdr[join [list b1 lvlshift binding f ps {} 10 x tt lvlshift/clock tpr sch r {}] \t]\n[join [list k1 lvlshift block f ps {} 10 x tt lvlshift/clock tpf sch r {}] \t]\n"
    set ok 1; set msg {}
    foreach {tpr tpf unmet want} {
        5 5 {} 0
        5 5 b1 1
        20 5 {} 1
        20 5 b1 0
        5 20 {} 1
        5 20 k1 1
        5 5 nosuchrow 1
    } {
        zidal::write_result $d/lvlshift/runs/clock/tt/sch/result.tsv [dict create tpr $tpr tpf $tpf]
        zidal::write_file $d/unmet.tsv "id\treason\n[expr {$unmet eq "" ? "" : "$unmet\twhy\n"}]"
        lassign [check::run $d short $d/spec.tsv $d/unmet.tsv] text nfail
        if {($nfail > 0) != $want} { set ok 0; lappend msg "tpr=$tpr tpf=$tpf unmet={$unmet}: nfail=$nfail" }
    }
    list $ok [join $msg {; }]
}
