# flow/xcheck.tcl -- compare each figure with its independent deck (spec/xcheck.tsv).
#   tclsh flow/xcheck.tcl ?build=build? ?set=short?
# For every pair, corner and view: every key present in the independent result must be in
# the bench result and agree within abs + rel*|indep|; so must the extremes (min, max).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] check.tcl]
namespace eval xcheck {}

proc xcheck::agree {a b abs rel} { expr {abs($a - $b) <= $abs + $rel*abs($b)} }

# Compare two result dicts on one key pattern; returns list of mismatch texts ("" = agree)
proc xcheck::compare {res ind key abs rel} {
    set bad {}; set va {}; set vb {}
    if {[regexp {^([^=]+)=(.+)$} $key -> ka kb]} {
        # two named keys, e.g. a Monte Carlo mean against the nominal bench value
        foreach k [list $ka $kb] r [list $res $ind] {
            if {![dict exists $r $k]} { return [list "$k missing"] }
        }
        set a [dict get $res $ka]; set b [dict get $ind $kb]
        if {![xcheck::agree $a $b $abs $rel]} { return [list "$ka [format %.4g $a] vs $kb [format %.4g $b]"] }
        return {}
    }
    dict for {k v} $ind {
        if {$k ne $key && ![string match "$key@*" $k]} continue
        if {![dict exists $res $k]} { lappend bad "$k missing"; continue }
        set a [dict get $res $k]
        lappend va $a; lappend vb $v
        if {![xcheck::agree $a $v $abs $rel]} { lappend bad "$k [format %.4g $a] vs [format %.4g $v]" }
    }
    if {$vb eq ""} { return [list "no $key in the independent result"] }
    foreach f {min max} {
        set a [tcl::mathfunc::$f {*}$va]; set b [tcl::mathfunc::$f {*}$vb]
        if {![xcheck::agree $a $b $abs $rel]} { lappend bad "$f [format %.4g $a] vs [format %.4g $b]" }
    }
    return $bad
}

# All comparisons of one build; returns {text nfail}
# The views a pair is compared on: the built views of its spec row (beh, sch, pex)
proc xcheck::views {id} {
    foreach r [zidal::read_tsv [zidal::spec_file]] {
        if {[dict get $r id] eq $id} { return [check::built_views $r] }
    }
    return {sch pex}
}
proc xcheck::run {build set {override {}}} {
    set out ""; set nfail 0
    set short {}; foreach c [zidal::corners "" short] { lappend short [dict get $c name] }
    foreach p [zidal::read_tsv [file join $zidal::root spec xcheck.tsv]] {
        lassign [split [dict get $p bench] /] blk bench
        lassign [split [dict get $p indep] /] - indep
        set row [dict create block $blk bench [dict get $p bench] corners short views {sch pex}]
        set cs [dict get $p corners]
        if {$cs eq "short"} { set cs {}; foreach c [zidal::corners "" $set] { lappend cs [dict get $c name] } }
        set nok 0; set bads {}
        set skip [check::skipped $build]
        if {[dict exists $skip [dict get $p bench]] || [dict exists $skip [dict get $p indep]]} {
            append out [format "SKIP %-14s %s vs %s: %s\n" [dict get $p id] [dict get $p bench] [dict get $p indep] \
                [dict get $skip [expr {[dict exists $skip [dict get $p bench]] ? [dict get $p bench] : [dict get $p indep]}]]]
            continue
        }
        set views [xcheck::views [dict get $p id]]
        foreach c $cs {
            foreach v $views {
                if {$v eq "beh" && $c ni $short} continue
                set fa [file join $build $blk runs $bench $c $v result.tsv]
                set fb [file join $build $blk runs $indep $c $v result.tsv]
                if {![file readable $fa] || ![file readable $fb]} { lappend bads "$c/$v: result missing"; continue }
                set ra [zidal::read_result $fa]
                if {[dict exists $override $c/$v]} { set ra [{*}[dict get $override $c/$v] $ra] }
                set bad [xcheck::compare $ra [zidal::read_result $fb] [dict get $p key] [dict get $p abs] [dict get $p rel]]
                if {$bad eq ""} { incr nok } else { lappend bads "$c/$v: [join [lrange $bad 0 2] {; }]" }
            }
        }
        set ok [expr {$bads eq ""}]
        if {!$ok} { incr nfail }
        append out [format "%-4s %-14s %-10s %s vs %s: %d corner/views agree (abs %s, rel %s)%s\n" \
            [expr {$ok ? "OK" : "FAIL"}] [dict get $p id] [dict get $p key] [dict get $p bench] \
            [dict get $p indep] $nok [dict get $p abs] [dict get $p rel] \
            [expr {$ok ? "" : "\n       [join $bads "\n       "]"}]]
    }
    return [list $out $nfail]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create build [file join $zidal::root build] set short]
    foreach a $argv { regexp {^(\w+)=(.*)$} $a -> k v; dict set opt $k $v }
    lassign [xcheck::run [dict get $opt build] [dict get $opt set]] text nfail
    puts "== Independent checks (spec/xcheck.tsv)"
    puts -nonewline $text
    if {$nfail} { puts "FAIL xcheck: $nfail figure(s)"; exit 1 }
    puts "OK   xcheck: every figure agrees with its independent deck"
}
