# flow/budget.tcl -- the milestone-1 budget (docs/hand-analysis.md), generated from the results.
#   tclsh flow/budget.tcl ?build=build? ?set=short? ?out=<file>?
# 1. The hand analysis' model, fed with the project's own figures (the slice's tap, selector and
#    current, the shifter's delay and current): line range, the VSAR level each frequency and
#    corner ends at, the "never past one period" bound, lock cycles for MVSAR and the brief's VSAR,
#    current and sleep current of the lines.
# 2. Per binding row, its parts (spec/budget.tsv): the share each block row's limit allows, the
#    analysis figure, the measured figure once the block exists, and the sum against the brief.
# Fails (exit 1) when the shares of a row exceed the brief's limit; the model's findings (the
# slice's tap used as the line's) are printed for the line's issue, not gated here.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] lockmodel.tcl]
namespace eval budget {}

# every value of a key (key or key@cond) over the short corners and both views of a bench,
# as {corner view value}; the run folders are the ones check::sources names
proc budget::vals {build blk bench key set} {
    set out {}
    foreach s [check::sources [dict create block $blk bench $blk/$bench corners short views {sch pex}] $build $set] {
        lassign $s c v f
        if {![file readable $f]} continue
        foreach x [check::pick [zidal::read_result $f] $key] { lappend out [list $c $v $x] }
    }
    return $out
}
# the largest magnitude among the values of one corner/view
proc budget::at {l cv} {
    set x 0
    foreach e $l { if {"[lindex $e 0]/[lindex $e 1]" eq $cv} { set x [expr {max($x, abs([lindex $e 2]))}] } }
    return $x
}
proc budget::max {l} { tcl::mathfunc::max {*}[lmap e $l {lindex $e 2}] }
proc budget::min {l} { tcl::mathfunc::min {*}[lmap e $l {lindex $e 2}] }

# The model (docs/hand-analysis.md s2-s6): returns {m-array-list lines}; m holds the figures that
# spec/budget.tsv names.  Assumptions, each from the analysis:
#  - the line's tap, its selector path and its current per tap are the slice's (dcdl_slice/delay,
#    dcdl_slice/power); Y's code-0 delay exceeds the X reference's by 1.5 taps (a tap + X's inverter);
#  - first lock: the shorter edge pair, target A = min(H, T - H) <= T/2; MVSAR levels K = 1..4
#    (top code 2^(4+K) - 1), one probe per level, then a (3+K)-bit SAR above the previous top
#    (5 bits at K = 1) and one judgement; DR 2: a decision every 2 input cycles;
#  - the brief's VSAR: a full (4+K)-bit SAR and a judgement at every level up to K;
#  - DCC: a binary search over min(127, 1.2 A) DDCC codes (<= 7 decisions) + 3 fine, the DLL
#    following; phase: pre-move, 3-bit search, 3 fine (LOCK with the last); wake 2 cycles.
proc budget::model {build set} {
    set lines {}; set finds {}
    set freqs {40e6 80e6 120e6 160e6}
    set taps [budget::vals $build dcdl_slice delay tap@f160e6 $set]
    if {$taps eq ""} { return [list {} [list "(no slice results in $build: the analysis figures need make first)"]] }
    set m(tap_max) [budget::max $taps]; set m(tap_min) [budget::min $taps]
    set m(dpw_max) [tcl::mathfunc::max {*}[lmap e [budget::vals $build dcdl_slice delay dpw_rel $set] {expr {abs([lindex $e 2])}}]]
    set m(dpw_sel_max) [budget::max [budget::vals $build dcdl_slice delay dpw_sel $set]]
    set m(ls_max) [tcl::mathfunc::max [budget::max [budget::vals $build lvlshift clock tpr $set]] [budget::max [budget::vals $build lvlshift clock tpf $set]]]
    set m(ls_idd) [budget::max [budget::vals $build lvlshift clock idd $set]]
    set m(wake) 2; set m(dcc) [expr {2*(7+3)}]; set m(phase) [expr {2*(3+3)}]; set m(relock) [expr {2 + 2*2}]
    set m(dll_mvsar) 0; set m(dll_vsar) 0; set m(line_idd) 0; set m(ddcc_idd) 0; set m(sel_max) 0

    # --- s2/s3: range, VSAR level, lock cycles per corner and frequency
    set h [format "  %-7s %6s %6s %7s" corner tap sel 255tap]
    foreach f $freqs { append h [format " %14s" "[expr {int($f/1e6)}]MHz K/top/lk"] }
    lappend lines "First lock per corner and frequency (K: VSAR level reached at 50 % duty; top: delay at that level's top in periods; lk: first-lock cycles MVSAR|VSAR):" $h
    foreach e $taps {
        lassign $e c v tap
        set r [zidal::read_result [file join $build dcdl_slice runs delay $c $v result.tsv]]
        set sel [expr {([dict get $r tdr@c0_f160e6] + [dict get $r tdf@c0_f160e6])/2.0 - $tap}]
        set m(sel_max) [expr {max($m(sel_max), $sel)}]
        set sel_(cv,$c/$v) $sel
        set ins [expr {1.5*$tap}]
        set row [format "  %-7s %6.1f %6.1f %7.2f" $c/$v $tap $sel [expr {255*$tap/1000.0}]]
        foreach f $freqs {
            set T [expr {1e12/$f}]
            set n [expr {int(ceil((0.5*$T - $ins)/$tap))}]
            set K 0
            for {set k 1} {$k <= 4} {incr k} { if {(1 << (4+$k)) - 1 >= $n} { set K $k; break } }
            if {$K == 0} { append row [format " %14s" short]; lappend finds "$c/$v: 255 taps fall short of T/2 at [expr {$f/1e6}] MHz"; continue }
            set top 0
            for {set k 1} {$k <= $K} {incr k} {
                set d [expr {($ins + ((1 << (4+$k)) - 1)*$tap)/$T}]
                set top [expr {max($top, $d)}]
                if {$d >= 1} { lappend finds [format "%s: level K=%d reaches %.2f periods at %g MHz: its top probe reads early past T (line.tap <= 190 ps prevents it)" $c/$v $k $d [expr {$f/1e6}]] }
            }
            if {0.23*$T - $ins <= 0} { lappend finds "$c/$v: the 23 % target lies below the minimum delay at [expr {$f/1e6}] MHz" }
            set mv [expr {2*($K + ($K == 1 ? 5 : 3+$K) + 1)}]
            set vs 0; for {set k 1} {$k <= $K} {incr k} { incr vs [expr {2*((4+$k) + 1)}] }
            set lk [expr {$m(wake) + $mv + $m(dcc) + $m(phase)}]
            set lkv [expr {$m(wake) + $vs + $m(dcc) + $m(phase)}]
            append row [format " %14s" "$K/[format %.2f $top]/$lk|$lkv"]
            set m(dll_mvsar) [expr {max($m(dll_mvsar), $mv)}]; set m(dll_vsar) [expr {max($m(dll_vsar), $vs)}]
        }
        lappend lines $row
    }
    set worst [expr {$m(wake) + $m(dll_mvsar) + $m(dcc) + $m(phase)}]
    lappend lines [format "  worst first lock: wake %d + DLL %d + DCC %d + phase %d = %d cycles of 64 (the brief's VSAR: DLL %d, total %d)" \
        $m(wake) $m(dll_mvsar) $m(dcc) $m(phase) $worst $m(dll_vsar) [expr {$worst - $m(dll_mvsar) + $m(dll_vsar)}]]
    # the same searches run decision by decision (flow/lockmodel.tcl) over 40-160 MHz x 23-77 %:
    # at the line.tap window's ends, and at each measured slice tap
    set lt {}; foreach r [zidal::read_tsv [zidal::spec_file]] { if {[dict get $r id] eq "line.tap"} { set lt $r } }
    lappend lines "  searches simulated decision by decision (flow/lockmodel.tcl; 16 frequencies x 55 duties each):" \
        [format "    %-22s %7s %6s %9s %5s %6s %7s   %s" tap ps locks harmonic fail cycles Dmax/T "the brief's VSAR on the rising pair: locks/harmonic/fail, cycles, Dmax/T"]
    set m(dll_sim) 0
    set cases [list "line.tap min" [dict get $lt min] "line.tap max" [dict get $lt max]]
    foreach e $taps { lappend cases "slice [lindex $e 0]/[lindex $e 1]" [lindex $e 2] }
    foreach {name tap} $cases {
        set a [lockmodel::grid shorter $tap [lockmodel::freqs] [lockmodel::duties]]
        set b [lockmodel::grid vsar $tap [lockmodel::freqs] [lockmodel::duties]]
        lappend lines [format "    %-22s %7.1f %6d %9d %5d %6d %7.2f   %d/%d/%d, %d, %.2f" $name $tap [dict get $a lock] [dict get $a harmonic] \
            [dict get $a fail] [expr {2*[dict get $a maxdec]}] [dict get $a dmax] [dict get $b lock] [dict get $b harmonic] [dict get $b fail] \
            [expr {2*[dict get $b maxdec]}] [dict get $b dmax]]
        if {$tap >= [dict get $lt min] && $tap <= [dict get $lt max]} {
            set m(dll_sim) [expr {max($m(dll_sim), 2*[dict get $a maxdec])}]
            if {[dict get $a lock] != [dict get $a n]} { lappend finds "$name ($tap ps), inside the line.tap window, does not always lock: [dict get $a worst]" }
        } elseif {[dict get $a lock] != [dict get $a n]} {
            lappend finds "$name ($tap ps) is outside the line.tap window and fails the search: [dict get $a worst]"
        }
    }
    lappend lines [format "  relock, no drift: wake %d + 2 confirming decisions = %d cycles of 16; 5 counter steps of drift left" $m(wake) $m(relock)]
    lappend lines [format "  range at the fast corner: 255 x %.1f ps = %.2f ns (line.range 15 ns: T/2 = 12.5 ns at 40 MHz, x1.2)" \
        $m(tap_min) [expr {255*$m(tap_min)/1000.0}]]
    if {255*$m(tap_min)/1000.0 < 15} { lappend finds "the fast-corner range [format %.1f [expr {255*$m(tap_min)/1000.0}]] ns is below line.range (15 ns)" }

    # --- s4/s5: duty and phase analysis per corner at 40 and 160 MHz (block rows not yet
    # measured enter at their limits: detector offsets 12 ps, qmatch 25, output 15, mismatch 10)
    lappend lines "" "Duty error per corner (%, worst sign; fine step = tap/8, detectors at their row limits):" \
        [format "  %-7s %5s %8s %8s %8s %8s %8s %8s" corner f e1/2T e2/2T Tw/4 move rest total]
    foreach e $taps {
        lassign $e c v tap
        set fine [expr {$tap/8.0}]
        set w [budget::at [budget::vals $build dcdl_slice delay dpw_rel $set] $c/$v]
        set ls [budget::at [concat [budget::vals $build lvlshift clock tpr $set] [budget::vals $build lvlshift clock tpf $set]] $c/$v]
        foreach f {40e6 160e6} {
            set T [expr {1e12/$f}]
            set e1 [expr {($fine + 12)/(2*$T)*100}]
            set tw [expr {$w/4.0}]
            set mv [expr {($ls + $sel_(cv,$c/$v)*2 + 900)*$w/100/$T*100}]
            set ds [budget::at [budget::vals $build dcdl_slice delay dpw_sel $set] $c/$v]
            set rest [expr {($ds/2.0 + 25/2.0 + 15 + 10/2.0 + 5)/$T*100}]
            lappend lines [format "  %-7s %5s %8.3f %8.3f %8.3f %8.3f %8.3f %8.3f" $c/$v [expr {int($f/1e6)}] $e1 $e1 $tw $mv $rest [expr {2*$e1 + $tw + $mv + $rest}]]
        }
    }
    lappend lines "  move: the phase move (shifter + 2 slice selector levels + DDCC 0.5 ns + output 0.4 ns) x w; rest: slice selector spread/2T + (Qx+Qy)/2T + output + mismatch at their limits"

    # --- s6: current at 100 MHz, sleep current, area, per block
    lappend lines "" "Current at 100 MHz, sleep current, area per block (measured where a block exists; lines scaled from the slice):" \
        [format "  %-24s %12s %16s %14s   %s" block "I(100MHz) uA" "I(sleep) uA" "area um2" basis]
    set ip [budget::vals $build dcdl_slice power idd@c0 $set]
    set ist [budget::vals $build dcdl_slice power istat_hi $set]
    set istlo [budget::vals $build dcdl_slice power istat_lo $set]
    foreach e $ip {
        lassign $e c v i
        set tap [budget::at $taps $c/$v]
        set ins [expr {1.5*$tap}]
        set m(line_idd) [expr {max($m(line_idd), ceil((5000.0 - $ins)/$tap + 8)*$i/4.0)}]
        set m(ddcc_idd) [expr {max($m(ddcc_idd), ceil(0.27*10000.0/$tap + 8)*$i/4.0)}]
    }
    set m(ctap) [expr {[budget::max $ip]/4.0/1.98/100e6*1e9}]
    set m(line_istat) [expr {64*[budget::max $ist]}]; set m(ddcc_istat) [expr {32*[budget::max $ist]}]
    set m(ls_istat) [expr {[budget::max [budget::vals $build lvlshift static istat_vdd $set]] + [budget::max [budget::vals $build lvlshift static istat_vddh $set]]}]
    set area {}
    foreach b {lvlshift dcdl_slice} {
        set f [file join $build $b layout result.tsv]
        set a ""
        if {[file readable $f]} { set r [zidal::read_result $f]; if {[dict exists $r area_um2]} { set a [dict get $r area_um2] } }
        dict set area $b $a
    }
    set sa [dict get $area dcdl_slice]
    set fmt {  %-24s %12s %16s %14s   %s}
    lappend lines [format $fmt "shifter (lvlshift)" [format %.1f $m(ls_idd)] [format %.2g $m(ls_istat)] [expr {[dict get $area lvlshift] eq "" ? "-" : [format %.0f [dict get $area lvlshift]]}] "measured (ls.idd_en, ls.istat_*)"]
    lappend lines [format $fmt "8-bit line (dcdl)" [format %.0f $m(line_idd)] [format %.3f $m(line_istat)] [expr {$sa eq "" ? "-" : [format %.0f [expr {64*$sa*1.15}]]}] \
        [format "slice x (T/2)/tap + 8 taps; %.1f fF switched per tap; 64 slices asleep (parked low: %.2f uA); +15 %% selector tree" $m(ctap) [expr {64*[budget::max $istlo]}]]]
    lappend lines [format $fmt "DDCC" [format %.0f $m(ddcc_idd)] [format %.3f $m(ddcc_istat)] [expr {$sa eq "" ? "-" : [format %.0f [expr {32*$sa*1.15}]]}] "slice x (0.27 T)/tap + 8 taps; 32 slices"]
    # the controller: its synthesis when there (flow/synth.tcl: cells, area, leakage at ss 100 C)
    set sf [file join $build ctrl synth result.tsv]
    set ca 3200
    if {[file readable $sf]} {
        set sr [zidal::read_result $sf]
        set ca [expr {[dict get $sr area]/0.7}]
        set m(ctrl_leak) [dict get $sr leak_ss100]
        lappend lines [format $fmt "controller (synthesized)" "-" [format %.2f $m(ctrl_leak)] [format %.0f $ca] \
            [format "%d sky130_fd_sc_hd cells (%d flops), %.0f um2 of cells at 70 %% use; leakage from the ss 100 C Liberty" [dict get $sr cells] [dict get $sr flops] [dict get $sr area]]]
    } else {
        lappend lines [format $fmt "controller" "-" "-" "~3200" "estimate: ~50 flops + ~200 gates of sky130_fd_sc_hd at 70 % use (not synthesized in this build)"]
    }
    lappend lines [format $fmt "detectors, output, replica" "-" "-" "~1500" "estimate"]
    if {$sa ne ""} {
        set tot [expr {[dict get $area lvlshift] + 96*$sa*1.15 + $ca + 1500}]
        lappend lines [format "  corrector estimate: %.0f um2 + 30 %% wiring = %.4f mm2 (stretch row top.area: 0.06 mm2)" $tot [expr {1.3*$tot/1e6}]]
        set m(area) [expr {1.3*$tot/1e6}]
    }
    lappend lines "  sleep current per corner (uA; shifter measured, lines from the slice parked high):"
    foreach c [zidal::corners "" $set] {
        set cn [dict get $c name]
        foreach v {sch pex} {
            set lsv [expr {[budget::at [budget::vals $build lvlshift static istat_vdd $set] $cn/$v] + [budget::at [budget::vals $build lvlshift static istat_vddh $set] $cn/$v]}]
            set sl [budget::at $ist $cn/$v]
            lappend lines [format "    %-7s shifter %.2g  line %.3f  DDCC %.3f  (%s, %s C)" $cn/$v $lsv [expr {64*$sl}] [expr {32*$sl}] [dict get $c model] [dict get $c temp]]
        }
    }
    lappend lines [format "  ungated, every tap of both lines toggling: %.0f uA at 100 MHz: the unused taps must be gated" [expr {382*[budget::max $ip]/4.0}]]
    foreach x $finds { lappend lines "  finding (the slice tap as the line's): $x" }
    if {$finds eq ""} { lappend lines "  no finding: the slice tap, used as the line's, meets the range and level bounds" }
    return [list [array get m] $lines]
}

# the larger magnitude of a row's limits
proc budget::limit {row} {
    set l {}
    foreach s {min max} { if {[dict get $row $s] ne ""} { lappend l [expr {abs([dict get $row $s])}] } }
    tcl::mathfunc::max {*}$l
}
# the measured worst magnitude of a row, or "" while any part of it is unmeasured
proc budget::measured {row build set} {
    set e [check::row $row $build $set]
    if {[dict get $e status] eq "none" || [dict get $e cells] eq ""} { return "" }
    set w {}
    foreach c [dict get $e cells] { lassign $c - - lo hi; lappend w [expr {abs($lo)}] [expr {abs($hi)}] }
    tcl::mathfunc::max {*}$w
}
proc budget::eval {expr vname mname} {
    upvar 1 $vname v $mname m
    if {$expr eq "-"} { return "" }
    if {[catch {expr $expr} x]} { return "" }
    return $x
}

proc budget::run {build set {specfile ""} {budgetfile ""}} {
    if {$specfile eq ""} { set specfile [zidal::spec_file] }
    if {$budgetfile eq ""} { set budgetfile [file join $zidal::root spec budget.tsv] }
    set spec {}; foreach r [zidal::read_tsv $specfile] { dict set spec [dict get $r id] $r }
    lassign [budget::model $build $set] ml lines
    array set m $ml
    set out "== Budget (spec/budget.tsv; docs/hand-analysis.md), analysis figures from $build\n"
    append out "[join $lines \n]\n"
    set nfail 0
    set parts [zidal::read_tsv $budgetfile]
    foreach top [dict keys $spec top.*] {
        set tr [dict get $spec $top]
        if {[dict get $tr kind] ne "binding"} continue
            set mine {}; foreach p $parts { if {[dict get $p top] eq $top} { lappend mine $p } }
        if {$mine eq ""} { append out "FAIL budget: $top has no parts\n"; incr nfail; continue }
        set lim [budget::limit $tr]; set u [dict get $tr unit]
        append out [format "\n%s  (brief: %s; limit %s %s, confirmed at milestone 1)\n" $top [dict get $tr brief] [check::limits $tr] $u]
        append out [format "  %-62s %-30s %9s %9s %9s\n" part "block rows" share analysis measured]
        set sum 0.0; set msum 0.0; set mall 1
        foreach p $mine {
            array unset v
            set rows [expr {[dict get $p rows] eq "-" ? {} : [dict get $p rows]}]
            foreach r $rows {
                if {![dict exists $spec $r]} { append out "FAIL budget: $top part names unknown row $r\n"; incr nfail; continue }
                set v($r) [budget::limit [dict get $spec $r]]
            }
            set share [budget::eval [dict get $p share] v m]
            if {$share eq ""} { append out "FAIL budget: $top: share of '[dict get $p part]' does not evaluate\n"; incr nfail; continue }
            set ana [budget::eval [dict get $p analysis] v m]
            # measured: the same share with every row's measured worst
            set meas ""
            if {$rows ne ""} {
                set have 1
                foreach r $rows { set x [budget::measured [dict get $spec $r] $build $set]; if {$x eq ""} { set have 0 } else { set v($r) $x } }
                if {$have} { set meas [budget::eval [dict get $p share] v m] }
            }
            if {$meas eq ""} { set mall 0 } else { set msum [expr {$msum + $meas}] }
            set sum [expr {$sum + $share}]
            append out [format "  %-62s %-30s %9s %9s %9s\n" [string range [dict get $p part] 0 61] \
                [string range [join $rows { }] 0 29] [format %.4g $share] \
                [expr {$ana eq "" ? "-" : [format %.4g $ana]}] [expr {$meas eq "" ? "-" : [format %.4g $meas]}]]
        }
        set verdict [expr {$sum <= $lim*(1+1e-9) ? "OK" : "FAIL"}]
        if {$verdict eq "FAIL"} { incr nfail }
        append out [format "  %-62s %-30s %9s %9s %9s  %s: shares %.4g of %s %s (margin %.3g)\n" "sum" "" [format %.4g $sum] "" \
            [expr {$mall ? [format %.4g $msum] : "-"}] $verdict $sum $lim $u [expr {$lim - $sum}]]
    }
    return [list $out $nfail]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create build [file join $zidal::root build] set short out ""]
    foreach a $argv {
        if {![regexp {^(\w+)=(.*)$} $a -> k v]} { zidal::die "bad argument '$a' (want key=value)" }
        dict set opt $k $v
    }
    zidal::pdk_check
    lassign [budget::run [dict get $opt build] [dict get $opt set]] text nfail
    puts -nonewline $text
    set out [dict get $opt out]
    if {$out eq ""} { set out [file join [dict get $opt build] budget.txt] }
    if {[file isdirectory [dict get $opt build]]} { zidal::write_file $out $text }
    if {$nfail} { puts "FAIL budget: $nfail" ; exit 1 }
    puts "OK   budget: every binding row's parts fit within the brief's limit"
}
