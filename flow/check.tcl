# flow/check.tcl -- the limit step: hold every measured figure against spec/spec.tsv.
#   tclsh flow/check.tcl ?build=build? ?set=short? ?spec=..? ?unmet=..? ?summary=file?
# For each row: collect, for every corner of the row and every view, the values of its
# result keys (build/<block>/runs/<bench>/<corner>/<view>/result.tsv, or for sign-off rows
# build/<block>/<step>/result.tsv); the row is met when there is at least one value and all
# lie inside [min,max].  Binding and block rows that miss must be in the unmet list; a row
# in the list that is met is stale.  Both fail the check.  Stretch rows gate nothing.
source [file join [file dirname [info script]] common.tcl]
namespace eval check {}

# values of one key pattern in a result dict: key itself and key@<anything>
proc check::pick {res key} {
    set out {}
    dict for {k v} $res {
        if {$k eq $key || [string match "$key@*" $k]} { lappend out $v }
    }
    return $out
}

proc check::in_limits {row v} {
    set lo [dict get $row min]; set hi [dict get $row max]
    if {$lo ne "" && $v < $lo} { return 0 }
    if {$hi ne "" && $v > $hi} { return 0 }
    return 1
}

# The result files a row reads: list of {corner view file}
proc check::sources {row build set} {
    set out {}
    lassign [split [dict get $row bench] /] blk bench
    foreach b [dict get $row block] {
        if {$bench in {drc guardring lvs}} {
            lappend out [list $b layout [file join $build $b $bench result.tsv]]
            continue
        }
        if {$bench eq "pex"} {
            # one extraction per RC style the corners use
            foreach c [zidal::corners "" [expr {$set eq "long" ? "long" : "short"}]] {
                set f [file join $build $b pex [dict get $c rc] result.tsv]
                if {[list $b [dict get $c rc] $f] ni $out} { lappend out [list $b [dict get $c rc] $f] }
            }
            continue
        }
        set cs [dict get $row corners]
        if {$cs in {short long}} {
            set names {}; foreach c [zidal::corners "" [expr {$set eq "long" ? "long" : $cs}]] { lappend names [dict get $c name] }
        } else { set names $cs }
        foreach c $names {
            foreach v [dict get $row views] {
                lappend out [list $c $v [file join $build $b runs $bench $c $v result.tsv]]
            }
        }
    }
    return $out
}

# Evaluate one row: returns dict status (met|miss|none) cells {corner view worst} values n
proc check::row {row build set {force 0}} {
    if {[dict get $row bench] eq "" || (!$force && ![file isdirectory [file join $zidal::root blocks [lindex [dict get $row block] 0]]])} {
        return [dict create status none cells {} why "no block or bench yet"]
    }
    set cells {}; set bad {}; set n 0; set missing {}
    foreach s [check::sources $row $build $set] {
        lassign $s c v f
        if {![file readable $f]} { lappend missing "$c/$v"; continue }
        set res [zidal::read_result $f]
        set vals {}
        foreach key [dict get $row result] { lappend vals {*}[check::pick $res $key] }
        if {$vals eq ""} { lappend missing "$c/$v (no [dict get $row result])"; continue }
        foreach x $vals {
            incr n
            if {![check::in_limits $row $x]} { lappend bad "$c/$v=$x" }
        }
        lappend cells [list $c $v [tcl::mathfunc::min {*}$vals] [tcl::mathfunc::max {*}$vals]]
    }
    set why ""
    if {$missing ne ""} { set why "not measured: [join $missing {, }]" }
    if {$bad ne ""} { set why [string trim "$why outside limits: [join [lrange $bad 0 5] {, }]"] }
    set status [expr {$n == 0 ? "none" : ($bad eq "" && $missing eq "" ? "met" : "miss")}]
    return [dict create status $status cells $cells why $why n $n]
}

proc check::fmt {x} { return [format %.4g $x] }
# the figure to print: the extreme on the limited side (both extremes for a range)
proc check::worst {row lo hi} {
    set l [dict get $row min]; set h [dict get $row max]
    if {$l ne "" && $h eq ""} { return [check::fmt $lo] }
    if {$h ne "" && $l eq "" || $lo == $hi} { return [check::fmt $hi] }
    return "[check::fmt $lo]..[check::fmt $hi]"
}
proc check::limits {row} {
    set lo [dict get $row min]; set hi [dict get $row max]
    if {$lo ne "" && $hi ne ""} { return "$lo..$hi" }
    if {$lo ne ""} { return ">= $lo" }
    if {$hi ne ""} { return "<= $hi" }
    return "report"
}

# Run the check; returns {table-text nfail}
proc check::run {build set specfile unmetfile} {
    set rows [zidal::read_tsv $specfile]
    set unmet {}
    foreach u [zidal::read_tsv $unmetfile] { dict set unmet [dict get $u id] [dict get $u reason] }
    set ids {}; foreach r $rows { lappend ids [dict get $r id] }
    set out ""; set nfail 0
    # one column per corner and view of the set (worst value on the row's limited side)
    set cols {}
    foreach c [zidal::corners "" [expr {$set eq "long" ? "long" : "short"}]] {
        foreach v {sch pex} { lappend cols [dict get $c name]/$v }
    }
    set w 13
    append out [format "%-15s %-8s %-16s" id kind limit]
    foreach c $cols { append out [format " %${w}s" $c] }
    append out "  status\n"
    foreach r $rows {
        set id [dict get $r id]; set kind [dict get $r kind]
        set e [check::row $r $build $set]
        set st [dict get $e status]
        set listed [dict exists $unmet $id]
        set cell {}; set extra {}
        foreach c [dict get $e cells] {
            lassign $c cn vn lo hi
            set txt [check::worst $r $lo $hi]
            if {"$cn/$vn" in $cols} { dict set cell $cn/$vn $txt } else { lappend extra "$cn/$vn: $txt" }
        }
        set verdict ""
        switch -- $kind {
            stretch { set verdict [expr {$st eq "none" ? "not measured" : ($st eq "met" ? "met" : "missed")}] }
            binding - block {
                if {$st eq "met" && $listed} { set verdict "FAIL: met but still in the unmet list (stale)"; incr nfail }
                if {$st eq "met" && !$listed} { set verdict "OK" }
                if {$st ne "met" && $listed} { set verdict "UNMET (listed)" }
                if {$st ne "met" && !$listed} { set verdict "FAIL: [dict get $e why]"; incr nfail }
            }
            default { set verdict "FAIL: unknown kind '$kind'"; incr nfail }
        }
        append out [format "%-15s %-8s %-16s" $id $kind "[check::limits $r] [dict get $r unit]"]
        foreach c $cols { append out [format " %${w}s" [expr {[dict exists $cell $c] ? [dict get $cell $c] : "-"}]] }
        append out "  $verdict\n"
        if {$extra ne ""} { append out "    [join $extra {; }]\n" }
        if {[dict get $r revision] ne ""} { append out "    revised: [dict get $r revision] (brief: [dict get $r brief])\n" }
    }
    dict for {id why} $unmet {
        set k [lsearch -exact $ids $id]
        if {$k < 0} { append out "FAIL: unmet list names '$id', which is not a spec row\n"; incr nfail; continue }
        if {[dict get [lindex $rows $k] kind] ne "binding"} {
            append out "FAIL: unmet list names '$id', which is not a binding row (block rows must be met)\n"; incr nfail
        }
    }
    append out "\nUnmet list ([dict size $unmet] rows, spec/unmet.tsv):\n"
    dict for {id why} $unmet { append out "  $id  -- $why\n" }
    return [list $out $nfail]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create build [file join $zidal::root build] set short spec [zidal::spec_file] \
                 unmet [zidal::unmet_file] summary ""]
    foreach a $argv {
        if {![regexp {^(\w+)=(.*)$} $a -> k v]} { zidal::die "bad argument '$a'" }
        dict set opt $k $v
    }
    zidal::pdk_check
    lassign [check::run [dict get $opt build] [dict get $opt set] [dict get $opt spec] [dict get $opt unmet]] text nfail
    puts "== Specification table (spec/spec.tsv), measured, set [dict get $opt set]"
    puts -nonewline $text
    if {[dict get $opt summary] ne ""} { zidal::write_file [dict get $opt summary] $text }
    if {$nfail} { puts "FAIL check: $nfail row(s)"; exit 1 }
    puts "OK   check: every binding/block row met or listed unmet"
}
