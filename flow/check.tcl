# flow/check.tcl -- the limit step: hold every measured figure against spec/spec.tsv, and the
# unmet list against what is built.
#   tclsh flow/check.tcl ?build=build? ?set=short? ?spec=..? ?unmet=..? ?deliv=..? ?released=auto|0|1? ?summary=file?
# For each row: collect, for every corner of the row and every view, the values of its
# result keys (build/<block>/runs/<bench>/<corner>/<view>/result.tsv, or for sign-off rows
# build/<block>/<step>/result.tsv); the row is met when there is at least one value and all
# lie inside [min,max].  Views are built separately (check::view_built): beh when the behavioural
# loop model exists (handover/zidal.v), sch/pex/layout when the block's schematic does.  The unmet
# list (spec/unmet.tsv) is the ONE list of every figure not met and every deliverable not built; it
# must name exactly: the binding rows not met on every view, the block rows with a view not built
# yet, the block rows of a built block measured and missed, the stretch rows not measured, and the
# items of spec/deliverables.tsv not built.
# A block row whose block is built (every view of the row built):
#   - measured on every corner and view and met: OK; FAIL as stale when still listed;
#   - measured everywhere and outside the limits on some corner/view: UNMET (listed) when listed
#     (the table's cells give the worst value per corner and view, for the list to quote), else FAIL;
#   - not measured on some corner/view (a result file or key missing, a simulation that failed):
#     FAIL whether listed or not (a listed row never excuses a missing measurement);
#   - a view its bench does not run in this set ('* VIEWS:', zidal::bench_views: the 8-bit line's
#     Monte Carlo on the extracted view, make mc and make long only), met elsewhere: UNMET (listed)
#     when listed, else FAIL.
# A block row with a view not built must be listed; its beh view is held against the limits as soon
# as the behavioural model exists (unless its listing says it "follows from" another block row that
# is itself listed and measured outside its limits: the model runs on that block's own figures).
# A run simulated on another netlist than its view's fails whatever the row.  After the first
# release (a git tag v*), only rows recorded out of reach (best figure + three attempts) may stay.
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

# Is a view of a row's block built?  beh: the behavioural loop model (handover/zidal.v, issue 6);
# sch, pex, layout: the block's schematic (blocks/<b>/<b>.sch).
proc check::view_built {row view} {
    if {$view eq "beh"} { return [file exists [file join $zidal::root handover zidal.v]] }
    set b [lindex [dict get $row block] 0]
    file exists [file join $zidal::root blocks $b $b.sch]
}
proc check::built_views {row} { lmap v [dict get $row views] { expr {[check::view_built $row $v] ? $v : [continue]} } }

# The result files a row reads: list of {corner view file}.  The beh view runs at the corners the
# model has tables for (the short set) whatever the set.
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
        set short {}; foreach c [zidal::corners "" short] { lappend short [dict get $c name] }
        foreach v [dict get $row views] {
            foreach c [expr {$v eq "beh" && $cs in {short long} ? $short : $names}] {
                lappend out [list $c $v [file join $build $b runs $bench $c $v result.tsv]]
            }
        }
    }
    return $out
}

# Benches flow/plan.tcl left out of a build on purpose, as a dict bench -> why, from the list it
# wrote there: skipped.tsv (make NMC=0: the Monte Carlo benches; their rows read SKIPPED).
proc check::left_out {build file} {
    set d {}
    set f [file join $build $file]
    if {[file readable $f]} { foreach r [zidal::read_tsv $f] { dict set d [dict get $r bench] [dict get $r why] } }
    return $d
}
proc check::skipped {build} { check::left_out $build skipped.tsv }

# The netlist a run result came from must be its view's (zidal::netlist_mismatch: the fingerprint
# flow/sim.tcl wrote into run.info against the extraction's or the schematic netlist's record):
# "" or why not.  Held for every sch/pex run of a flow build, i.e. when the run folder has a run.info
# or the build holds the view's record; a bare result file of a synthetic table (tests) has neither.
proc check::netlist_bad {build f view} {
    if {$view ni {sch pex} || ![string match */runs/*/result.tsv $f]} { return "" }
    set run [file dirname $f]
    set parts [file split $run]
    lassign [lrange $parts end-4 end] b - - corner
    set info [file join $run run.info]
    set ref [zidal::netref $build $b $corner $view]
    if {![file exists $info] && ![file exists $ref]} { return "" }
    zidal::netlist_mismatch $build $b $corner $view $info
}

# Evaluate one row: returns dict status (met|miss|none|skipped) cells {corner view worst} values n;
# wrongnet: the runs whose netlist was not their view's (check::netlist_bad), never accepted
proc check::row {row build set {force 0}} {
    set bv [expr {$force ? [dict get $row views] : [check::built_views $row]}]
    if {[dict get $row bench] eq "" || $bv eq ""} {
        return [dict create status none cells {} why "no block or bench yet" bad {} missing {} wrongnet {}]
    }
    dict set row views $bv
    set skip [check::skipped $build]
    if {[dict exists $skip [dict get $row bench]]} {
        return [dict create status skipped cells {} why [dict get $skip [dict get $row bench]] n 0 bad {} missing {} wrongnet {}]
    }
    set cells {}; set bad {}; set n 0; set missing {}; set wrongnet {}; set notrun {}
    # a view the row's bench does not run in this set ('* VIEWS:', zidal::bench_views): not run,
    # never "not measured"; the row must then be listed (check::run)
    lassign [split [dict get $row bench] /] bb bn
    set tmpl [file join $zidal::root blocks $bb bench $bn.spice]
    set hl [file exists [file join $zidal::root blocks $bb layout.tcl]]
    foreach s [check::sources $row $build $set] {
        lassign $s c v f
        if {[file exists $tmpl] && $v in {sch pex}} {
            lassign [zidal::bench_views $tmpl $hl $set $c] runs vwhy
            if {$v ni $runs} {
                if {"$c/$v" ni $notrun} { lappend notrun "$c/$v" }
                continue
            }
        }
        if {![file readable $f]} {
            # a run that was tried and failed: name its log
            set log [file join [file dirname $f] sim.log]
            lappend missing [expr {[file exists $log] ? "$c/$v (simulation failed: see $log)" : "$c/$v"}]
            continue
        }
        set nb [check::netlist_bad $build $f $v]
        if {$nb ne ""} { lappend wrongnet "$c/$v: $nb"; continue }
        set res [zidal::read_result $f]
        # every key of the row must be measured on every corner and view
        set vals {}; set nokey {}
        foreach key [dict get $row result] {
            set kv [check::pick $res $key]
            if {$kv eq ""} { lappend nokey $key }
            lappend vals {*}$kv
        }
        if {$nokey ne ""} { lappend missing "$c/$v (no [join $nokey { }])" }
        if {$vals eq ""} continue
        foreach x $vals {
            incr n
            if {![check::in_limits $row $x]} { lappend bad "$c/$v=$x" }
        }
        lappend cells [list $c $v [tcl::mathfunc::min {*}$vals] [tcl::mathfunc::max {*}$vals]]
    }
    set why {}
    if {$missing ne ""} { lappend why "not measured: [join $missing {, }]" }
    if {$bad ne ""} { lappend why "outside limits: [join [lrange $bad 0 5] {, }][expr {[llength $bad] > 6 ? ", ... ([llength $bad] values)" : ""}]" }
    if {$wrongnet ne ""} { lappend why "not the view's netlist: [join $wrongnet {; }]" }
    if {$notrun ne ""} { lappend why "not run in this set: [join $notrun {, }] ([lindex [zidal::bench_views $tmpl $hl $set [lindex [split [lindex $notrun 0] /] 0]] 1])" }
    set why [join $why "; "]
    set status [expr {$wrongnet ne "" ? "miss" : $n == 0 ? "none" : ($bad eq "" && $missing eq "" ? ($notrun eq "" ? "met" : "notrun") : "miss")}]
    return [dict create status $status cells $cells why $why n $n bad $bad missing $missing wrongnet $wrongnet notrun $notrun]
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

# Is a deliverable built?  built_when: cell:<b>/<c> | bench:<b>/<bench> | test:<name> | file:<path> |
# everywhere:<bench template path> (the bench runs in the short set at every corner of it and on every
# view of its block: its CORNERS line short or absent, no VIEWS line keeping a view out)
proc check::built {when} {
    if {![regexp {^(cell|bench|test|file|everywhere):(.+)$} $when -> how what]} { error "bad built_when '$when'" }
    set r $zidal::root
    switch $how {
        cell  { lassign [split $what /] b c
                return [expr {[file exists $r/blocks/$b/$c.sch] && [file exists $r/blocks/$b/layout.tcl]}] }
        bench { lassign [split $what /] b n; return [file exists $r/blocks/$b/bench/$n.spice] }
        file  { return [file exists $r/$what] }
        everywhere {
                set t [file join $r $what]
                if {![file readable $t]} { return 0 }
                set hl [file exists [file join [file dirname [file dirname $t]] layout.tcl]]
                set all [expr {$hl ? {pex sch} : {sch}}]
                set short [lmap c [zidal::corners "" short] {dict get $c name}]
                if {[zidal::bench_corners $t short] ne $short} { return 0 }
                foreach c $short {
                    lassign [zidal::bench_views $t $hl short $c] v
                    if {[lsort $v] ne $all} { return 0 }
                }
                return 1 }
        test  { foreach f [glob -nocomplain $r/tests/t_*.tcl] {
                    if {[string first "::tests($what)" [zidal::read_file $f]] >= 0} { return 1 }
                }
                return 0 }
    }
}
# An unmet item recorded out of reach: a best figure and at least three attempts
proc check::out_of_reach {u} {
    set att [lsearch -all -inline -not [lmap a [split [dict get $u attempts] |] {string trim $a}] {}]
    expr {[dict get $u best] ne "" && [llength $att] >= 3}
}
# released: a tag v* in the repository (flow/release.tcl says how one is cut)
proc check::released {} {
    if {[catch {exec git -C $zidal::root tag -l v*} tags]} { return 0 }
    expr {[string trim $tags] ne ""}
}

# Run the check; returns {table-text nfail}
proc check::run {build set specfile unmetfile {delivfile ""} {released 0}} {
    if {$delivfile eq ""} { set delivfile [file join $zidal::root spec deliverables.tsv] }
    set rows [zidal::read_tsv $specfile]
    set unmet {}
    foreach u [zidal::read_tsv $unmetfile] {
        foreach k {kind why best attempts} { if {![dict exists $u $k]} { dict set u $k "" } }
        if {[dict exists $unmet [dict get $u id]]} { error "$unmetfile names [dict get $u id] twice" }
        dict set unmet [dict get $u id] $u
    }
    set ids {}; foreach r $rows { lappend ids [dict get $r id] }
    set out ""; set nfail 0
    # one column per corner and view of the set (worst value on the row's limited side)
    set cols {}
    foreach c [zidal::corners "" [expr {$set eq "long" ? "long" : "short"}]] {
        foreach v {beh sch pex} { lappend cols [dict get $c name]/$v }
    }
    set w 13
    append out [format "%-18s %-8s %-16s" id kind limit]
    foreach c $cols { append out [format " %${w}s" $c] }
    append out "  status\n"
    # every row's measurement first: a listed beh miss may name the listed, missed row it follows from
    foreach r $rows { set E([dict get $r id]) [check::row $r $build $set]; set K([dict get $r id]) [dict get $r kind] }
    foreach r $rows {
        set id [dict get $r id]; set kind [dict get $r kind]
        set e $E($id)
        set st [dict get $e status]
        set listed [dict exists $unmet $id]
        # a row is built when every view of it is (check::view_built); the behavioural view is held
        # against the limits as soon as it exists, whatever the row's kind and the other views
        set bv [check::built_views $r]
        set built [expr {[llength $bv] == [llength [dict get $r views]]}]
        set behbad [lsearch -all -inline [dict get $e bad] */beh=*]
        foreach m [dict get $e missing] { if {[string match */beh* $m]} { lappend behbad $m } }
        # block rows with a view not built yet: a beh miss fails as soon as the model exists (a built
        # block's rows follow the block rules below, beh included); a binding row's miss on beh is
        # listed like any other view's (until the first release); a stretch row gates nothing
        # (or, listed, its why says it "follows from" another block row that is itself listed and
        # measured outside its limits: the model run on that block's own, missed, figures)
        set cause ""
        if {$listed && [regexp {follows from ([A-Za-z0-9_.]+)} [dict get $unmet $id why] -> cid] && $cid ne $id
            && [info exists E($cid)] && $K($cid) eq "block" && [dict exists $unmet $cid]
            && [dict get $E($cid) bad] ne "" && [dict get $E($cid) missing] eq ""} { set cause $cid }
        if {$kind eq "block" && !$built && $behbad ne "" && !($listed && [check::out_of_reach [dict get $unmet $id]]) && $cause eq ""} {
            set behfail "FAIL: behavioural model outside the limits or not measured: [join [lrange $behbad 0 5] {, }]"
        } else { set behfail "" }
        set cell {}; set extra {}
        foreach c [dict get $e cells] {
            lassign $c cn vn lo hi
            set txt [check::worst $r $lo $hi]
            if {"$cn/$vn" in $cols} { dict set cell $cn/$vn $txt } else { lappend extra "$cn/$vn: $txt" }
        }
        set verdict ""
        # a binding or stretch row is met only when all its views are built and met
        if {!$built && $st eq "met"} { set st partial }
        switch -- [expr {$st eq "skipped" ? "skipped" : $kind}] {
            skipped { set verdict "SKIPPED: [dict get $e why]" }
            stretch {
                if {$st eq "none" && !$listed} { set verdict "FAIL: not measured and not in the unmet list"; incr nfail } \
                elseif {$st ne "none" && $listed} { set verdict "FAIL: measured but still in the unmet list (stale)"; incr nfail } \
                else { set verdict [expr {$st eq "none" ? "not measured (listed)" : ($st eq "met" ? "met" : "missed")}] }
            }
            binding {
                if {$st eq "met" && $listed} { set verdict "FAIL: met but still in the unmet list (stale)"; incr nfail }
                if {$st eq "met" && !$listed} { set verdict "OK" }
                if {$st ne "met" && $listed} { set verdict [expr {$st eq "partial" ? "[join $bv /] met, [join [lmap v [dict get $r views] {expr {$v in $bv ? [continue] : $v}}] /] not built (listed)" : "UNMET (listed)"}] }
                if {$st ne "met" && !$listed} { set verdict "FAIL: [dict get $e why]"; incr nfail }
            }
            block {
                if {!$built} {
                    set part [expr {$bv eq "" ? "NOT BUILT" : "[join $bv /] [expr {$st eq "met" ? "met" : "measured"}], [join [lmap v [dict get $r views] {expr {$v in $bv ? [continue] : $v}}] /] not built"}]
                    set verdict [expr {$listed ? "$part (listed)" : "FAIL: [join [lmap v [dict get $r views] {expr {$v in $bv ? [continue] : $v}}] /] of block [dict get $r block] not built and the row is not in the unmet list"}]
                    if {$listed && $cause ne "" && $behbad ne ""} { append verdict "; beh outside the limits ([join [lrange $behbad 0 2] {, }]), following from $cause (listed, missed)" }
                    if {!$listed} { incr nfail }
                } elseif {[dict get $e missing] ne "" || $st eq "none"} {
                    # a missing measurement is never allowed, listed or not
                    set verdict "FAIL: [expr {[dict get $e why] ne "" ? [dict get $e why] : "not measured"}][expr {$listed ? " (listed, but the unmet list never excuses a missing measurement)" : ""}]"
                    incr nfail
                } elseif {$st eq "met"} {
                    if {$listed} { set verdict "FAIL: met on every corner and view but still in the unmet list (stale)"; incr nfail } \
                    else { set verdict "OK" }
                } elseif {$st eq "notrun"} {
                    # met where it ran; a view its bench leaves to make mc / make long must be listed
                    if {$listed} { set verdict "UNMET (listed): [dict get $e why]" } \
                    else { set verdict "FAIL: [dict get $e why], and the row is not in the unmet list"; incr nfail }
                } elseif {$listed} { set verdict "UNMET (listed): [dict get $e why]"
                } else { set verdict "FAIL: [dict get $e why]"; incr nfail }
            }
            default { set verdict "FAIL: unknown kind '$kind'"; incr nfail }
        }
        if {$behfail ne "" && ![string match FAIL* $verdict]} { set verdict $behfail; incr nfail }
        # a result simulated on another netlist than its view's fails whatever the row's kind
        if {[dict get $e wrongnet] ne ""} {
            if {![string match FAIL* $verdict]} { incr nfail }
            set verdict "FAIL: not the view's netlist: [join [dict get $e wrongnet] {; }]"
        }
        append out [format "%-18s %-8s %-16s" $id $kind "[check::limits $r] [dict get $r unit]"]
        foreach c $cols { append out [format " %${w}s" [expr {[dict exists $cell $c] ? [dict get $cell $c] : "-"}]] }
        append out "  $verdict[expr {$kind ne "block" ? "  | brief: [dict get $r brief]" : ""}]\n"
        if {$extra ne ""} { append out "    [join $extra {; }]\n" }
        if {$kind ne "block" && [dict get $r revision] ne ""} { append out "    [dict get $r revision]\n" }
    }
    # deliverables: listed exactly while not built
    set dl {}
    foreach d [zidal::read_tsv $delivfile] {
        set id [dict get $d id]; lappend dl $id
        set b [check::built [dict get $d built_when]]
        set listed [dict exists $unmet $id]
        if {$b && $listed} { append out "FAIL: $id ([dict get $d what]) is built but still in the unmet list (stale)\n"; incr nfail }
        if {!$b && !$listed} { append out "FAIL: $id ([dict get $d what]) is not built and not in the unmet list\n"; incr nfail }
        if {$listed && [dict get $unmet $id kind] ne [dict get $d kind]} {
            append out "FAIL: unmet list gives $id kind '[dict get $unmet $id kind]', spec/deliverables.tsv '[dict get $d kind]'\n"; incr nfail
        }
    }
    dict for {id u} $unmet {
        set k [lsearch -exact $ids $id]
        if {$k < 0 && $id ni $dl} { append out "FAIL: unmet list names '$id', which is neither a spec row nor a deliverable\n"; incr nfail; continue }
        if {$k >= 0 && [dict get $u kind] ne "row"} { append out "FAIL: unmet list gives spec row $id kind '[dict get $u kind]' (want row)\n"; incr nfail }
        if {$released && ![check::out_of_reach $u]} {
            append out "FAIL: released: '$id' is listed without a best figure and three recorded attempts (a miss fails after the first release)\n"; incr nfail
        }
    }
    append out "\nUnmet list ([dict size $unmet] items, spec/unmet.tsv):\n"
    foreach kind {row cell bench fault view next} {
        set n 0
        dict for {id u} $unmet {
            if {[dict get $u kind] ne $kind} continue
            if {!$n} { append out "  [dict get {row {spec rows} cell cells bench {benches (transistor level)} fault faults view {hand-over views} next {next release}} $kind]:\n" }
            incr n
            append out "    $id  -- [dict get $u why]"
            if {[dict get $u best] ne ""} { append out "  (best: [dict get $u best]; attempts: [dict get $u attempts])" }
            append out "\n"
        }
    }
    dict for {id u} $unmet {
        if {[dict get $u kind] ni {row cell bench fault view next}} { append out "FAIL: unmet item $id has unknown kind '[dict get $u kind]'\n"; incr nfail }
    }
    dict for {b why} [check::skipped $build] { append out "Skipped on purpose ($build/skipped.tsv): $b -- $why\n" }
    return [list $out $nfail]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create build [file join $zidal::root build] set short spec [zidal::spec_file] \
                 unmet [zidal::unmet_file] deliv [file join $zidal::root spec deliverables.tsv] released auto summary ""]
    foreach a $argv {
        if {![regexp {^(\w+)=(.*)$} $a -> k v]} { zidal::die "bad argument '$a'" }
        dict set opt $k $v
    }
    zidal::pdk_check
    set rel [dict get $opt released]
    if {$rel eq "auto"} { set rel [check::released] }
    lassign [check::run [dict get $opt build] [dict get $opt set] [dict get $opt spec] [dict get $opt unmet] \
                 [dict get $opt deliv] $rel] text nfail
    puts "== Specification table (spec/spec.tsv), measured, set [dict get $opt set]"
    puts -nonewline $text
    if {[dict get $opt summary] ne ""} { zidal::write_file [dict get $opt summary] $text }
    if {$nfail} { puts "FAIL check: $nfail row(s)"; exit 1 }
    puts "OK   check: every binding row met or listed, every built block's rows measured and met or listed, the unmet list exact"
}
