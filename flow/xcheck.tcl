# flow/xcheck.tcl -- compare each figure with its independent deck (spec/xcheck.tsv).
#   tclsh flow/xcheck.tcl ?build=build? ?set=short?
# For every pair, corner and view: the row's key (key and key@<condition>) must be present with
# the same conditions on both sides -- a key one side lacks fails, naming the key and the side --
# and agree within abs + rel*|indep|; so must the extremes (min, max).  Both runs must have
# simulated their view's netlist (check::netlist_bad).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] check.tcl]
namespace eval xcheck {}

proc xcheck::agree {a b abs rel} { expr {abs($a - $b) <= $abs + $rel*abs($b)} }

# the keys of a result dict that a key pattern names: key itself and key@<anything>
proc xcheck::keys {res key} {
    lsort [lmap k [dict keys $res] { expr {$k eq $key || [string match "$key@*" $k] ? $k : [continue]} }]
}
# Compare two result dicts on one key pattern; returns list of mismatch texts ("" = agree).
# sa, sb: how the two sides are named in a missing-key text.
proc xcheck::compare {res ind key abs rel {sa "the bench side"} {sb "the independent side"}} {
    set bad {}; set va {}; set vb {}
    if {[regexp {^([^=]+)=(.+)$} $key -> ka kb]} {
        # two named keys, e.g. a Monte Carlo mean against the nominal bench value
        foreach k [list $ka $kb] r [list $res $ind] side [list $sa $sb] {
            if {![dict exists $r $k]} { lappend bad "$k missing on $side" }
        }
        if {$bad ne ""} { return $bad }
        set a [dict get $res $ka]; set b [dict get $ind $kb]
        # a Monte Carlo mean (<stem>_mu, its run's <stem>_sigma and <stem>_n beside it) is a sample
        # mean: its own sampling error, 3 sigma / sqrt(n), widens the tolerance (a mean of 30 draws
        # of a 30 ps sigma lies within 17 ps of the nominal at 3 sigma, however exact both runs are)
        set se 0.0
        if {[regexp {^(.*)_mu$} $ka -> stem] && [dict exists $res ${stem}_sigma] && [dict exists $res ${stem}_n]} {
            set se [expr {3.0 * [dict get $res ${stem}_sigma] / sqrt(max(1, [dict get $res ${stem}_n]))}]
        }
        if {![xcheck::agree $a $b [expr {$abs + $se}] $rel]} {
            return [list "$ka [format %.4g $a] vs $kb [format %.4g $b][expr {$se > 0 ? " (sampling 3 sigma/sqrt(n) [format %.3g $se])" : ""}]"]
        }
        return {}
    }
    # every key either side has must be on both sides
    set kr [xcheck::keys $res $key]; set ki [xcheck::keys $ind $key]
    if {$kr eq ""} { lappend bad "no $key on $sa" }
    if {$ki eq ""} { lappend bad "no $key on $sb" }
    foreach k $ki { if {$k ni $kr} { lappend bad "$k missing on $sa" } }
    foreach k $kr { if {$k ni $ki} { lappend bad "$k missing on $sb" } }
    if {$bad ne ""} { return $bad }
    foreach k $ki {
        set a [dict get $res $k]; set v [dict get $ind $k]
        lappend va $a; lappend vb $v
        if {![xcheck::agree $a $v $abs $rel]} { lappend bad "$k [format %.4g $a] vs [format %.4g $v]" }
    }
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
        # benches make NMC=0 skipped on purpose (skipped.tsv): the pair reads SKIP
        set skip [check::skipped $build]
        if {[dict exists $skip [dict get $p bench]] || [dict exists $skip [dict get $p indep]]} {
            append out [format "SKIP %-14s %s vs %s: %s\n" [dict get $p id] [dict get $p bench] [dict get $p indep] \
                [dict get $skip [expr {[dict exists $skip [dict get $p bench]] ? [dict get $p bench] : [dict get $p indep]}]]]
            continue
        }
        set views [xcheck::views [dict get $p id]]
        # a view either bench does not run in this set ('* VIEWS:') is not compared here: the row
        # is then listed (flow/check.tcl); it is said on the pair's line
        set notrun {}
        foreach c $cs {
            foreach v $views {
                if {$v eq "beh" && $c ni $short} continue
                set skipv 0
                foreach bnm [list $bench $indep] {
                    set tmpl [file join $zidal::root blocks $blk bench $bnm.spice]
                    if {![file exists $tmpl] || $v ni {sch pex}} continue
                    lassign [zidal::bench_views $tmpl [file exists [file join $zidal::root blocks $blk layout.tcl]] $set $c] runs
                    if {$v ni $runs} { set skipv 1 }
                }
                if {$skipv} { lappend notrun $c/$v; continue }
                set fa [file join $build $blk runs $bench $c $v result.tsv]
                set fb [file join $build $blk runs $indep $c $v result.tsv]
                set sa "the bench side ([dict get $p bench])"; set sb "the independent side ([dict get $p indep])"
                set miss {}
                foreach f [list $fa $fb] side [list $sa $sb] {
                    if {![file readable $f]} { lappend miss "result missing on $side"; continue }
                    set nb [check::netlist_bad $build $f $v]
                    if {$nb ne ""} { lappend miss "not the view's netlist on $side: $nb" }
                }
                if {$miss ne ""} { lappend bads "$c/$v: [join $miss {; }]"; continue }
                set ra [zidal::read_result $fa]
                if {[dict exists $override $c/$v]} { set ra [{*}[dict get $override $c/$v] $ra] }
                set bad [xcheck::compare $ra [zidal::read_result $fb] [dict get $p key] [dict get $p abs] [dict get $p rel] $sa $sb]
                if {$bad eq ""} { incr nok } else { lappend bads "$c/$v: [join [lrange $bad 0 2] {; }]" }
            }
        }
        set ok [expr {$bads eq ""}]
        if {!$ok} { incr nfail }
        append out [format "%-4s %-14s %-10s %s vs %s: %d corner/views agree (abs %s, rel %s)%s%s\n" \
            [expr {$ok ? "OK" : "FAIL"}] [dict get $p id] [dict get $p key] [dict get $p bench] \
            [dict get $p indep] $nok [dict get $p abs] [dict get $p rel] \
            [expr {$notrun ne "" ? "; [join $notrun {, }] not run in this set ('* VIEWS:')" : ""}] \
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
