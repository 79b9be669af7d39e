# Gate cases of the specification table, generated from its own values: for every row and
# each side of its limit, a value just past the limit must fail the checker and one just
# inside must pass, end to end through check::row on result files (one corner/view each).
# Plus the unmet-list rules: a missing block row fails, a met listed row is stale; a built block's
# row measured and missed may be listed (UNMET (listed)), one not measured on some corner/view fails
# listed or not (issue 13).

namespace eval tspec {}
proc tspec::eps {row lim} {
    if {[dict get $row unit] eq "count"} { return 1 }
    return [expr {1e-3*max(abs($lim), 1.0)}]
}
# write one synthetic result for a row: value v under each of its result keys (every key of a row
# must be measured), at one corner/view
proc tspec::case {row v dir} {
    file delete -force $dir
    set r [dict replace $row corners tt views sch]
    foreach s [check::sources $r $dir short] {
        lassign $s c vw f
        zidal::write_result $f [dict create {*}[concat {*}[lmap k [dict get $row result] {list $k@case $v}]]]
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

# write a synthetic spec table: each row a list of the 14 cells in spec/spec.tsv's column order
proc tspec::spec {file rows} {
    set t "id\tblock\tkind\tfigure\tunit\tmin\tmax\tbrief\tcorners\tbench\tresult\tviews\treason\trevision\n"
    foreach r $rows { append t [join $r \t]\n }
    zidal::write_file $file $t
}

set ::tests(spec.unmet_rules) {
    # synthetic spec: one binding and one block row, both with one measured value; no deliverables.
    # k1 is a row of a built block (lvlshift): measured and missed it may be listed, met it may not
    set d $::tbuild/unmet
    file delete -force $d; file mkdir $d
    tspec::spec $d/spec.tsv [list [list b1 lvlshift binding f ps {} 10 x tt lvlshift/clock tpr sch r {}] \
        [list k1 lvlshift block f ps {} 10 x tt lvlshift/clock tpf sch r {}] [list k2 nosuchblock block f ps {} 10 x tt nosuchblock/b tpf sch r {}]]
    zidal::write_file $d/deliv.tsv "id\tkind\twhat\tbrief\tbuilt_when\n"
    set ok 1; set msg {}
    foreach {tpr tpf unmet want} {
        5 5 {k2} 0
        5 5 {b1 k2} 1
        20 5 {k2} 1
        20 5 {b1 k2} 0
        5 20 {k2} 1
        5 20 {k1 k2} 0
        5 5 {k1 k2} 1
        5 5 {} 1
        5 5 {k2 nosuchrow} 1
    } {
        zidal::write_result $d/lvlshift/runs/clock/tt/sch/result.tsv [dict create tpr $tpr tpf $tpf]
        set u "id\tkind\twhy\tbest\tattempts\n"
        foreach id $unmet { append u "$id\trow\twhy\t\t\n" }
        zidal::write_file $d/unmet.tsv $u
        lassign [check::run $d short $d/spec.tsv $d/unmet.tsv $d/deliv.tsv] text nfail
        if {($nfail > 0) != $want} { set ok 0; lappend msg "tpr=$tpr tpf=$tpf unmet={$unmet}: nfail=$nfail" }
    }
    list $ok [join $msg {; }]
}

# A deliverable (cell, bench, fault, view) is listed exactly while it is not built: an unbuilt
# one missing from the list fails, a built one still listed is stale, a wrong kind fails.
set ::tests(spec.deliverables_rules) {
    set d $::tbuild/deliv
    file delete -force $d; file mkdir $d
    tspec::spec $d/spec.tsv {}
    set rel [string range [file join $d marker.txt] [string length $zidal::root/] end]
    zidal::write_file $d/deliv.tsv "id\tkind\twhat\tbrief\tbuilt_when\nv1\tview\ta view\tx\tfile:$rel\nt1\tfault\ta fault\tx\ttest:spec.deliverables_rules\n"
    set ok 1; set msg {}
    foreach {exists unmet want} {
        0 {v1:view}         0
        0 {}                1
        1 {v1:view}         1
        1 {}                0
        0 {v1:bench}        1
        0 {v1:view t1:fault} 1
    } {
        file delete -force $d/marker.txt
        if {$exists} { zidal::write_file $d/marker.txt x }
        set u "id\tkind\twhy\tbest\tattempts\n"
        foreach e $unmet { lassign [split $e :] id k; append u "$id\t$k\twhy\t\t\n" }
        zidal::write_file $d/unmet.tsv $u
        lassign [check::run $d short $d/spec.tsv $d/unmet.tsv $d/deliv.tsv] text nfail
        if {($nfail > 0) != $want} { set ok 0; lappend msg "file=$exists unmet={$unmet}: nfail=$nfail" }
    }
    # everywhere:<template>: built only when the bench runs at every corner of the short set and on
    # both views of a block with a layout (a CORNERS line of one corner, a VIEWS line of one view: not
    # built; neither: built; the template missing: not built)
    file mkdir $d/blk/bench
    zidal::write_file $d/blk/layout.tcl "# a layout\n"
    set trel [string range [file join $d blk bench x.spice] [string length $zidal::root/] end]
    foreach {hdr want} [list "* CORNERS: tt\n" 0 "* VIEWS: sch because\n" 0 "* VIEWS: sch pex@tt because\n" 0 "" 1 "* CORNERS: short\n" 1 none 0] {
        file delete -force $d/blk/bench/x.spice
        if {$hdr ne "none"} { zidal::write_file $d/blk/bench/x.spice "* x\n$hdr* PINS: A\n" }
        set got [check::built everywhere:$trel]
        if {$got != $want} { set ok 0; lappend msg "everywhere with '[string trim $hdr]': built $got" }
    }
    # the project's own list: every deliverable's predicate parses
    foreach r [zidal::read_tsv [file join $zidal::root spec deliverables.tsv]] {
        if {[catch {check::built [dict get $r built_when]} e]} { set ok 0; lappend msg "[dict get $r id]: $e" }
    }
    list $ok [join $msg {; }]
}

# make release: refused while any item is not a row recorded out of reach (a best figure and
# three attempts); allowed when only such rows remain; two attempts are not enough.
set ::tests(spec.release_rules) {
    set d $::tbuild/release
    file delete -force $d; file mkdir $d
    set ok 1; set msg {}
    foreach {body want} [list \
        "top.idd\trow\twhy\t\t\n" 1 \
        "top.idd\trow\twhy\t1.6 mA\ta | b | c\n" 0 \
        "top.idd\trow\twhy\t1.6 mA\ta | b\n" 1 \
        "top.idd\trow\twhy\t\ta | b | c\n" 1 \
        "cell.top\tcell\twhy\t1\ta | b | c\n" 1 \
        "top.idd\trow\twhy\t1.6 mA\ta | b | c\ncell.top\tcell\twhy\t\t\n" 1 \
        "" 0] {
        zidal::write_file $d/unmet.tsv "id\tkind\twhy\tbest\tattempts\n$body"
        lassign [t::sh tclsh flow/release.tcl unmet=$d/unmet.tsv] rc out
        if {($rc != 0) != $want} { set ok 0; lappend msg "{[string map {\t " " \n ";"} $body]}: rc $rc" }
        if {$want && ![string match "*refused*" $out]} { set ok 0; lappend msg "no 'refused' in: $out" }
    }
    list $ok [join $msg {; }]
}

# After the first release a listed row that is not out of reach fails the check (a miss fails CI).
set ::tests(spec.released_mode) {
    set d $::tbuild/released
    file delete -force $d; file mkdir $d
    tspec::spec $d/spec.tsv [list [list b1 lvlshift binding f ps {} 10 x tt lvlshift/clock tpr sch r {}]]
    zidal::write_file $d/deliv.tsv "id\tkind\twhat\tbrief\tbuilt_when\n"
    zidal::write_result $d/lvlshift/runs/clock/tt/sch/result.tsv [dict create tpr 20]
    set ok 1; set msg {}
    foreach {released best att want} {0 {} {} 0  1 {} {} 1  1 {20 ps} {a | b | c} 0  1 {20 ps} {a | b} 1} {
        zidal::write_file $d/unmet.tsv "id\tkind\twhy\tbest\tattempts\nb1\trow\twhy\t$best\t$att\n"
        lassign [check::run $d short $d/spec.tsv $d/unmet.tsv $d/deliv.tsv $released] text nfail
        if {($nfail > 0) != $want} { set ok 0; lappend msg "released=$released best={$best} attempts={$att}: nfail=$nfail" }
    }
    list $ok [join $msg {; }]
}

# The brief's limits as the brief wrote them (tests/fixtures/brief_limits.tsv): the table's top rows
# may be tighter, never looser; every row of the brief is still there.
set ::tests(spec.brief_limits_not_eased) {
    set rows {}; foreach r [zidal::read_tsv [zidal::spec_file]] { dict set rows [dict get $r id] $r }
    set bad {}; set n 0
    foreach b [zidal::read_tsv [file join $zidal::root tests fixtures brief_limits.tsv]] {
        set id [dict get $b id]; incr n
        if {![dict exists $rows $id]} { lappend bad "$id missing"; continue }
        set r [dict get $rows $id]
        if {[dict get $b min] ne "" && ([dict get $r min] eq "" || [dict get $r min] < [dict get $b min])} { lappend bad "$id min eased" }
        if {[dict get $b max] ne "" && ([dict get $r max] eq "" || [dict get $r max] > [dict get $b max])} { lappend bad "$id max eased" }
        if {![string match "confirmed at milestone 1*" [dict get $r revision]]} { lappend bad "$id not confirmed at milestone 1" }
    }
    list [expr {$bad eq "" && $n >= 7}] "$n rows of the brief[expr {$bad eq "" ? "" : ": [join $bad {; }]"}]"
}

# The budget gate: a binding row's shares just past its brief limit fail, just inside pass; the
# project's own budget passes and every part names real rows.
set ::tests(spec.budget_gate) {
    source [file join $zidal::root flow budget.tcl]
    set d $::tbuild/budget
    file delete -force $d; file mkdir $d
    set ok 1; set msg {}
    foreach {k1 want} {0.999 0 1.001 1 1.0 0} {
        tspec::spec $d/spec.tsv [list [list top.x top binding f % -2 2 x tt top/b r sch r {}] \
            [list blk.a blk block f ps {} 100 x tt blk/b a sch r {}] [list blk.b blk block f ps -50 [expr {100*$k1}] x tt blk/b b sch r {}]]
        # shares: a = 100 ps -> 1 %, b = 100*k1 ps -> k1 %
        zidal::write_file $d/budget.tsv "top\tpart\trows\tshare\tanalysis\tnote\ntop.x\ta\tblk.a\t\$v(blk.a)/100.0\t-\tn\ntop.x\tb\tblk.b\t\$v(blk.b)/100.0\t-\tn\n"
        lassign [budget::run $d short $d/spec.tsv $d/budget.tsv] text nfail
        if {($nfail > 0) != $want} { set ok 0; lappend msg "b share $k1 %: nfail=$nfail" }
    }
    lassign [budget::run $::build short] text nfail
    if {$nfail} { set ok 0; lappend msg "the project's budget fails: [lsearch -all -inline [split $text \n] *FAIL*]" }
    list $ok "[join $msg {; }]"
}

# A row whose simulation ran and failed names that run's log, not just "not measured".
set ::tests(spec.failed_run_names_log) {
    set d $::tbuild/failedrun
    file delete -force $d
    set row [dict create id x block lvlshift kind block figure f unit ps min {} max 10 brief b corners tt \
        bench lvlshift/clock result tpr views sch reason r revision {}]
    set run $d/lvlshift/runs/clock/tt/sch
    zidal::write_file $run/sim.log "ngspice: timestep too small\n"
    set e [check::row $row $d short]
    set ok [expr {[dict get $e status] eq "none" && [string match "*simulation failed: see $run/sim.log*" [dict get $e why]]}]
    list $ok [dict get $e why]
}

# The first-lock search of the hand analysis, run decision by decision (flow/lockmodel.tcl) over
# 40-160 MHz x 23-77 %: at both ends of the line.tap window it always locks, never on a harmonic,
# never probes a period or more, within ctrl.dll_lock; just past either end it fails (the window's
# gate cases); and the model does see harmonics (the brief's VSAR on the thesis' rising pair).
set ::tests(spec.lock_search_window) {
    source [file join $zidal::root flow lockmodel.tcl]
    foreach r [zidal::read_tsv [zidal::spec_file]] { set row([dict get $r id]) $r }
    set lo [dict get $row(line.tap) min]; set hi [dict get $row(line.tap) max]
    set cyc [dict get $row(ctrl.dll_lock) max]
    set F [lockmodel::freqs]; set Dt [lockmodel::duties]
    set bad {}
    foreach tap [list $lo $hi] {
        set s [lockmodel::grid shorter $tap $F $Dt]
        if {[dict get $s lock] != [dict get $s n]} { lappend bad "tap $tap: [dict get $s worst]" }
        if {[dict get $s dmax] >= 1} { lappend bad "tap $tap probes [dict get $s dmax] periods" }
        if {2*[dict get $s maxdec] > $cyc} { lappend bad "tap $tap: [expr {2*[dict get $s maxdec]}] cycles > ctrl.dll_lock $cyc" }
    }
    # just past the window: the first level passes one period at 160 MHz (upper end), the range
    # falls short of T/2 at 40 MHz (lower end, with the 1.2 margin of line.range used up)
    foreach tap [list [expr {6250.0/32.5 + 0.5}] [expr {12500.0/256.5 - 0.5}]] {
        set s [lockmodel::grid shorter $tap $F $Dt]
        if {[dict get $s lock] == [dict get $s n]} { lappend bad "tap $tap (just past the window's bound) still always locks" }
    }
    # the closed form of s3 (one probe per level, a (3+K)-bit search, a judgement) against the
    # simulated count at the window's fast end, where the search reaches K = 4
    set s [lockmodel::grid shorter $lo $F $Dt]
    if {[dict get $s maxdec] != 4 + (3+4) + 1} { lappend bad "closed form [expr {4 + 7 + 1}] decisions at K = 4, simulated [dict get $s maxdec]" }
    set v [lockmodel::grid vsar $hi $F $Dt]
    if {[dict get $v harmonic] == 0} { lappend bad "the model sees no harmonic for the brief's VSAR on the rising pair" }
    list [expr {$bad eq ""}] "window $lo..$hi ps, [llength $F] x [llength $Dt] points[expr {$bad eq "" ? "" : ": [join $bad {; }]"}]"
}

# The search as built (issue 6, docs/loop-model.md) on the same ideal detectors: with the level 0
# the harmonic bound is 16.5 taps below one period at 160 MHz (tap < 378.8 ps) instead of 32.5
# (line.tap's 190 ps), so the slice's tap at ss extracted (222 ps) locks everywhere; the lower end
# is the range (T/2 at 40 MHz within 256.5 taps); the worst count is 2 x (5 + 7 + 1) = 26 cycles.
set ::tests(spec.lock_search_asbuilt) {
    source [file join $zidal::root flow lockmodel.tcl]
    foreach r [zidal::read_tsv [zidal::spec_file]] { set row([dict get $r id]) $r }
    set lo [dict get $row(line.tap) min]; set cyc [dict get $row(ctrl.dll_lock) max]
    set F [lockmodel::freqs]; set Dt [lockmodel::duties]
    set hi [expr {6250.0/16.5}]
    set bad {}
    foreach tap [list $lo 222.1 [expr {$hi - 0.5}]] {
        set s [lockmodel::grid asbuilt $tap $F $Dt]
        if {[dict get $s lock] != [dict get $s n]} { lappend bad "tap $tap: [dict get $s worst]" }
        if {[dict get $s dmax] >= 2} { lappend bad "tap $tap probes [dict get $s dmax] periods" }
        if {2*[dict get $s maxdec] > $cyc} { lappend bad "tap $tap: [expr {2*[dict get $s maxdec]}] cycles > ctrl.dll_lock $cyc" }
    }
    foreach tap [list [expr {$hi + 0.5}] [expr {12500.0/256.5 - 0.5}]] {
        set s [lockmodel::grid asbuilt $tap $F $Dt]
        if {[dict get $s lock] == [dict get $s n]} { lappend bad "tap $tap (just past the window's bound) still always locks" }
    }
    set s [lockmodel::grid asbuilt $lo $F $Dt]
    if {[dict get $s maxdec] != 5 + (3+4) + 1} { lappend bad "closed form 13 decisions at K = 4, simulated [dict get $s maxdec]" }
    list [expr {$bad eq ""}] "window $lo..[format %.1f $hi] ps (the slice at ss pex 222.1 ps inside), [llength $F] x [llength $Dt] points[expr {$bad eq "" ? "" : ": [join $bad {; }]"}]"
}

# ---- block rows of a built block (issue 13): measured and missed -> UNMET (listed) when listed, else
# FAIL; met -> OK, stale FAIL when listed; not measured on some corner/view -> FAIL, listed or not.
# Synthetic one-row tables of a built block (lvlshift: blocks/lvlshift/lvlshift.sch) on synthetic
# result folders under $::tbuild.
# tspec::block name keys lo hi corners views results listed ?setup?: results is a dict
# "<corner>/<view>" -> result dict (a corner/view without an entry has no result file); setup is a
# script run in the build folder $d before the check.  Returns {nfail row-line text}.
proc tspec::block {name keys lo hi corners views results listed {setup {}}} {
    set d $::tbuild/blockrow/$name
    file delete -force $d; file mkdir $d
    tspec::spec $d/spec.tsv [list [list k1 lvlshift block f ps $lo $hi x $corners lvlshift/mc $keys $views r {}]]
    zidal::write_file $d/deliv.tsv "id\tkind\twhat\tbrief\tbuilt_when\n"
    dict for {cv res} $results {
        lassign [split $cv /] c v
        zidal::write_result $d/lvlshift/runs/mc/$c/$v/result.tsv $res
    }
    zidal::write_file $d/unmet.tsv "id\tkind\twhy\tbest\tattempts\n[expr {$listed ? "k1\trow\twhy\t\t\n" : ""}]"
    if {$setup ne ""} { apply [list d $setup] $d }
    lassign [check::run $d short $d/spec.tsv $d/unmet.tsv $d/deliv.tsv 0] text nfail
    set line [lsearch -inline -regexp [split $text \n] {^k1 }]
    if {$line eq ""} { error "no row k1 in the table: $text" }
    list $nfail $line $text
}
# the verdict of a table line (after the cells) and the cell of column <corner>/<view>
proc tspec::verdict {line} { string trim [string range $line [expr {44 + 14*9}] end] }
proc tspec::cell {text line col} {
    set hdr [lindex [split $text \n] 0]
    set cols [lrange [regexp -all -inline {\S+} $hdr] 3 end-1]
    set k [lsearch -exact $cols $col]
    if {$k < 0} { error "no column $col in: $hdr" }
    lindex [regexp -all -inline {\S+} [string range $line 44 end]] $k
}
# results of every corner/view of a row: the same dict at each
proc tspec::everywhere {corners views res} {
    set out {}
    foreach c $corners { foreach v $views { dict set out $c/$v $res } }
    return $out
}

# Just past each limit (the second key of a two-key row) on every corner and view, and just inside:
# listed/not listed against UNMET (listed), FAIL, stale FAIL, OK; the table's verdict and the exit
# code of flow/check.tcl for the listed miss (0) and the unlisted one (1).
set ::tests(spec.block_row_listed_miss) {
    set ok 1; set msg {}; set n 0
    foreach {side past inside} {max 10.01 9.99 min -10.01 -9.99} {
        foreach {v listed wantfail pat} [list \
            $past 1 0 "UNMET (listed)*" \
            $past 0 1 "FAIL*outside limits*" \
            $inside 1 1 "FAIL*stale*" \
            $inside 0 0 "OK"] {
            set res [tspec::everywhere {tt ss ff} {sch pex} [dict create pw_lo3s 0 pw_hi3s $v]]
            lassign [tspec::block listed "pw_lo3s pw_hi3s" -10 10 "tt ss ff" "sch pex" $res $listed] nfail line
            incr n
            if {($nfail > 0) != $wantfail || ![string match $pat [tspec::verdict $line]]} {
                set ok 0; lappend msg "$side $v listed=$listed: nfail $nfail, '[tspec::verdict $line]' (want $pat)"
            }
        }
        # the command's exit code: a listed miss passes the check, an unlisted one fails it
        foreach listed {1 0} want {0 1} {
            set res [tspec::everywhere {tt ss ff} {sch pex} [dict create pw_lo3s 0 pw_hi3s $past]]
            tspec::block rc$listed "pw_lo3s pw_hi3s" -10 10 "tt ss ff" "sch pex" $res $listed
            set d $::tbuild/blockrow/rc$listed
            lassign [t::sh tclsh flow/check.tcl build=$d spec=$d/spec.tsv unmet=$d/unmet.tsv deliv=$d/deliv.tsv released=0] rc out
            incr n
            if {$rc != $want} { set ok 0; lappend msg "$side past, listed=$listed: flow/check.tcl exit $rc (want $want)" }
        }
    }
    list $ok "$n cases[expr {$msg eq "" ? "" : ": [join $msg {; }]"}]"
}

# A listed row with one corner/view not measured fails: no result file, a key missing, a simulation
# that failed (its log named), a run on another netlist than its view's; with everything measured
# (and missed) the same listed row is UNMET (listed); not listed, a missing measurement fails too.
set ::tests(spec.block_row_listed_not_measured) {
    set ok 1; set msg {}
    set all [tspec::everywhere {tt ss ff} {sch pex} [dict create pw_lo3s 0 pw_hi3s 10.01]]
    set cases [list \
        "all measured" $all 1 {} 0 "UNMET (listed)*" \
        "ss/pex no result file" [dict remove $all ss/pex] 1 {} 1 "FAIL*not measured*ss/pex*" \
        "ss/pex no result file, not listed" [dict remove $all ss/pex] 0 {} 1 "FAIL*not measured*ss/pex*" \
        "ff/sch without its second key" [dict replace $all ff/sch [dict create pw_lo3s 0]] 1 {} 1 "FAIL*not measured*ff/sch (no pw_hi3s)*" \
        "tt/pex simulation failed" [dict remove $all tt/pex] 1 {zidal::write_file $d/lvlshift/runs/mc/tt/pex/sim.log "timestep too small\n"} 1 "FAIL*simulation failed*tt/pex/sim.log*" \
        "tt/sch on another netlist" $all 1 {
            zidal::write_result $d/lvlshift/netlist/result.tsv [dict create net_R 1 net_sum crc32:00000001]
            foreach c {tt ss ff} { zidal::write_result $d/lvlshift/runs/mc/$c/sch/run.info [dict create net_R 1 net_sum crc32:00000001] }
            zidal::write_result $d/lvlshift/runs/mc/tt/sch/run.info [dict create net_R 2 net_sum crc32:00000002]
        } 1 "FAIL*not the view's netlist*tt/sch*"]
    foreach {what res listed setup wantfail pat} $cases {
        lassign [tspec::block notmeasured "pw_lo3s pw_hi3s" -10 10 "tt ss ff" "sch pex" $res $listed $setup] nfail line
        if {($nfail > 0) != $wantfail || ![string match $pat [tspec::verdict $line]]} {
            set ok 0; lappend msg "$what: nfail $nfail, '[tspec::verdict $line]' (want $pat)"
        }
    }
    list $ok "[expr {[llength $cases] / 6}] cases[expr {$msg eq "" ? "" : ": [join $msg {; }]"}]"
}

# One corner/view failing while the others pass, for a two-key row with only the second key of the
# row failing, at each of the six corner/views in turn, just past max and just past min (and just
# inside: OK), in both orders of the row's keys.  Not listed: FAIL naming that corner/view; listed:
# UNMET (listed), and the table prints that corner/view's worst values low..high (the extreme past
# the limit on its side: a swapped min and max prints high..low and fails) and the others' unchanged.
set ::tests(spec.block_row_one_corner_fails) {
    set ok 1; set msg {}; set n 0
    foreach keys {{pw_lo3s pw_hi3s} {pw_hi3s pw_lo3s}} {
        lassign $keys k1 k2
        foreach {side past inside pastcell} {max 10.01 9.99 0..10.01 min -10.01 -9.99 -10.01..0} {
            foreach at {tt/sch ss/sch ff/sch tt/pex ss/pex ff/pex} {
                foreach v [list $past $inside] {
                    set res [tspec::everywhere {tt ss ff} {sch pex} [dict create $k1 0 $k2 1]]
                    dict set res $at $k2 $v
                    foreach listed {0 1} {
                        lassign [tspec::block onecorner $keys -10 10 "tt ss ff" "sch pex" $res $listed] nfail line text
                        set vd [tspec::verdict $line]
                        incr n
                        set what "keys {$keys} $side $at=$v listed=$listed"
                        if {$v == $inside} {
                            set want [expr {$listed ? "FAIL*stale*" : "OK"}]
                            if {($nfail > 0) != $listed || ![string match $want $vd]} { set ok 0; lappend msg "$what: nfail $nfail, '$vd'" }
                            continue
                        }
                        if {!$listed} {
                            if {$nfail == 0 || ![string match "FAIL*outside limits: $at=$v*" $vd] || [llength [regexp -all -inline {=} $vd]] != 1} {
                                set ok 0; lappend msg "$what: nfail $nfail, '$vd' (want FAIL naming $at=$v alone)"
                            }
                            continue
                        }
                        if {$nfail != 0 || ![string match "UNMET (listed)*" $vd]} { set ok 0; lappend msg "$what: nfail $nfail, '$vd'" }
                        foreach col {tt/sch ss/sch ff/sch tt/pex ss/pex ff/pex} {
                            set want [expr {$col eq $at ? $pastcell : "0..1"}]
                            set got [tspec::cell $text $line $col]
                            if {$got ne $want} { set ok 0; lappend msg "$what: cell $col '$got', want '$want'" }
                        }
                    }
                }
            }
        }
    }
    list $ok "$n cases[expr {$msg eq "" ? "" : ": [join [lrange $msg 0 5] {; }]"}]"
}
