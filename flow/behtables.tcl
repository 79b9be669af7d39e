# flow/behtables.tcl -- the per-corner tables of the behavioural loop model (handover/zidal_tables.vh),
# generated from the project's results and spec limits, never typed by hand (docs/loop-model.md).
#   tclsh flow/behtables.tcl build=<build> ?out=handover/zidal_tables.vh? ?inputs=tests/fixtures/beh/inputs.tsv?
#   tclsh flow/behtables.tcl build=<build> check=1 ?out=...?     regenerate into a temp file, compare
#   tclsh flow/behtables.tcl fixture=tests/fixtures/beh/inputs.tsv ?out=...? ?check=1?
# build=: reads the extracted (pex) results of the built blocks, the spec rows of the parts not built
# yet (spec/spec.tsv) and the corner list (spec/corners.tsv, set short); writes the table and a copy of
# every input value it used (key, value, source) to inputs= so that fixture= regenerates the same file
# without a build.  check=1 writes nothing: it compares with the committed table (numbers within 0.5 %
# or 0.5 ps, text exactly) and exits 1 naming the first difference.  A missing result file or key is an
# error naming it (exit 2), before anything is written.
source [file join [file dirname [info script]] common.tcl]
namespace eval bt {
    variable keys {}        ;# input keys in the order they were read
    variable in             ;# in(key) = {value source}
    array set in {}
}

# ---- inputs -----------------------------------------------------------------------------------
proc bt::put {key value source} {
    variable keys; variable in
    if {![info exists in($key)]} { lappend keys $key }
    set in($key) [list $value $source]
}
proc bt::get {key} {
    variable in
    if {![info exists in($key)]} { zidal::die "behtables: input '$key' missing (fixture incomplete?)" }
    set v [lindex $in($key) 0]
    return $v
}
# a numeric value: every input number passes here
proc bt::num {key} {
    set v [bt::get $key]
    if {![string is double -strict $v]} { zidal::die "behtables: input '$key' is not a number: '$v'" }
    return $v
}

# one key of a result file under the build folder; the source names the file relative to the build
proc bt::result {build rel key inkey} {
    set f [file join $build $rel]
    if {![file readable $f]} { zidal::die "behtables: result file $f missing (run make first)" }
    set r [zidal::read_result $f]
    if {![dict exists $r $key]} { zidal::die "behtables: key '$key' missing in $f" }
    bt::put $inkey [dict get $r $key] "$rel $key"
}

# the key of a result that matches a pattern with one number equal (numerically) to want
proc bt::result_at {build rel pattern want inkey} {
    set f [file join $build $rel]
    if {![file readable $f]} { zidal::die "behtables: result file $f missing (run make first)" }
    set r [zidal::read_result $f]
    foreach k [dict keys $r] {
        if {[regexp $pattern $k -> x] && [string is double -strict $x] && abs($x - $want) < 1e-9} {
            bt::put $inkey [dict get $r $k] "$rel $k"
            return
        }
    }
    zidal::die "behtables: no key matching $pattern at $want in $f"
}

proc bt::from_build {build} {
    set build [file normalize $build]
    if {![file isdirectory $build]} { zidal::die "behtables: build folder $build not found" }
    # corners: the short set of the one corner list
    set cs [zidal::corners "" short]
    bt::put corners [join [lmap c $cs {dict get $c name}] " "] "spec/corners.tsv set short"
    foreach c $cs {
        set n [dict get $c name]
        bt::put $n.model [dict get $c model] "spec/corners.tsv $n model"
        bt::put $n.vddh  [dict get $c vddh]  "spec/corners.tsv $n vddh"
    }
    # the slice, extracted: tap and the per-code delays of both edges at 160 MHz
    foreach c $cs {
        set n [dict get $c name]
        set rel dcdl_slice/runs/delay/$n/pex/result.tsv
        bt::result $build $rel tap@f160e6 $n.tap
        foreach e {r f} {
            for {set k 0} {$k < 4} {incr k} { bt::result $build $rel td$e@c${k}_f160e6 $n.td$e@c$k }
        }
    }
    # the shifter, extracted: delays at the corner's nominal VDDH, 160 MHz
    foreach c $cs {
        set n [dict get $c name]
        set rel lvlshift/runs/clock/$n/pex/result.tsv
        bt::result_at $build $rel {^tpr@vh([0-9.]+)_f160e6$} [dict get $c vddh] $n.ls_tpr
        bt::result_at $build $rel {^tpf@vh([0-9.]+)_f160e6$} [dict get $c vddh] $n.ls_tpf
    }
    # the slice's Monte Carlo, extracted, at the corner(s) its bench header names (the first): the
    # run count, the pooled statistics (cross-checks) and every step of every run, edge and code
    # (the split into per-tap and per-code mismatch, bt::mc_split, needs them one by one)
    set mcc [lindex [zidal::bench_corners [file join $zidal::root blocks dcdl_slice bench mc.spice]] 0]
    bt::put mc.corner $mcc "blocks/dcdl_slice/bench/mc.spice CORNERS"
    set rel dcdl_slice/runs/mc/$mcc/pex/result.tsv
    foreach {k ik} {mc_runs mc.runs step_n mc.step_n step_sigma mc.step_sigma tap_sigma mc.tap_sigma} {
        bt::result $build $rel $k $ik
    }
    set nr [bt::num mc.runs]
    if {![string is integer -strict $nr] || $nr < 3} { zidal::die "behtables: mc_runs '$nr' in $build/$rel (want an integer >= 3)" }
    set r [zidal::read_result [file join $build $rel]]
    for {set i 1} {$i <= 6 * $nr} {incr i} {
        if {![dict exists $r step@mc$i]} { zidal::die "behtables: key 'step@mc$i' missing in [file join $build $rel]" }
        bt::put mc.step@mc$i [dict get $r step@mc$i] "$rel step@mc$i"
    }
    # the parts not built yet: their spec rows' limits
    set spec [zidal::read_tsv [zidal::spec_file]]
    foreach {id side} {line.sel max ddcc.ins max out.delay max out.pwchg max det.path_skew max
                       det.dff_window max det.pd_offset max rep.err max rep.err_mc max line.fine_range min} {
        set row {}
        foreach r $spec { if {[dict get $r id] eq $id} { set row $r } }
        if {$row eq ""} { zidal::die "behtables: spec row $id missing in spec/spec.tsv" }
        if {[dict get $row $side] eq ""} { zidal::die "behtables: spec row $id has no $side limit" }
        bt::put spec.$id.$side [dict get $row $side] "spec/spec.tsv $id $side"
        bt::put spec.$id.unit  [dict get $row unit]  "spec/spec.tsv $id unit"
    }
}

proc bt::from_fixture {file} {
    if {![file readable $file]} { zidal::die "behtables: fixture $file not found" }
    foreach r [zidal::read_tsv $file] {
        foreach h {key value source} {
            if {![dict exists $r $h]} { zidal::die "behtables: fixture $file has no '$h' column" }
        }
        bt::put [dict get $r key] [dict get $r value] [dict get $r source]
    }
}

# a spec limit in ps (ns rows x 1000), or in % for % rows
proc bt::limit {id side want} {
    set u [bt::get spec.$id.unit]
    set v [bt::num spec.$id.$side]
    switch -- $u {
        ns { set v [expr {$v * 1000.0}]; set u ps }
        ps - % {}
        default { zidal::die "behtables: spec row $id has unit '$u' (want ns, ps or %)" }
    }
    if {$u ne $want} { zidal::die "behtables: spec row $id is in $u, want $want" }
    return $v
}

# ---- the line's mismatch: a per-tap part that accumulates and a per-code part that does not -----
# Derivation (the slice's Monte Carlo, blocks/dcdl_slice/bench/mc.spice and mc.measure.tcl):
#   The bench runs the extracted slice R times (mc_runs; device mismatch, one draw per run) and, in
#   each run, measures at every code k = 0..3 the delay of a rising and of a falling edge from IN
#   (behind the bench's two driver inverters) to OUT, both at VDD/2: tdr@mc<r>_c<k>, tdf@mc<r>_c<k>
#   (meas.txt).  The measure script writes
#     step@mc<i> = td<e>@mc<r>_c<k+1> - td<e>@mc<r>_c<k>,  i = 6(r-1) + 3[e = f] + k + 1, k = 0..2,
#                  runs in numeric order (rise first, then fall): every step of every run, edge, code;
#     step_sigma = the sample SD (n - 1) of all 6R steps pooled over edge and code;
#     tap@mc<r>  = ((tdr_c3 - tdr_c0) + (tdf_c3 - tdf_c0)) / 6 (the run's mean step), tap_sigma its SD.
#   The slice (blocks/dcdl_slice/README.md): a chain of taps; code k takes tap k's isolated copy
#   through its own selector path (nor2, einvn) onto the shared node SN and the output buffer.  So,
#   per run and edge e, d_e(k) = d0_e + sum over i < k of (t_i + a_e,i) + s_e,k, with
#     a_e,i  the mismatch of tap i (sigma_a): it accumulates along the line;
#     s_e,k  the mismatch of code k's selector path (sigma_s,e): it does not accumulate;
#     d0_e   what every code shares (the first tap, SN, the output buffer): in no step.
#   A step x_e,k = t_k + a_e,k + s_e,k+1 - s_e,k, hence, over the runs (C_e = the steps' 3 x 3 sample
#   covariance of edge e):
#     V_e = mean of C_e's diagonal        = var(x_k)             = sigma_a^2 + 2 sigma_s,e^2
#     A_e = mean of C_e[0,1] and C_e[1,2] = cov(x_k, x_k+1)      = -sigma_s,e^2
#     N_e = C_e[0,2]                      = cov(x_0, x_2)        = 0
#     U_e = sum of C_e                    = var(d_e(3) - d_e(0)) = 3 sigma_a^2 + 2 sigma_s,e^2
#   The pooled keys alone do not separate the three sigmas: step_sigma^2 ~ sigma_a^2 + sigma_s,r^2 +
#   sigma_s,f^2 and tap_sigma^2 = (6 sigma_a^2 + 2 sigma_s,r^2 + 2 sigma_s,f^2)/36 give sigma_a and only
#   the sum of the selector parts, and step_sigma as the per-tap sigma (the earlier table) counts the
#   selector's error twice per tap and accumulates it.  The per-run steps do separate them, per edge:
#   the selector makes neighbouring steps anti-correlated (A_e), the taps make the variance grow with
#   the number of taps (U_e - V_e).  sigma_a is taken as one value for both edges: a rising edge passes
#   the nfet of a tap's first inverter and the pfet of its second, a falling edge the other two, of
#   the same sizes (README), so the same sigma and independent draws (the runs' rise and fall
#   accumulations are uncorrelated, r ~ 0.1).  Two unbiased estimators of sigma_a^2:
#     a1 = mean over e of (V_e + 2 A_e)        (the anti-correlation removed from the step variance)
#     a2 = mean over e of (U_e - V_e) / 2      (the growth over three taps) = a1 + mean N_e
#   They differ by the non-adjacent covariance, zero in the model: sampling noise.  With R = 30 the
#   split is loose: at tt pex (30 runs) the rising edge separates the two (sigma_a ~ 4 ps, 95 %
#   about 1.7-6.3; sigma_s,r ~ 4 ps), the falling edge fixes sigma_s,f ~ 10 ps (A_f ~ -100 ps^2) but
#   not its own sigma_a (a1's term ~ 0, a2's ~ 4 ps; 95 % 0-7.5); a likelihood fit of this model to
#   the steps of both edges, done by hand, gives a shared sigma_a of 4.0 ps, 95 % about 1.5-5.9 ps.
#   So the split is chosen the conservative way for the comparison with Ver.1 (beh/ver1.v), i.e. the
#   one that does not favour the design: sigma_a^2 = max(0, min(a1, a2)) and sigma_s,e^2 =
#   max(0, (V_e - sigma_a^2)/2), which keeps each edge's measured step variance.  Why the smaller
#   per-tap part is the conservative one: at lock the design's duty error carries half the line's
#   rise-fall difference at its code c (~ T/2 in taps), variance c sigma_a^2/2 + (sigma_s,r^2 +
#   sigma_s,f^2)/4; Ver.1's carries line B's rising delay at C/2 ~ c less half of line A's at C ~ 2c
#   and the code-0 delays its compensation uses, variance ~ 1.5 c sigma_a^2 + 1.56 sigma_s,r^2 +
#   0.31 sigma_s,f^2.  Ver.1's excess, c sigma_a^2 + 1.31 sigma_s,r^2 + 0.06 sigma_s,f^2, falls when
#   variance moves from sigma_a^2 to the sigma_s,e^2 at fixed V_e (by c - 0.69 per ps^2, c >= 1), and
#   so does the ratio of the two.
#   The model draws a_e,i per tap and edge (TAP_SIGMA, cumulative in the per-code delay tables) and
#   s_e,k per code and edge (SEL_SIGMA_R/F, added to code k's entry only), every corner's sigmas
#   scaled by TAP(corner)/TAP(Monte Carlo corner).
# Returns a dict: sa, sr, sf (ps), a1, a2 (ps^2), V_r V_f A_r A_f N_r N_f U_r U_f (ps^2).
proc bt::mc_split {} {
    set nr [bt::num mc.runs]
    if {![string is integer -strict $nr] || $nr < 3} { zidal::die "behtables: mc.runs '$nr' (want an integer >= 3)" }
    if {[bt::num mc.step_n] != 6 * $nr} {
        zidal::die "behtables: step_n [bt::get mc.step_n] is not 6 x mc_runs ($nr): not 3 steps per run and edge"
    }
    # x(e,k) = the list of step c_k -> c_k+1 of edge e over the runs
    set all {}; set taps {}
    for {set r 0} {$r < $nr} {incr r} {
        set sum 0.0
        foreach e {r f} eo {0 3} {
            for {set k 0} {$k < 3} {incr k} {
                set x [bt::num mc.step@mc[expr {6 * $r + $eo + $k + 1}]]
                lappend xs($e,$k) $x; lappend all $x
                set sum [expr {$sum + $x}]
            }
        }
        lappend taps [expr {$sum / 6.0}]
    }
    # cross-check against the measure script's own statistics: step_sigma (all steps) and tap_sigma
    # (the steps grouped by run); the order inside a run (rise c0..c2, then fall) is the script's
    foreach {what l key} [list step $all mc.step_sigma tap $taps mc.tap_sigma] {
        set s [bt::sd $l]; set want [bt::num $key]
        if {abs($s - $want) > 0.001 * $want + 0.001} {
            zidal::die "behtables: the steps step@mc<i> give ${what}_sigma [format %.4f $s], the result file $want: not in the measure script's order (run, edge, code)"
        }
    }
    set d {}
    set a1 0.0; set a2 0.0
    foreach e {r f} {
        for {set j 0} {$j < 3} {incr j} { for {set k 0} {$k < 3} {incr k} { set c($j,$k) [bt::cov $xs($e,$j) $xs($e,$k)] } }
        set V [expr {($c(0,0) + $c(1,1) + $c(2,2)) / 3.0}]
        set A [expr {($c(0,1) + $c(1,2)) / 2.0}]
        set N $c(0,2)
        set U 0.0; foreach j {0 1 2} { foreach k {0 1 2} { set U [expr {$U + $c($j,$k)}] } }
        dict set d V_$e $V; dict set d A_$e $A; dict set d N_$e $N; dict set d U_$e $U
        set a1 [expr {$a1 + ($V + 2.0 * $A) / 2.0}]
        set a2 [expr {$a2 + ($U - $V) / 4.0}]
    }
    set sa2 [expr {max(0.0, min($a1, $a2))}]
    dict set d a1 $a1; dict set d a2 $a2
    dict set d sa [expr {sqrt($sa2)}]
    foreach e {r f} { dict set d s$e [expr {sqrt(max(0.0, ([dict get $d V_$e] - $sa2) / 2.0))}] }
    return $d
}
proc bt::mean {l} { expr {[tcl::mathop::+ {*}$l] / double([llength $l])} }
proc bt::cov {x y} {
    set mx [bt::mean $x]; set my [bt::mean $y]; set s 0.0
    foreach a $x b $y { set s [expr {$s + ($a - $mx) * ($b - $my)}] }
    expr {$s / ([llength $x] - 1)}
}
proc bt::sd {l} { expr {sqrt([bt::cov $l $l])} }

# ---- the table ----------------------------------------------------------------------------------
proc bt::f {x} { format %.3f $x }

proc bt::generate {} {
    variable keys; variable in
    set cs [bt::get corners]
    if {[llength $cs] == 0} { zidal::die "behtables: no corners" }
    # the typical corner: the first of the set on the tt model; the slowest: the largest tap
    set typ ""; set slow ""; set tmax -1
    foreach n $cs {
        if {$typ eq "" && [bt::get $n.model] eq "tt"} { set typ $n }
        set t [bt::num $n.tap]
        if {$t > $tmax} { set tmax $t; set slow $n }
    }
    if {$typ eq ""} { zidal::die "behtables: no corner on the tt model in the set ($cs)" }
    set mcc [bt::get mc.corner]
    if {$mcc ni $cs} { zidal::die "behtables: the Monte Carlo corner $mcc is not in the set ($cs)" }
    set tap_mc [bt::num $mcc.tap]
    set mcs [bt::mc_split]
    set mcsrc "[file dirname [lindex $in(mc.step_sigma) 1]] step@mc<i>"

    # name -> per-corner {value comment}
    set names {TAP TAP_SIGMA SEL_SIGMA_R SEL_SIGMA_F DCDL_SR0 DCDL_SR1 DCDL_SR2 DCDL_SR3 DCDL_SF0 DCDL_SF1 DCDL_SF2 DCDL_SF3
               LINE_INS0 LINE_SEL FINE DDCC_INS OUT_TPD OUT_PWCHG LS_TPR LS_TPF XREF_SKEW
               DFF_WIN SA_SIGMA SA_DZ REP_ERR REP_SIGMA}
    foreach n $cs {
        set tap [bt::num $n.tap]
        set sc [expr {$tap / $tmax}]
        set src [lindex $in($n.tap) 1]
        set v($n,TAP) [list $tap "mean tap of both edges, slice pex: $src"]
        set v($n,TAP_SIGMA) [list [expr {[dict get $mcs sa] * $tap / $tap_mc}] \
            "per tap and edge, accumulates: sigma_a ([format %.3f [dict get $mcs sa]], $mcsrc) x TAP($n)/TAP($mcc)"]
        set v($n,SEL_SIGMA_R) [list [expr {[dict get $mcs sr] * $tap / $tap_mc}] \
            "per code, rising edge, selector: sigma_s,r ([format %.3f [dict get $mcs sr]], $mcsrc) x TAP($n)/TAP($mcc)"]
        set v($n,SEL_SIGMA_F) [list [expr {[dict get $mcs sf] * $tap / $tap_mc}] \
            "per code, falling edge, selector: sigma_s,f ([format %.3f [dict get $mcs sf]], $mcsrc) x TAP($n)/TAP($mcc)"]
        foreach e {r f} E {R F} {
            set d {}
            for {set k 0} {$k < 4} {incr k} { lappend d [bt::num $n.td$e@c$k] }
            for {set k 0} {$k < 3} {incr k} {
                set v($n,DCDL_S$E$k) [list [expr {[lindex $d [expr {$k+1}]] - [lindex $d $k]}] \
                    "step c$k->c[expr {$k+1}], td$e@c[expr {$k+1}] - td$e@c$k, [file dirname $src]"]
            }
            set v($n,DCDL_S${E}3) [list [expr {([lindex $d 3] - [lindex $d 0]) / 3.0}] \
                "slice boundary step (not measured): the edge's mean step (td$e@c3 - td$e@c0)/3"]
        }
        set v($n,LINE_INS0) [list [expr {1.5 * $tap}] "1.5 x TAP: Y's code-0 delay minus X_ref's (a tap + X's inverter, s2)"]
        set v($n,LINE_SEL) [list [expr {[bt::limit line.sel max ps] * $sc}] \
            "spec line.sel max x TAP($n)/TAP($slow) (slowest corner)"]
        set v($n,FINE) [list [expr {$tap * [bt::limit line.fine_range min %] / 100.0 / 8.0}] \
            "TAP x spec line.fine_range min / 100 / 8"]
        set v($n,DDCC_INS) [list [expr {[bt::limit ddcc.ins max ps] * $sc}] \
            "spec ddcc.ins max x TAP($n)/TAP($slow)"]
        set v($n,OUT_TPD) [list [expr {[bt::limit out.delay max ps] * $sc}] \
            "spec out.delay max x TAP($n)/TAP($slow)"]
        set v($n,OUT_PWCHG) [list [bt::limit out.pwchg max ps] "spec out.pwchg max"]
        set v($n,LS_TPR) [list [bt::num $n.ls_tpr] "shifter pex at VDDH [bt::get $n.vddh] V: [lindex $in($n.ls_tpr) 1]"]
        set v($n,LS_TPF) [list [bt::num $n.ls_tpf] "shifter pex at VDDH [bt::get $n.vddh] V: [lindex $in($n.ls_tpf) 1]"]
        set v($n,XREF_SKEW) [list [bt::limit det.path_skew max ps] "spec det.path_skew max"]
        set v($n,DFF_WIN) [list [bt::limit det.dff_window max ps] "spec det.dff_window max"]
        set sa [expr {[bt::limit det.pd_offset max ps] / 3.0}]
        set v($n,SA_SIGMA) [list $sa "spec det.pd_offset max / 3"]
        set v($n,SA_DZ) [list $sa "= SA_SIGMA (total width of the random zone)"]
        set m [bt::get $n.model]
        set sign [expr {$m eq "ss" ? 1 : $m eq "ff" ? -1 : 0}]
        set v($n,REP_ERR) [list [expr {$sign * [bt::limit rep.err max ps]}] \
            "[expr {$sign > 0 ? "+" : $sign < 0 ? "-" : "0 x "}]spec rep.err max (model $m)"]
        set v($n,REP_SIGMA) [list [expr {([bt::limit rep.err_mc max ps] - [bt::limit rep.err max ps]) / 3.0}] \
            "(spec rep.err_mc max - rep.err max) / 3"]
    }
    # PREMOVE, printed for the summary (zidal.v computes it from the TYP_ values)
    set pm [expr {([lindex $v($typ,DDCC_INS) 0] + [lindex $v($typ,LINE_SEL) 0] + [lindex $v($typ,OUT_TPD) 0]
                   + [lindex $v($typ,LS_TPR) 0]) / [lindex $v($typ,TAP) 0]}]

    # sources: every result file and spec row used
    set files {}; set rows {}
    foreach k $keys {
        set s [lindex $in($k) 1]
        if {[regexp {^spec/spec.tsv (\S+) (\S+)$} $s -> id side]} {
            if {$side ne "unit" && "$id $side" ni $rows} { lappend rows "$id $side" }
        } elseif {[regexp {^(\S+/result\.tsv) } $s -> f]} {
            if {$f ni $files} { lappend files $f }
        }
    }
    set t ""
    append t "// handover/zidal_tables.vh -- GENERATED by flow/behtables.tcl, do not edit.\n"
    append t "// Per-corner tables of the behavioural loop model (docs/loop-model.md). Included inside each\n"
    append t "// model module, which has a parameter CORNER; an unknown CORNER stops the simulation at time 0.\n"
    append t "// Times in ps. Inputs: tests/fixtures/beh/inputs.tsv (key, value, source).\n"
    append t "// Result files used (under the build folder):\n"
    foreach f $files { append t "//   $f\n" }
    append t "// Spec rows used (spec/spec.tsv, the parts not built yet):\n"
    foreach r $rows { append t "//   $r\n" }
    append t "// Corners: spec/corners.tsv set short ([join $cs {, }]); typical corner $typ, slowest (largest tap) $slow,\n"
    append t "// Monte Carlo corner $mcc.  The line's per-code delay: DCDL_D<e>(k) = LINE_SEL + LINE_INS0 +\n"
    append t "// sum over i < k of DCDL_S<e>\[i mod 4\] (the slice's step pattern repeated over 255 taps).\n"
    append t "// Mismatch (MC = 1; flow/behtables.tcl, bt::mc_split): one draw per tap and edge, sigma TAP_SIGMA,\n"
    append t "// accumulated along the line (and the DDCC), and one draw per code and edge, sigma SEL_SIGMA_R/F,\n"
    append t "// added to that code's delay only (its selector path).  From the slice's Monte Carlo at $mcc pex\n"
    append t "// ([bt::num mc.runs] runs, steps of codes 0..3 per run and edge; ps^2): step variance V_r [format %.2f [dict get $mcs V_r]], V_f [format %.2f [dict get $mcs V_f]];\n"
    append t "// adjacent-step covariance A_r [format %.2f [dict get $mcs A_r]], A_f [format %.2f [dict get $mcs A_f]]; non-adjacent N_r [format %.2f [dict get $mcs N_r]], N_f [format %.2f [dict get $mcs N_f]];\n"
    append t "// three-step variance U_r [format %.2f [dict get $mcs U_r]], U_f [format %.2f [dict get $mcs U_f]].  sigma_a^2 = max(0, min(a1, a2)),\n"
    append t "// a1 = mean(V_e + 2 A_e) = [format %.2f [dict get $mcs a1]], a2 = mean(U_e - V_e)/2 = [format %.2f [dict get $mcs a2]] (the conservative split for the\n"
    append t "// comparison with Ver.1); sigma_s,e^2 = max(0, (V_e - sigma_a^2)/2).\n"
    append t "// PREMOVE at $typ: (DDCC_INS + LINE_SEL + OUT_TPD + LS_TPR) / TAP = [format %.3f $pm] -> [expr {round($pm)}]\n"
    append t "\n"
    set i 0; set sel ""
    foreach n $cs {
        append sel [expr {$i == 0 ? "" : " : "}] "(CORNER == \"$n\") ? $i"
        incr i
    }
    append t "localparam ZT_KNOWN = \"[join $cs {, }]\";\n"
    append t "localparam integer ZT_CI = $sel : -1;\n"
    append t "initial if (ZT_CI < 0) \$fatal(1, \"zidal: unknown CORNER \\\"%0s\\\" (known corners: %0s)\", CORNER, ZT_KNOWN);\n"
    foreach n $cs {
        append t "\n// ---- corner $n (model [bt::get $n.model], VDDH [bt::get $n.vddh] V)\n"
        foreach nm $names {
            lassign $v($n,$nm) x c
            append t [format "localparam real %-16s = %10s;  // %s\n" ${nm}_$n [bt::f $x] $c]
        }
    }
    append t "\n// ---- the selected corner (an unknown one falls back to the first; the initial above stops it)\n"
    foreach nm $names {
        # nested conditionals, the first corner last
        set e ${nm}_[lindex $cs 0]
        for {set j 1} {$j < [llength $cs]} {incr j} { set e "(ZT_CI == $j) ? ${nm}_[lindex $cs $j] : $e" }
        append t [format "localparam real %-10s = %s;\n" $nm $e]
    }
    append t "\n// ---- the typical corner ($typ): design constants (PREMOVE)\n"
    foreach nm {TAP DDCC_INS LINE_SEL OUT_TPD LS_TPR} {
        append t [format "localparam real TYP_%-9s = %s;\n" $nm ${nm}_$typ]
    }
    set summary {}
    foreach n $cs {
        set l "$n:"
        foreach nm $names { append l " $nm=[bt::f [lindex $v($n,$nm) 0]]" }
        lappend summary $l
    }
    lappend summary "PREMOVE ($typ) = [format %.3f $pm] -> [expr {round($pm)}]"
    return [list $t $summary]
}

proc bt::inputs_text {} {
    variable keys; variable in
    set t "# Inputs of flow/behtables.tcl (written by it from the build): key, value, source (a result file under\n"
    append t "# the build folder and its key, or a spec row).  tclsh flow/behtables.tcl fixture=<this file> regenerates\n"
    append t "# handover/zidal_tables.vh without a build.\n"
    append t "key\tvalue\tsource\n"
    foreach k $keys { append t "$k\t[lindex $in($k) 0]\t[lindex $in($k) 1]\n" }
    return $t
}

# compare two tables: text tokens exactly, numbers within 0.5 % or 0.5 ps; "" when equal
proc bt::compare {new old} {
    set nl [split $new \n]; set ol [split $old \n]
    if {[llength $nl] != [llength $ol]} {
        return "line count [llength $nl] generated vs [llength $ol] committed"
    }
    set i 0
    foreach a $nl b $ol {
        incr i
        # numbers (with a decimal point) become tokens of their own; Tcl's alternation is
        # leftmost-longest, so they are split out first
        set ta [regexp -all -inline {\S+} [regsub -all {[-+]?[0-9]+\.[0-9]+} $a { & }]]
        set tb [regexp -all -inline {\S+} [regsub -all {[-+]?[0-9]+\.[0-9]+} $b { & }]]
        if {[llength $ta] != [llength $tb]} { return "line $i: generated '$a' vs committed '$b'" }
        foreach x $ta y $tb {
            if {[string is double -strict $x] && [string is double -strict $y]} {
                if {abs($x - $y) > 0.5 && abs($x - $y) > 0.005 * max(abs($x), abs($y))} {
                    return "line $i: $x (generated) vs $y (committed): '[string trim $b]'"
                }
            } elseif {$x ne $y} {
                return "line $i: '$x' (generated) vs '$y' (committed): '[string trim $b]'"
            }
        }
    }
    return ""
}

# ---- main ---------------------------------------------------------------------------------------
set opt [dict create build "" out [file join $zidal::root handover zidal_tables.vh] check 0 fixture "" \
             inputs [file join $zidal::root tests fixtures beh inputs.tsv]]
foreach a $argv {
    if {![regexp {^(\w+)=(.*)$} $a -> k x] || ![dict exists $opt $k]} {
        zidal::die "behtables: bad argument '$a' (want build=, out=, check=1, fixture=, inputs=)"
    }
    dict set opt $k $x
}
set build [dict get $opt build]; set fixture [dict get $opt fixture]
if {($build eq "") == ($fixture eq "")} { zidal::die "behtables: give build=<folder> or fixture=<inputs.tsv> (one of them)" }
if {$fixture ne ""} { bt::from_fixture $fixture } else { bt::from_build $build }
lassign [bt::generate] text summary
set out [dict get $opt out]
if {[dict get $opt check]} {
    if {![file readable $out]} { puts "FAIL behtables: no committed table $out"; exit 1 }
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] behtables.[pid].vh]
    zidal::write_file $tmp $text
    set d [bt::compare [zidal::read_file $tmp] [zidal::read_file $out]]
    file delete $tmp
    if {$d ne ""} { puts "FAIL behtables: $out is not current: $d"; exit 1 }
    puts "OK   behtables: $out is current"
    exit 0
}
zidal::write_file $out $text
if {$fixture eq ""} { zidal::write_file [dict get $opt inputs] [bt::inputs_text] }
foreach l $summary { puts $l }
puts "OK   behtables: wrote $out[expr {$fixture eq "" ? " and [dict get $opt inputs]" : ""}]"
