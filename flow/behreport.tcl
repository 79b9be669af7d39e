# flow/behreport.tcl -- the behavioural loop model's results as tables a designer reads (view beh):
# the duty- and phase-error grids (input duty x frequency, per corner), lock and relock cycles, the
# harmonic sweep and bad-input verdicts, the Monte Carlo 3-sigma bounds, the two baselines and the
# synthesized controller.  Reads the result files flow/behmeasure.tcl wrote (the bench's own
# monitor; flow/xcheck.tcl compares them with the independent reader).
#   tclsh flow/behreport.tcl ?build=build? ?out=<build>/beh/report.txt?
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] behpoints.tcl]

set opt [dict create build [file join $zidal::root build] out ""]
foreach a $argv {
    if {![regexp {^(\w+)=(.*)$} $a -> k v]} { zidal::die "behreport: bad argument '$a'" }
    dict set opt $k $v
}
set build [file normalize [dict get $opt build]]
if {![file exists [file join $zidal::root handover zidal.v]]} { puts "(no behavioural model: handover/zidal.v)"; exit 0 }

proc res {build blk bench c} {
    set f [file join $build $blk runs $bench $c beh result.tsv]
    if {![file readable $f]} { zidal::die "behreport: no $f (run make first)" }
    zidal::read_result $f
}
proc get {d k {fmt %.2f}} { expr {[dict exists $d $k] ? ([string is double -strict [dict get $d $k]] ? [format $fmt [dict get $d $k]] : [dict get $d $k]) : "-"} }

set freqs [behpoints::cond beh_freq]; set duties [behpoints::cond beh_duty]
set out "== Behavioural loop model (view beh; docs/loop-model.md), the bench's own monitor\n"
foreach c [behpoints::corners] {
    set lock [res $build top lock $c]; set rel [res $build top relock $c]
    set cl [res $build ctrl lock $c]
    foreach {title d key fmt} [list "duty error % (limit +-2)" $lock duty_err %.2f "phase error % (limit +-2)" $lock phase_err %.2f \
                                  "first lock, input cycles (limit 64)" $lock lock_cycles %.0f "relock, input cycles (limit 16; ctrl.relock_nodrift 6)" $rel relock_cycles %.0f] {
        append out "\n$c: $title; rows MHz, columns input duty %\n"
        append out [format "  %5s" MHz]; foreach du $duties { append out [format " %6s" $du] }; append out "\n"
        foreach f $freqs {
            append out [format "  %5s" $f]
            foreach du $duties { append out [format " %6s" [get $d $key@f${f}_d$du $fmt]] }
            append out "\n"
        }
    }
    # stage cycles: worst over the grid
    set w {}
    foreach k {wake_cycles dll_cycles dcc_cycles phase_cycles lock_drops window_viol} {
        set m 0; dict for {kk v} $cl { if {[string match $k@f* $kk]} { set m [expr {max($m, $v)}] } }
        lappend w "$k $m"
    }
    append out "$c: worst over the grid: [join $w {, }]\n"
    set h [res $build ctrl harmonic $c]
    set nh 0; set nn 0; set dm 0
    dict for {k v} $h {
        if {[string match harmonic_locks@* $k]} { incr nn; incr nh [expr {$v > 0}] }
        if {[string match dmax_T@* $k]} { set dm [expr {max($dm, $v)}] }
    }
    append out [format "%s: harmonic sweep: %d runs (%d frequencies x %d duties x %d starting phases), %d harmonic locks, longest probe %.3f periods\n" \
        $c $nn [llength [behpoints::cond beh_harm_freq]] [llength [behpoints::cond beh_harm_duty]] [llength [behpoints::cond beh_harm_phase]] $nh $dm]
    set b [res $build ctrl badin $c]
    set v {}
    foreach cs [behpoints::cond beh_badin] {
        lappend v "$cs: [expr {[get $b false_locks@$cs %.0f] == 0 ? "no false lock" : "[get $b false_locks@$cs %.0f] FALSE-LOCK periods"}], [expr {[get $b notrecovered@$cs %.0f] == 0 ? "recovered" : "NOT RECOVERED"}]"
    }
    append out "$c: bad inputs (then [join [behpoints::cond beh_badin_point] { MHz, }] %): [join $v {; }]\n"
    set mc {}
    dict for {k x} $lock { if {[string match duty_err@mc3s_* $k] || [string match phase_err@mc3s_* $k]} { lappend mc [list $k $x] } }
    if {$mc ne ""} {
        append out "$c: Monte Carlo (mismatch), mean -/+ 3 sigma, %:\n"
        foreach f [behpoints::cond beh_mc_freq] {
            foreach du [behpoints::cond beh_mc_duty] {
                set p mc_f${f}_d$du
                append out [format "    %3s MHz %2s %%: duty %6s .. %6s   phase %6s .. %6s   lock <= %s cycles\n" $f $du \
                    [get $lock duty_err@mc3s_lo_$p] [get $lock duty_err@mc3s_hi_$p] [get $lock phase_err@mc3s_lo_$p] [get $lock phase_err@mc3s_hi_$p] [get $lock lock_cycles@mcmax_$p %.0f]]
            }
        }
    }
    set bl [res $build ctrl baseline $c]
    append out [format "%s: baselines: worst DLL first lock %s cycles (MVSAR) vs %s (counter only): ratio %s; duty 3-sigma %s %% (this corrector) vs %s %% (Ver.1 half line): ratio %s\n" \
        $c [get $bl dll_worst %.0f] [get $bl counter_dll_worst %.0f] [get $bl search_ratio %.3f] [get $bl duty3s_design] [get $bl duty3s_ver1] [get $bl ver1_ratio %.2f]]
}
set sf [file join $build ctrl synth result.tsv]
if {[file readable $sf]} {
    set s [zidal::read_result $sf]
    append out [format "\ncontroller RTL (blocks/ctrl/ctrl.v) in sky130_fd_sc_hd (Yosys, %s): %d cells, %d flops, %.0f um2 of cells; leakage %.2f uA at ss 100 C (ctrl.istat share 0.9 uA)\n" \
        [dict get $s liberty_corner] [dict get $s cells] [dict get $s flops] [dict get $s area] [dict get $s leak_ss100]]
}
puts -nonewline $out
set of [dict get $opt out]
if {$of eq ""} { set of [file join $build beh report.txt] }
zidal::write_file $of $out
