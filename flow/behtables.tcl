# flow/behtables.tcl -- the per-corner tables of the behavioural loop model (handover/zidal_tables.vh),
# generated from the project's results and spec limits, never edited (docs/loop-model.md).
#   tclsh flow/behtables.tcl build=<build> ?out=handover/zidal_tables.vh? ?inputs=tests/fixtures/beh/inputs.tsv?
#   tclsh flow/behtables.tcl build=<build> check=1 ?out=...?     regenerate into a temp file, compare
#   tclsh flow/behtables.tcl fixture=tests/fixtures/beh/inputs.tsv ?out=...? ?check=1?
# build=: reads the results of the 8-bit line (blocks/dcdl: its delay bench, extracted, at every corner
# of the short set; its Monte Carlo, schematic, at the corner its bench names), of the level shifter
# (extracted), the spec rows of the parts not built yet (spec/spec.tsv) and the corner list
# (spec/corners.tsv, set short); writes the table and a copy of every input value it used (key, value,
# source) to inputs= so that fixture= regenerates the same file without a build.  check=1 writes
# nothing: it compares with the committed table (numbers within 0.5 % or 0.5 ps, text exactly) and exits
# 1 naming the first difference.  A missing result file or key is an error naming it (exit 2), before
# anything is written.
# Sourced (not run) it only defines the procs.
source [file join [file dirname [info script]] common.tcl]
namespace eval bt {
    variable keys {}        ;# input keys in the order they were read
    variable in             ;# in(key) = {value source}
    array set in {}
    variable rcache         ;# rcache(file) = the result file's dict
    array set rcache {}
    # the view of the line's Monte Carlo: CI runs it on the schematic only (make mc adds the extracted
    # view; the table does not follow it, so it is the same after make and make mc)
    variable mcview sch
    # the codes the line's delay bench always measures (with code_lock - 1 .. code_lock + 1)
    variable fixed_codes {0 1 127 128 255}   ;# 15, 16: the delay bench's long set (read when there)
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
    return [lindex $in($key) 0]
}
proc bt::src {key} { variable in; lindex $in($key) 1 }
# a numeric value: every input number passes here
proc bt::num {key} {
    set v [bt::get $key]
    if {![string is double -strict $v]} { zidal::die "behtables: input '$key' is not a number: '$v'" }
    return $v
}

# a result file under the build folder (read once)
proc bt::rfile {build rel} {
    variable rcache
    set f [file join $build $rel]
    if {![info exists rcache($f)]} {
        if {![file readable $f]} { zidal::die "behtables: result file $f missing (run make first)" }
        set rcache($f) [zidal::read_result $f]
    }
    return $rcache($f)
}
# one key of a result file; the source names the file relative to the build
proc bt::result {build rel key inkey} {
    set r [bt::rfile $build $rel]
    if {![dict exists $r $key]} { zidal::die "behtables: key '$key' missing in [file join $build $rel]" }
    bt::put $inkey [dict get $r $key] "$rel $key"
}

# the key of a result that matches a pattern with one number equal (numerically) to want
proc bt::result_at {build rel pattern want inkey} {
    set r [bt::rfile $build $rel]
    foreach k [dict keys $r] {
        if {[regexp $pattern $k -> x] && [string is double -strict $x] && abs($x - $want) < 1e-9} {
            bt::put $inkey [dict get $r $k] "$rel $k"
            return
        }
    }
    zidal::die "behtables: no key matching $pattern at $want in [file join $build $rel]"
}

# the codes the delay bench must have measured, given its lock code
proc bt::required_codes {cl} {
    variable fixed_codes
    set c $fixed_codes
    foreach k [list [expr {$cl - 1}] $cl [expr {$cl + 1}]] { if {$k >= 0 && $k <= 255 && $k ni $c} { lappend c $k } }
    lsort -integer $c
}

proc bt::from_build {build} {
    variable mcview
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
    # the line, extracted: the delay bench's figures, its per-code delays at the measured codes, the
    # tap-node delays of all 256 taps and the fine steps (the schematic's only where a '* VIEWS:' line
    # kept the extracted run out of the set; each input's source says which)
    set dtmpl [file join $zidal::root blocks dcdl bench delay.spice]
    foreach c $cs {
        set n [dict get $c name]
        lassign [zidal::bench_views $dtmpl 1 short $n] dv
        set rel dcdl/runs/delay/$n/[expr {"pex" in $dv ? "pex" : "sch"}]/result.tsv
        foreach {k ik} {tap tap sel_delay@r sel@r sel_delay@f sel@f ins@r ins@r ins@f ins@f code_lock code_lock xpw xpw} {
            bt::result $build $rel $k $n.$ik
        }
        set cl [bt::num $n.code_lock]
        if {![string is integer -strict $cl] || $cl < 0 || $cl > 255} {
            zidal::die "behtables: code_lock '$cl' in [file join $build $rel] (want an integer 0..255)"
        }
        # every code measured: the required ones, and any other the list of the run holds
        set codes [bt::required_codes $cl]
        foreach k [dict keys [bt::rfile $build $rel]] {
            if {[regexp {^td[rf]@c(\d+)$} $k -> x] && $x <= 255 && [scan $x %d] ni $codes} { lappend codes [scan $x %d] }
        }
        foreach k [lsort -integer $codes] {
            foreach key [list tdr@c$k tdf@c$k pwchg@c$k] { bt::result $build $rel $key $n.$key }
        }
        for {set j 0} {$j < 256} {incr j} {
            foreach e {r f} { bt::result $build $rel tt$e@t$j $n.tt$e@t$j }
        }
        for {set j 0} {$j < 7} {incr j} {
            foreach e {r f} { bt::result $build $rel fine_step@f${j}_$e $n.fine_step@f${j}_$e }
        }
    }
    # the shifter, extracted: delays at the corner's nominal VDDH, 160 MHz
    foreach c $cs {
        set n [dict get $c name]
        set rel lvlshift/runs/clock/$n/pex/result.tsv
        bt::result_at $build $rel {^tpr@vh([0-9.]+)_f160e6$} [dict get $c vddh] $n.ls_tpr
        bt::result_at $build $rel {^tpf@vh([0-9.]+)_f160e6$} [dict get $c vddh] $n.ls_tpf
    }
    # the line's Monte Carlo at the corner its bench header names (the first), schematic: the draw
    # count, the lock code, the flow's statistics (cross-checks) and every draw's delays (the split
    # into per-tap and per-code mismatch, bt::mc_split, needs them one by one); the schematic's tap at
    # that corner scales the sigmas to the tables' corners
    set mcc [lindex [zidal::bench_corners [file join $zidal::root blocks dcdl bench mc.spice]] 0]
    bt::put mc.corner $mcc "blocks/dcdl/bench/mc.spice CORNERS"
    bt::put mc.view $mcview "flow/behtables.tcl: CI runs the line's Monte Carlo on the schematic"
    bt::result $build dcdl/runs/delay/$mcc/$mcview/result.tsv tap mc.tap
    set rel dcdl/runs/mc/$mcc/$mcview/result.tsv
    foreach k {mc_runs code_lock pw_n pw_sigma d_n d_sigma step_n step_sigma} { bt::result $build $rel $k mc.$k }
    set nr [bt::num mc.mc_runs]; set cl [bt::num mc.code_lock]
    if {![string is integer -strict $nr] || $nr < 3} { zidal::die "behtables: mc_runs '$nr' in [file join $build $rel] (want an integer >= 3)" }
    if {![string is integer -strict $cl] || $cl < 0 || $cl > 254} { zidal::die "behtables: code_lock '$cl' in [file join $build $rel] (want an integer 0..254: the split needs code_lock + 1)" }
    for {set r 1} {$r <= $nr} {incr r} {
        foreach k [list tdr@mc${r}_d0 tdf@mc${r}_d0 tdr@mc${r}_d1 tdf@mc${r}_d1 pw@mc$r] { bt::result $build $rel $k mc.$k }
        for {set j 0} {$j <= $cl + 1} {incr j} {
            foreach e {r f} { bt::result $build $rel tt$e@mc${r}_t$j mc.tt$e@mc${r}_t$j }
        }
    }
    # the parts not built yet: their spec rows' limits
    set spec [zidal::read_tsv [zidal::spec_file]]
    foreach {id side} {ddcc.ins max out.delay max out.pwchg max det.path_skew max
                       det.dff_window max det.pd_offset max rep.err max rep.err_mc max} {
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

# ---- the line's per-code delays -----------------------------------------------------------------
# The line (blocks/dcdl/README.md): IN passes taps 0..k to the tap node T_k, then code k's selector
# path (8 tree nodes and the fine stage) to OUT; each tap is non-inverting, so an edge keeps its
# direction.  Per corner and edge e the delay bench gives the tap-node delays t_e(T_j) of all 256 taps
# (one pulse through the whole chain at code 255) and the delays D_e(m) at the measured codes m.
# The selector part S_e(m) = D_e(m) - t_e(T_m) is known at the measured codes only; a code k that was
# not measured takes it from the measured code m whose selector path shares the most of k's: the
# longest common prefix of the two 8-bit step numbers (the tree's root takes bit 7, a leaf bit 0: the
# two paths share the nodes above their lowest common one, and the root half, quarter, ... is also the
# layout's region, blocks/dcdl/README.md "Floorplan"), then the nearer code, then the lower.  So
#   D_e(k) = t_e(T_k) + S_e(carry(k)),  exact at the measured codes.
# The error this makes at a code not measured is the difference of two paths' selector parts; the
# table's header states it as the largest leave-one-out error over the measured codes (each measured
# code's S_e predicted from the others by the same rule) and as the spread of S_e over them.
proc bt::prefix {a b} {
    set n 0
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        if {(($a >> $bit) & 1) != (($b >> $bit) & 1)} break
        incr n
    }
    return $n
}
proc bt::carry {k codes} {
    set best ""; set bp -1; set bd 0
    foreach m [lsort -integer $codes] {
        set p [bt::prefix $k $m]; set d [expr {abs($k - $m)}]
        if {$p > $bp || ($p == $bp && $d < $bd)} { set best $m; set bp $p; set bd $d }
    }
    return $best
}
# the measured codes of corner n (keys n.tdr@c<k>)
proc bt::codes {n} {
    variable keys
    set c {}
    foreach k $keys { if {[regexp "^[string map {. \\.} $n]\\.tdr@c(\\d+)\$" $k -> x]} { lappend c $x } }
    lsort -integer $c
}
# per corner: dict with tn_r, tn_f, d_r, d_f (256 each, ps), s_r, s_f (dict code -> selector part),
# carry (256), loo_r, loo_f (largest leave-one-out error), fine_r, fine_f (8 offsets over fine 0)
proc bt::line {n} {
    set cl [bt::num $n.code_lock]
    set codes [bt::codes $n]
    foreach k [bt::required_codes $cl] {
        foreach e {r f} { if {$k ni $codes} { bt::get $n.td$e@c$k } }
    }
    set L [dict create codes $codes]
    foreach e {r f} {
        set tn {}
        for {set j 0} {$j < 256} {incr j} { lappend tn [bt::num $n.tt$e@t$j] }
        set s {}
        foreach m $codes { dict set s $m [expr {[bt::num $n.td$e@c$m] - [lindex $tn $m]}] }
        set d {}; set car {}
        for {set k 0} {$k < 256} {incr k} {
            set m [bt::carry $k $codes]
            lappend car $m
            lappend d [expr {[lindex $tn $k] + [dict get $s $m]}]
        }
        set loo 0.0
        if {[llength $codes] > 1} {
            foreach m $codes {
                set o [bt::carry $m [lsearch -all -inline -not -exact $codes $m]]
                set x [expr {[dict get $s $o] - [dict get $s $m]}]
                if {abs($x) > abs($loo)} { set loo $x }
            }
        }
        set fine 0.0; set fl [list 0.0]
        for {set j 0} {$j < 7} {incr j} { set fine [expr {$fine + [bt::num $n.fine_step@f${j}_$e]}]; lappend fl $fine }
        dict set L tn_$e $tn; dict set L d_$e $d; dict set L s_$e $s; dict set L loo_$e $loo; dict set L fine_$e $fl
        dict set L carry $car
    }
    # the bench's pulse-width change at each measured code is the tables' D_r - D_f there
    foreach m $codes {
        set want [bt::num $n.pwchg@c$m]
        set got [expr {[lindex [dict get $L d_r] $m] - [lindex [dict get $L d_f] $m]}]
        if {abs($got - $want) > 0.5} {
            zidal::die "behtables: corner $n code $m: tdr@c$m - tdf@c$m = [format %.3f $got] ps but pwchg@c$m = $want ([bt::src $n.pwchg@c$m]): the edges' keys disagree"
        }
    }
    return $L
}

# ---- the line's mismatch: a per-tap part that accumulates and a per-code part that does not -----
# Derivation (the line's Monte Carlo, blocks/dcdl/bench/mc.spice and mc.measure.tcl; CI runs it on the
# schematic at the corner its header names, R draws of device mismatch, mc_runs): per draw r and edge
# e (rising, falling edge of IN) the bench gives the delays IN -> OUT at the 160 MHz lock code K and
# at K+1 (td<e>@mc<r>_d0, _d1), IN -> every tap node T_j, j = 0..K+1 (tt<e>@mc<r>_t<j>), and
# PW(OUT) - PW(XREF) of a low pulse at K (pw@mc<r>).  The line (bt::line above): per draw and edge
#   t_e(T_j) = t0_e + sum over i <= j of (tau_e,i + a_e,i),   D_e(k) = t_e(T_k) + S_e(k),
#   S_e(k) = S0_e(k) + s_e,k,   XREF's pulse-width change p_X = X_r - X_f = p0_X + x,
# with a_e,i the mismatch of tap i (sigma_a; a rising edge passes the nfet of a tap's inverter and the
# pfet of its NAND, a falling edge the other two: independent draws per edge), s_e,k that of code k's
# selector path (sigma_s,e) and x that of the X reference, a copy of the selector path (sigma_x).
#   Per-tap part, from the tap-node steps x_e,j = t_e(T_j+1) - t_e(T_j) = tau_e,j+1 + a_e,j+1,
#   j = 0..K, draw by draw (no selector in them), pooled:
#     a1 = mean over e and j of var(x_e,j)                       (the step variance)
#     a2 = mean over e of var(t_e(T_K+1) - t_e(T_0)) / (K+1)      (the accumulated variance per tap)
#   Both are unbiased for sigma_a^2 when the taps are independent; they differ by the neighbouring
#   steps' covariance (a tap's output slew sets the next tap's delay): a2 - a1 = 2 sum cov / (K+1)
#   per edge, which the model, drawing the taps independently, does not have.
#   Per-code part: S_e,r(k) = D_e,r(k) - t_e,r(T_k), draw by draw (the tap node subtracted: no tap in
#   it), at k = K and K+1; sigma_s,e^2 = the mean over the two codes of var(S_e(k)), each edge.  The
#   two codes' paths share the tree's upper nodes, so their correlation rho_e (printed) is >= 0 but
#   for sampling; the model draws every code independently, which overstates the difference of two
#   codes' selector parts (what the phase move carries, below) by 1/(1 - rho_e).
#   X reference: p_X,r = (tdr - tdf)(K) - pw@mc<r> per draw; sigma_x^2 = var(p_X).
#   The choice, made on the side that does not favour the design against the Ver.1 baseline
#   (beh/ver1.v, ctrl.ver1_ratio = the design's duty 3-sigma over Ver.1's): at lock the design's
#   duty error is (pw(c) - p_X)/2 + pw(c') - pw(c) (c the DCC lock code, c' the phase code, pw(k) =
#   D_r(k) - D_f(k)), variance >= (c+1) sigma_a^2/2 + 1.25 (sigma_s,r^2 + sigma_s,f^2) + sigma_x^2/4;
#   Ver.1's (line B's rising delay at C/2 less half of line A's at C ~ 2c, their code-0 delays as its
#   compensation) ~ 1.5 c sigma_a^2 + 1.56 sigma_s,r^2 + 0.31 sigma_s,f^2.  The variance ratio falls
#   as sigma_a^2 grows whenever it exceeds 1/3 (with the slice's tables the 3-sigma ratio was 1.3-1.9),
#   so the smaller estimate of the per-tap part is the one that does not favour the design:
#     sigma_a^2 = min(a1, a2)   (both are variances: >= 0).
#   The selector's and the reference's sigmas are one estimate each (no choice); the reference's
#   mismatch is in the design's duty alone, not in Ver.1's.
#   The model draws a_e,i per tap and edge (TAP_SIGMA, cumulative over taps 0..k in code k's entry),
#   s_e,k per code and edge (sigma SEL_SIGMA_R/F) and x once (XREF_PW_SIGMA, half on each edge of the
#   X reference, opposite signs), every corner's sigmas scaled by TAP(corner)/TAP(Monte Carlo corner
#   and view).  s_e,k is drawn as the selector tree is built: one part common to every code (the
#   fine stage and the output, variance f_e) and one per branch of each of the 8 mux levels (depth
#   d = 1..8, branch k >> (8 - d), variance v_e each), so two codes share the branches above the level
#   where their steps part.  With K and K+1 sharing m levels (SEL_RHO_M) and their measured
#   correlation rho_e (SEL_RHO_R/F): f_e + 8 v_e = sigma_s,e^2, f_e + m v_e = rho_e sigma_s,e^2, i.e.
#   v_e = (1 - rho_e) sigma_s,e^2 / (8 - m), f_e = sigma_s,e^2 - 8 v_e (if negative: f_e = 0 and v_e =
#   sigma_s,e^2 / 8, a smaller correlation than measured).  Every level alike is an assumption (one
#   measured pair fixes one split); drawn independently per code (the model before the line
#   redesign) the step K -> K+1 of the selector had 4.3x (rising) / 2.9x (falling) the spread of the
#   measured one (sigma 5.9 ps, line.step_mc).
# Returns a dict: sa sr sf sx (ps), a1 a2 (ps^2), a1_r a1_f a2_r a2_f, vs_r vs_f (the per-code
# variances at K and K+1 as a list), rho_r rho_f, K, R.
proc bt::mc_split {} {
    set nr [bt::num mc.mc_runs]; set K [bt::num mc.code_lock]
    if {![string is integer -strict $nr] || $nr < 3} { zidal::die "behtables: mc.mc_runs '$nr' (want an integer >= 3)" }
    if {![string is integer -strict $K] || $K < 0 || $K > 254} { zidal::die "behtables: mc.code_lock '$K' (want an integer 0..254)" }
    set pws {}; set ds {}; set steps {}; set pxs {}
    for {set r 1} {$r <= $nr} {incr r} {
        foreach e {r f} {
            set d0($e) [bt::num mc.td$e@mc${r}_d0]; set d1($e) [bt::num mc.td$e@mc${r}_d1]
            for {set j 0} {$j <= $K + 1} {incr j} { set t($j) [bt::num mc.tt$e@mc${r}_t$j] }
            for {set j 0} {$j <= $K} {incr j} { lappend x($e,$j) [expr {$t([expr {$j + 1}]) - $t($j)}] }
            lappend acc($e) [expr {$t([expr {$K + 1}]) - $t(0)}]
            lappend sel($e,0) [expr {$d0($e) - $t($K)}]
            lappend sel($e,1) [expr {$d1($e) - $t([expr {$K + 1}])}]
            lappend steps [expr {$d1($e) - $d0($e)}]
        }
        set pw [bt::num mc.pw@mc$r]
        lappend pws $pw
        lappend ds [expr {($d0(r) + $d0(f)) / 2.0}]
        lappend pxs [expr {$d0(r) - $d0(f) - $pw}]
    }
    # cross-check against the bench's own statistics (flow/mcstat.tcl): the per-draw keys read here
    # are the draws it counted (step: per draw, rising then falling, K -> K+1)
    foreach {what l} [list pw $pws d $ds step $steps] {
        set n [llength $l]
        if {[bt::num mc.${what}_n] != $n} {
            zidal::die "behtables: ${what}_n [bt::get mc.${what}_n] in the Monte Carlo result, $n from the per-draw keys"
        }
        set s [bt::sd $l]; set want [bt::num mc.${what}_sigma]
        if {abs($s - $want) > 0.001 * abs($want) + 0.001} {
            zidal::die "behtables: the per-draw keys give ${what}_sigma [format %.4f $s], the result file $want: not the bench's draws"
        }
    }
    set d [dict create K $K R $nr]
    set a1 0.0; set a2 0.0
    foreach e {r f} {
        set v 0.0
        for {set j 0} {$j <= $K} {incr j} { set v [expr {$v + [bt::cov $x($e,$j) $x($e,$j)]}] }
        set a1e [expr {$v / ($K + 1)}]
        set a2e [expr {[bt::cov $acc($e) $acc($e)] / ($K + 1)}]
        dict set d a1_$e $a1e; dict set d a2_$e $a2e
        set a1 [expr {$a1 + $a1e / 2.0}]; set a2 [expr {$a2 + $a2e / 2.0}]
        set v0 [bt::cov $sel($e,0) $sel($e,0)]; set v1 [bt::cov $sel($e,1) $sel($e,1)]
        dict set d vs_$e [list $v0 $v1]
        dict set d s$e [expr {sqrt(($v0 + $v1) / 2.0)}]
        dict set d rho_$e [expr {($v0 > 0 && $v1 > 0) ? [bt::cov $sel($e,0) $sel($e,1)] / sqrt($v0 * $v1) : 0.0}]
    }
    # the mux levels K and K+1 share (their branches above the level where their steps part)
    set m 0
    for {set dd 1} {$dd <= 8} {incr dd} { if {($K >> (8 - $dd)) == (($K + 1) >> (8 - $dd))} { incr m } }
    dict set d m $m
    dict set d a1 $a1; dict set d a2 $a2
    dict set d sa [expr {sqrt(min($a1, $a2))}]
    dict set d sx [bt::sd $pxs]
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
# a packed table of ps values as a Verilog concatenation of 32-bit signed fs, index 0 first
# (entry i at bits [(n-1-i)*32 +: 32]); 8 entries a line
proc bt::packed {name vals comment} {
    set n [llength $vals]
    set t "// $comment\nlocalparam signed \[[expr {32 * $n - 1}]:0\] $name = \{\n"
    for {set i 0} {$i < $n} {incr i 8} {
        set l {}
        for {set j $i} {$j < min($i + 8, $n)} {incr j} {
            set fs [expr {round([lindex $vals $j] * 1000.0)}]
            lappend l [expr {$fs < 0 ? "-32'sd[expr {-$fs}]" : "32'sd$fs"}]
        }
        append t "  [join $l {, }][expr {$i + 8 < $n ? "," : " "}]  // [expr {$n > 8 ? "$i..[expr {min($i + 8, $n) - 1}]" : "0..[expr {$n - 1}]"}]\n"
    }
    append t "\};\n"
}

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
    set mcc [bt::get mc.corner]; set mcv [bt::get mc.view]
    if {$mcc ni $cs} { zidal::die "behtables: the Monte Carlo corner $mcc is not in the set ($cs)" }
    set tap_mc [bt::num mc.tap]
    set mcs [bt::mc_split]
    set mcsrc "[file dirname [bt::src mc.mc_runs]] per draw"

    # name -> per-corner {value comment}
    set names {TAP TAP_SIGMA SEL_SIGMA_R SEL_SIGMA_F XREF_PW_SIGMA LINE_SEL LINE_INS0 XREF_R XREF_F
               DDCC_INS OUT_TPD OUT_PWCHG LS_TPR LS_TPF XREF_SKEW DFF_WIN SA_SIGMA SA_DZ REP_ERR REP_SIGMA}
    set packs {ZT_D_R ZT_D_F ZT_TN_R ZT_TN_F ZT_FINE_R ZT_FINE_F}
    foreach n $cs {
        set L [bt::line $n]
        set line($n) $L
        set tap [bt::num $n.tap]
        set sc [expr {$tap / $tmax}]
        set src [file dirname [bt::src $n.tap]]
        set v($n,TAP) [list $tap "mean tap of both edges, (D(255) - D(0))/255: $src tap"]
        set ms "x TAP($n)/TAP($mcc $mcv) = [format %.4f [expr {$tap / $tap_mc}]]"
        set v($n,TAP_SIGMA) [list [expr {[dict get $mcs sa] * $tap / $tap_mc}] \
            "per tap and edge, accumulates: sigma_a [format %.3f [dict get $mcs sa]] ($mcsrc) $ms"]
        set v($n,SEL_SIGMA_R) [list [expr {[dict get $mcs sr] * $tap / $tap_mc}] \
            "per code, rising edge, selector path: sigma_s,r [format %.3f [dict get $mcs sr]] $ms"]
        set v($n,SEL_SIGMA_F) [list [expr {[dict get $mcs sf] * $tap / $tap_mc}] \
            "per code, falling edge, selector path: sigma_s,f [format %.3f [dict get $mcs sf]] $ms"]
        set v($n,XREF_PW_SIGMA) [list [expr {[dict get $mcs sx] * $tap / $tap_mc}] \
            "X reference's pulse-width change: sigma_x [format %.3f [dict get $mcs sx]] $ms"]
        set v($n,LINE_SEL) [list [expr {500.0 * ([bt::num $n.sel@r] + [bt::num $n.sel@f])}] \
            "selector (code-0 delay - a tap), mean of sel_delay@r/@f (ns), $src; not in the model's timing (printed)"]
        set v($n,LINE_INS0) [list [expr {500.0 * ([bt::num $n.ins@r] + [bt::num $n.ins@f])}] \
            "Y - X_ref at code 0, mean of ins@r/@f (ns), $src: the window check's tap offset, INS2"]
        foreach e {r f} E {R F} {
            set v($n,XREF_$E) [list [expr {[lindex [dict get $L d_$e] 0] - 1000.0 * [bt::num $n.ins@$e]}] \
                "X reference, [expr {$e eq "r" ? "rising" : "falling"}] edge: td$e@c0 - ins@$e, so Y - X_ref = ins@$e at code 0"]
        }
        set v($n,DDCC_INS) [list [expr {[bt::limit ddcc.ins max ps] * $sc}] \
            "spec ddcc.ins max x TAP($n)/TAP($slow)"]
        set v($n,OUT_TPD) [list [expr {[bt::limit out.delay max ps] * $sc}] \
            "spec out.delay max x TAP($n)/TAP($slow)"]
        set v($n,OUT_PWCHG) [list [bt::limit out.pwchg max ps] "spec out.pwchg max"]
        set v($n,LS_TPR) [list [bt::num $n.ls_tpr] "shifter pex at VDDH [bt::get $n.vddh] V: [bt::src $n.ls_tpr]"]
        set v($n,LS_TPF) [list [bt::num $n.ls_tpf] "shifter pex at VDDH [bt::get $n.vddh] V: [bt::src $n.ls_tpf]"]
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
    # design constants from the typical corner (zidal.v computes them the same way)
    set T $typ
    set pm [expr {([lindex $v($T,DDCC_INS) 0] + [lindex $v($T,TAP) 0] + [lindex $v($T,XREF_R) 0]
                   + [lindex $v($T,OUT_TPD) 0] + [lindex $v($T,LS_TPR) 0]) / [lindex $v($T,TAP) 0]}]
    set i2 [expr {2.0 * [lindex $v($T,LINE_INS0) 0] / [lindex $v($T,TAP) 0]}]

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
    append t "// Times in ps (the packed tables in fs). Inputs: tests/fixtures/beh/inputs.tsv (key, value, source).\n"
    append t "// Result files used (under the build folder):\n"
    foreach f $files { append t "//   $f\n" }
    append t "// Spec rows used (spec/spec.tsv, the parts not built yet):\n"
    foreach r $rows { append t "//   $r\n" }
    append t "// Corners: spec/corners.tsv set short ([join $cs {, }]); typical corner $typ, slowest (largest tap) $slow,\n"
    append t "// Monte Carlo corner $mcc ($mcv view).\n"
    append t "// The line (blocks/dcdl, extracted; flow/behtables.tcl, bt::line): ZT_TN_<E>\[k\] = t_e(T_k), the delay IN ->\n"
    append t "// tap node T_k (ttr/ttf@t<k>); ZT_D_<E>\[k\] = t_e(T_k) + S_e(m), m = k at a measured code (then = td<e>@c<k>),\n"
    append t "// else the measured code whose selector path shares the most of k's (longest common prefix of\n"
    append t "// the step numbers, then the nearer, then the lower); ZT_FINE_<E>\[j\] = the sum of the fine steps below j.\n"
    foreach n $cs {
        set L $line($n)
        append t "// $n: measured codes [join [dict get $L codes] { }] (delay bench code_lock [bt::get $n.code_lock]); selector part S_e(m), ps:\n"
        foreach e {r f} {
            set l {}
            dict for {m s} [dict get $L s_$e] { lappend l "$m:[format %.1f $s]" }
            set sv [dict values [dict get $L s_$e]]
            append t "//   $e [join $l { }]\n"
            append t "//     spread [format %.1f [expr {[tcl::mathfunc::max {*}$sv] - [tcl::mathfunc::min {*}$sv]}]], largest leave-one-out error of the carry [format %.1f [dict get $L loo_$e]]\n"
        }
        # the window check's straight line against the tap nodes
        set tn0 [expr {([lindex [dict get $L tn_r] 0] + [lindex [dict get $L tn_f] 0]) / 2.0}]
        set tp [lindex $v($n,TAP) 0]; set wi [lindex $v($n,LINE_INS0) 0]; set we 0.0
        for {set j 0} {$j < 256} {incr j} {
            set tj [expr {([lindex [dict get $L tn_r] $j] + [lindex [dict get $L tn_f] $j]) / 2.0}]
            set x [expr {$tj - ($wi + $j * $tp)}]
            if {abs($x) > abs($we)} { set we $x }
        }
        set xpw [bt::num $n.xpw]
        set mpw [expr {[lindex $v($n,XREF_R) 0] - [lindex $v($n,XREF_F) 0]}]
        append t "//   window check (zidal_dcdl window_viol, flow/behedges.tcl): tap p at t_in + LINE_INS0 + p*TAP; the tap\n"
        append t "//     nodes differ from it by up to [format %.1f $we] ps ([format %.2f [expr {$we / $tp}]] tap); t(T_0) [format %.1f $tn0] ps.\n"
        append t "//   X reference: pulse-width change in the model XREF_R - XREF_F [format %.1f $mpw] ps, the bench's xpw [format %.1f $xpw] ps\n"
        append t "//     (the difference is the bench's Y inverter, which ins@r/@f include and the model's Y = !OUT does not)\n"
    }
    append t "// Mismatch (MC = 1; flow/behtables.tcl, bt::mc_split): one draw per tap and edge, sigma TAP_SIGMA,\n"
    append t "// accumulated along the line over taps 0..k (and the DDCC's taps), one draw per code and edge, sigma\n"
    append t "// SEL_SIGMA_R/F, added to that code's delay only (its selector path), and one draw of the X\n"
    append t "// reference's pulse-width change, sigma XREF_PW_SIGMA.  From the line's Monte Carlo at $mcc $mcv\n"
    append t "// ([dict get $mcs R] draws, lock code K = [dict get $mcs K], tap nodes 0..[expr {[dict get $mcs K] + 1}]; ps^2): tap-node step variance\n"
    append t "// a1 [format %.2f [dict get $mcs a1]] (r [format %.2f [dict get $mcs a1_r]], f [format %.2f [dict get $mcs a1_f]]), accumulated per tap a2 [format %.2f [dict get $mcs a2]] (r [format %.2f [dict get $mcs a2_r]], f [format %.2f [dict get $mcs a2_f]]);\n"
    append t "// sigma_a^2 = min(a1, a2) (the split that does not favour the design against Ver.1).\n"
    foreach e {r f} {
        lassign [dict get $mcs vs_$e] v0 v1
        append t "// selector part S_$e variance at K [format %.2f $v0], at K+1 [format %.2f $v1], correlation [format %.2f [dict get $mcs rho_$e]] (the model: the tree below).\n"
    }
    append t "// The selector parts drawn as the tree is built (ZT_SEL_TREE; bt::mc_split): a part common to every code\n"
    append t "// and one per branch of each of the 8 mux levels, K and K+1 sharing SEL_RHO_M = [dict get $mcs m] levels, so that\n"
    append t "// K and K+1 correlate as measured (SEL_RHO_R/F, clipped to 0 .. 0.999).\n"
    append t "// sigma_x [format %.3f [dict get $mcs sx]] ps: (tdr - tdf)(K) - pw@mc<r> per draw.\n"
    append t "// PREMOVE at $typ: (DDCC_INS + TAP + XREF_R + OUT_TPD + LS_TPR) / TAP = [format %.3f $pm] -> [expr {int(floor($pm + 0.5))}];\n"
    append t "// INS2 at $typ: 2 LINE_INS0 / TAP = [format %.3f $i2] -> [expr {int(floor($i2 + 0.5))}]\n"
    append t "\n"
    append t "`ifndef ZT_LINE_TABLES\n`define ZT_LINE_TABLES\n`endif\n"
    append t "`ifndef ZT_SEL_TREE\n`define ZT_SEL_TREE\n`endif\n"
    foreach e {r f} E {R F} {
        set rho [expr {min(0.999, max(0.0, [dict get $mcs rho_$e]))}]
        append t [format "localparam real SEL_RHO_%s = %.4f;  // correlation of codes K and K+1's selector parts, %s edge (%s)\n" $E $rho [expr {$e eq "r" ? "rising" : "falling"}] "$mcc $mcv Monte Carlo"]
    }
    append t [format "localparam integer SEL_RHO_M = %d;  // mux levels codes K = %d and K+1 share\n" [dict get $mcs m] [dict get $mcs K]]
    set i 0; set sel ""
    foreach n $cs {
        append sel [expr {$i == 0 ? "" : " : "}] "(CORNER == \"$n\") ? $i"
        incr i
    }
    append t "localparam ZT_KNOWN = \"[join $cs {, }]\";\n"
    append t "localparam integer ZT_CI = $sel : -1;\n"
    append t "initial if (ZT_CI < 0) \$fatal(1, \"zidal: unknown CORNER \\\"%0s\\\" (known corners: %0s)\", CORNER, ZT_KNOWN);\n"
    foreach n $cs {
        set L $line($n)
        append t "\n// ---- corner $n (model [bt::get $n.model], VDDH [bt::get $n.vddh] V)\n"
        foreach nm $names {
            lassign $v($n,$nm) x c
            append t [format "localparam real %-16s = %10s;  // %s\n" ${nm}_$n [bt::f $x] $c]
        }
        foreach e {r f} E {R F} w {rising falling} {
            append t [bt::packed ZT_D_${E}_$n [dict get $L d_$e] "line delay IN -> OUT, $w edge, coarse code k = 0..255, fine 0 (fs)"]
            append t [bt::packed ZT_TN_${E}_$n [dict get $L tn_$e] "tap node T_k, $w edge, k = 0..255: tt$e@t<k> (fs)"]
            append t [bt::packed ZT_FINE_${E}_$n [dict get $L fine_$e] "fine code j = 0..7 over fine 0, $w edge: sum of fine_step@f<i>_$e, i < j (fs)"]
        }
    }
    append t "\n// ---- the selected corner (an unknown one falls back to the first; the initial above stops it)\n"
    foreach nm [concat $names $packs] {
        # nested conditionals, the first corner last
        set e ${nm}_[lindex $cs 0]
        for {set j 1} {$j < [llength $cs]} {incr j} { set e "(ZT_CI == $j) ? ${nm}_[lindex $cs $j] : $e" }
        if {$nm in $packs} {
            set w [expr {[string match ZT_FINE* $nm] ? 255 : 8191}]
            append t [format "localparam signed \[%d:0\] %-9s = %s;\n" $w $nm $e]
        } else {
            append t [format "localparam real %-13s = %s;\n" $nm $e]
        }
    }
    append t "\n// ---- the typical corner ($typ): design constants (PREMOVE, INS2)\n"
    foreach nm {TAP DDCC_INS XREF_R LINE_INS0 OUT_TPD LS_TPR} {
        append t [format "localparam real TYP_%-9s = %s;\n" $nm ${nm}_$typ]
    }
    append t "\n// ---- how the line's models read the packed tables (handover/zidal.v): r = 1 a rising edge, 0 falling\n"
    append t "// zl_d(r, k): IN -> OUT at coarse code k, fine 0; zl_tn(r, k): IN -> tap node T_k; zl_fine(r, j): fine code j\n"
    foreach {fn tb n} {zl_d ZT_D 256 zl_tn ZT_TN 256 zl_fine ZT_FINE 8} {
        append t "function real $fn\(input integer r, input integer k\);\n"
        append t "  $fn = (r ? \$signed(${tb}_R\[([expr {$n - 1}] - k) * 32 +: 32\]) : \$signed(${tb}_F\[([expr {$n - 1}] - k) * 32 +: 32\])) / 1000.0;\n"
        append t "endfunction\n"
    }
    set summary {}
    foreach n $cs {
        set l "$n:"
        foreach nm $names { append l " $nm=[bt::f [lindex $v($n,$nm) 0]]" }
        set L $line($n)
        foreach e {r f} { append l " D_$e\[0,K,255\]=[bt::f [lindex [dict get $L d_$e] 0]],[bt::f [lindex [dict get $L d_$e] [bt::num $n.code_lock]]],[bt::f [lindex [dict get $L d_$e] 255]]" }
        lappend summary $l
    }
    lappend summary "split ($mcc $mcv, [dict get $mcs R] draws): sigma_a [format %.3f [dict get $mcs sa]] (a1 [format %.2f [dict get $mcs a1]], a2 [format %.2f [dict get $mcs a2]]), sigma_s,r [format %.3f [dict get $mcs sr]], sigma_s,f [format %.3f [dict get $mcs sf]], sigma_x [format %.3f [dict get $mcs sx]]"
    lappend summary "PREMOVE ($typ) = [format %.3f $pm] -> [expr {int(floor($pm + 0.5))}]; INS2 = [format %.3f $i2] -> [expr {int(floor($i2 + 0.5))}]"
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

# compare two tables: text tokens exactly, numbers within 0.5 % or 0.5 ps, the packed tables' entries
# (32'sd<fs>, delays up to tens of ns where 0.5 % is more than a tap) within 0.5 ps; "" when equal
proc bt::compare {new old} {
    set nl [split $new \n]; set ol [split $old \n]
    if {[llength $nl] != [llength $ol]} {
        return "line count [llength $nl] generated vs [llength $ol] committed"
    }
    set i 0
    foreach a $nl b $ol {
        incr i
        # packed entries become tokens of their own (fs:<fs>); then numbers (with a decimal point):
        # Tcl's alternation is leftmost-longest, so they are split out first
        set ta [regexp -all -inline {\S+} [regsub -all {[-+]?[0-9]+\.[0-9]+} [bt::fs_tokens $a] { & }]]
        set tb [regexp -all -inline {\S+} [regsub -all {[-+]?[0-9]+\.[0-9]+} [bt::fs_tokens $b] { & }]]
        if {[llength $ta] != [llength $tb]} { return "line $i: generated '$a' vs committed '$b'" }
        foreach x $ta y $tb {
            if {[regexp {^fs:(-?[0-9]+)$} $x -> xv] && [regexp {^fs:(-?[0-9]+)$} $y -> yv]} {
                set xv [expr {$xv / 1000.0}]; set yv [expr {$yv / 1000.0}]
                if {abs($xv - $yv) > 0.5} { return "line $i: entry $xv ps (generated) vs $yv ps (committed): '[string trim $b]'" }
            } elseif {[string is double -strict $x] && [string is double -strict $y]} {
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
# a line with each packed entry [-]32'sd<fs> written as the token fs:[-]<fs> (no decimal point)
proc bt::fs_tokens {line} {
    set out ""
    while {[regexp -indices {(-?)32'sd([0-9]+)} $line all sg v]} {
        lassign $all a b
        set fs [string trimleft [string range $line {*}$v] 0]
        if {$fs eq ""} { set fs 0 }
        if {[lindex $sg 1] >= [lindex $sg 0]} { set fs -$fs }
        append out [string range $line 0 [expr {$a - 1}]] " fs:$fs "
        set line [string range $line [expr {$b + 1}] end]
    }
    append out $line
}

# ---- main ---------------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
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
}
