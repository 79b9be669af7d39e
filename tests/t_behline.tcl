# The behavioural model's line tables from the 8-bit line's own results (flow/behtables.tcl, issue 13):
# on the SYNTHETIC result set of tests/cases/behline (make_cases.tcl: a made-up line with known parts,
# in the key format of blocks/dcdl's delay and Monte Carlo benches) -- the set is what its script
# writes; the table regenerates from its inputs; a missing file or key is named; the per-code table is
# the tap node's delay plus the selector part; the mismatch split recovers known sigmas and keeps the
# smaller per-tap estimate whichever of the two is smaller.  (The committed table against the real
# results: beh.tables_current in tests/t_model.tcl.)
namespace eval tbl {
    variable cases [file join $zidal::root tests cases behline]
}
proc tbl::scratch {name} {
    set d [file join $::tbuild behline $name]
    file delete -force $d; file mkdir $d
    return $d
}
# run behtables; returns {rc output}
proc tbl::bt {args} { t::sh tclsh [file join $zidal::root flow behtables.tcl] {*}$args }
# the table generated from the committed synthetic set, once per test run: its folder (holding
# zidal_tables.vh and inputs.tsv), for the tests that compile the model against it
proc tbl::synth_tables {} {
    set d [file join $::tbuild behline synth_tables]
    if {![file exists $d/zidal_tables.vh]} {
        file delete -force $d; file mkdir $d
        lassign [tbl::bt build=$tbl::cases/results out=$d/zidal_tables.vh inputs=$d/inputs.tsv] rc out
        if {$rc != 0} { error "behtables on the synthetic set: [string trim $out]" }
    }
    return $d
}
# a table's packed entries (ps) and real values: dict NAME -> list (packed) or value
proc tbl::read_vh {file} {
    set text [zidal::read_file $file]
    set v {}
    foreach {- n body} [regexp -all -inline {localparam signed \[\d+:0\] (\w+) = \{([^\}]*)\};} $text] {
        set l {}
        foreach {- s x} [regexp -all -inline {(-?)32'sd([0-9]+)} $body] { lappend l [expr {($s eq "-" ? -1 : 1) * [scan $x %d] / 1000.0}] }
        dict set v $n $l
    }
    foreach {- n x} [regexp -all -inline {localparam real (\w+)\s*=\s*([-+0-9.]+);} $text] { dict set v $n $x }
    return $v
}
# the synthetic set's result file of a run
proc tbl::res {base rel} { zidal::read_result [file join $base $rel] }
# a copy of the synthetic set to spoil
proc tbl::copyset {d} {
    file copy -force $tbl::cases/results $d/build
    return $d/build
}
# the split's summary line of a behtables run: dict sa a1 a2 sr sf sx
proc tbl::split_of {out} {
    if {![regexp {split \(\S+ \S+, (\d+) draws\): sigma_a (\S+) \(a1 (\S+), a2 (\S+)\), sigma_s,r (\S+), sigma_s,f (\S+), sigma_x (\S+)} $out -> n sa a1 a2 sr sf sx]} {
        error "no split line in: [string range $out 0 300]"
    }
    dict create n $n sa $sa a1 [string trimright $a1 ,] a2 $a2 sr [string trimright $sr ,] sf [string trimright $sf ,] sx $sx
}

# The committed synthetic set is exactly what make_cases.tcl writes (nobody edits it).
set ::tests(behline.cases_current) {
    set d [tbl::scratch cases]
    namespace eval ::synth {}
    source [file join $tbl::cases make_cases.tcl]
    synth::write $d
    set bad {}
    set pat */runs/*/*/*/result.tsv
    set mine [lsort [glob -nocomplain -tails -directory $d $pat]]
    set theirs [lsort [glob -nocomplain -tails -directory $tbl::cases/results $pat]]
    if {$mine ne $theirs} { lappend bad "files: written [join $mine { }]; committed [join $theirs { }]" }
    foreach rel $mine {
        if {$rel in $theirs && [zidal::read_file $d/$rel] ne [zidal::read_file $tbl::cases/results/$rel]} { lappend bad "$rel differs" }
    }
    set n [llength $theirs]
    list [expr {$bad eq "" && $n == 10}] [expr {$bad eq "" ? "$n files as tests/cases/behline/make_cases.tcl writes them" : [join $bad {; }]}]
}

# From the synthetic build: the table and its inputs; fixture= of the inputs writes the same table
# byte for byte; check=1 passes on it, fails naming the line when one tap node moves by 2 ps and
# passes when it moves by 0.3 ps (the comparison's 0.5 ps).
set ::tests(behline.tables_roundtrip) {
    set d [tbl::scratch roundtrip]
    lassign [tbl::bt build=$tbl::cases/results out=$d/a.vh inputs=$d/inputs.tsv] rc out
    if {$rc != 0} { return [list 0 "build=: [string trim $out]"] }
    lassign [tbl::bt fixture=$d/inputs.tsv out=$d/b.vh] rc out
    if {$rc != 0} { return [list 0 "fixture=: [string trim $out]"] }
    if {[zidal::read_file $d/a.vh] ne [zidal::read_file $d/b.vh]} { return [list 0 "fixture= output differs from build= output"] }
    lassign [tbl::bt fixture=$d/inputs.tsv out=$d/a.vh check=1] rc0 out0
    set res {}
    foreach dx {2.0 0.3} {
        set t ""
        foreach l [split [string trimright [zidal::read_file $d/inputs.tsv] \n] \n] {
            if {[regexp {^tt\.ttf@t100\t([-0-9.]+)\t(.*)$} $l -> x s]} { set l "tt.ttf@t100\t[expr {$x + $dx}]\t$s" }
            append t $l \n
        }
        zidal::write_file $d/moved.tsv $t
        lassign [tbl::bt fixture=$d/moved.tsv out=$d/a.vh check=1] rc1 out1
        lappend res $rc1 $out1
    }
    lassign $res rc1 out1 rc2 out2
    set ok [expr {$rc0 == 0 && $rc1 != 0 && [string match "*not current: line *" $out1] && $rc2 == 0}]
    list $ok "fixture reproduces the table; check=1: as made rc $rc0, tap node 100 +2 ps rc $rc1 ([string range [string trim $out1] 0 120]), +0.3 ps rc $rc2"
}

# A missing result file, a missing key of each kind, and a fixture without a key: an error naming
# the file and key (the input key for a fixture), and nothing written.
set ::tests(behline.missing_input) {
    set d [tbl::scratch missing]
    set b [tbl::copyset $d]
    lassign [tbl::bt build=$b out=$d/out.vh inputs=$d/inputs.tsv] rc out
    if {$rc != 0} { return [list 0 "the complete copy fails: [string trim $out]"] }
    file rename $d/inputs.tsv $d/full.tsv
    file delete $d/out.vh
    set bad {}; set msg {}
    # a whole file
    foreach rel {dcdl/runs/delay/ss/pex/result.tsv dcdl/runs/mc/tt/sch/result.tsv dcdl/runs/delay/tt/pex/result.tsv} {
        file rename $b/$rel $b/$rel.away
        lassign [tbl::bt build=$b out=$d/out.vh inputs=$d/inputs.tsv] rc out
        file rename $b/$rel.away $b/$rel
        if {$rc == 0 || ![string match "*$rel missing*" $out] || [file exists $d/out.vh] || [file exists $d/inputs.tsv]} { lappend bad "no $rel: rc $rc: [string trim $out]" }
    }
    # one key: a tap node, a required code's delay, a fine step, ins, a draw's tap node, a draw's
    # pulse width, a statistic
    foreach {rel key} {
        dcdl/runs/delay/ff/pex/result.tsv ttf@t200
        dcdl/runs/delay/tt/pex/result.tsv tdf@c16
        dcdl/runs/delay/tt/pex/result.tsv tdr@c10
        dcdl/runs/delay/ss/pex/result.tsv fine_step@f6_r
        dcdl/runs/delay/ss/pex/result.tsv ins@f
        dcdl/runs/delay/tt/pex/result.tsv pwchg@c255
        dcdl/runs/mc/tt/sch/result.tsv ttr@mc7_t3
        dcdl/runs/mc/tt/sch/result.tsv tdf@mc30_d1
        dcdl/runs/mc/tt/sch/result.tsv pw@mc12
        dcdl/runs/mc/tt/sch/result.tsv step_sigma
    } {
        set f $b/$rel
        file copy -force $f $f.keep
        zidal::write_file $f [join [lsearch -all -inline -not -regexp [split [zidal::read_file $f] \n] "^[string map {@ @ . \\.} $key]\t"] \n]
        lassign [tbl::bt build=$b out=$d/out.vh inputs=$d/inputs.tsv] rc out
        file rename -force $f.keep $f
        if {$rc == 0 || ![string match "*'$key' missing in *$rel*" $out] || [file exists $d/out.vh] || [file exists $d/inputs.tsv]} {
            lappend bad "no $key in $rel: rc $rc: [string trim $out]"
        } else { lappend msg $key }
    }
    # a fixture without a key
    foreach key {ss.tdr@c127 mc.ttf@mc3_t5 ff.ls_tpf spec.out.delay.max} {
        zidal::write_file $d/fix.tsv [join [lsearch -all -inline -not -regexp [split [zidal::read_file $d/full.tsv] \n] "^[string map {. \\.} $key]\t"] \n]
        lassign [tbl::bt fixture=$d/fix.tsv out=$d/fix.vh] rc out
        if {$rc == 0 || ![string match "*input '$key' missing*" $out] || [file exists $d/fix.vh]} {
            lappend bad "fixture without $key: rc $rc: [string trim $out]"
        } else { lappend msg "fixture $key" }
    }
    list [expr {$bad eq ""}] [expr {$bad eq "" ? "3 files and [llength $msg] keys named ([join $msg {, }])" : [join $bad {; }]}]
}

# The split recovers known sigmas: a synthetic Monte Carlo of 400 draws with independent taps (sigma_a
# 3 ps), selector parts (6 ps rising, 10 ps falling; the two codes independent) and the X reference's
# pulse width (8 ps): each estimate within 10 % (the sampling error of 400 draws is about 3.5 %).
set ::tests(behline.split_recovers) {
    set d [tbl::scratch split]
    source [file join $tbl::cases make_cases.tcl]
    synth::write $d/build runs 400 sa 3.0 sr 6.0 sf 10.0 sx 8.0 c 0.0 rho 0.0 seed 7
    lassign [tbl::bt build=$d/build out=$d/out.vh inputs=$d/inputs.tsv] rc out
    if {$rc != 0} { return [list 0 "behtables: [string trim $out]"] }
    set s [tbl::split_of $out]
    set bad {}
    foreach {k want} {sa 3.0 sr 6.0 sf 10.0 sx 8.0} {
        if {abs([dict get $s $k] - $want) > 0.1 * $want} { lappend bad "$k [dict get $s $k], made with $want" }
    }
    list [expr {$bad eq "" && [dict get $s n] == 400}] [expr {$bad eq "" ? "sigma_a [dict get $s sa] (3), sigma_s,r [dict get $s sr] (6), sigma_s,f [dict get $s sf] (10), sigma_x [dict get $s sx] (8)" : [join $bad {; }]}]
}

# The per-tap part is the smaller of its two estimates, whichever is smaller: neighbouring taps coupled
# (c = +0.5: the accumulated variance a2 well above the step variance a1; c = -0.5: well below) --
# sigma_a^2 = min(a1, a2) in both orders (a max, or one estimate alone, fails one of them).
set ::tests(behline.split_min_both_orders) {
    set d [tbl::scratch split_order]
    source [file join $tbl::cases make_cases.tcl]
    set bad {}; set msg {}
    foreach {c order} {0.5 a1<a2 -0.5 a2<a1} {
        file delete -force $d/build
        synth::write $d/build runs 200 sa 3.0 sr 6.0 sf 10.0 sx 8.0 c $c rho 0.0 seed 11
        lassign [tbl::bt build=$d/build out=$d/out.vh inputs=$d/inputs.tsv] rc out
        if {$rc != 0} { return [list 0 "c $c: behtables: [string trim $out]"] }
        set s [tbl::split_of $out]
        set a1 [dict get $s a1]; set a2 [dict get $s a2]; set sa2 [expr {[dict get $s sa] ** 2}]
        if {$order eq "a1<a2" ? !($a2 > 1.3 * $a1) : !($a1 > 1.3 * $a2)} { lappend bad "c $c: a1 $a1, a2 $a2 not in the order $order" }
        if {abs($sa2 - min($a1, $a2)) > 0.01 * min($a1, $a2) + 0.01} { lappend bad "c $c: sigma_a^2 [format %.2f $sa2], a1 $a1, a2 $a2" }
        lappend msg "c $c: a1 $a1 a2 $a2 -> sigma_a^2 [format %.2f $sa2]"
    }
    list [expr {$bad eq ""}] [join [concat $bad $msg] {; }]
}

# The per-code tables: ZT_TN_<E> = the tap-node delays; ZT_D_<E> = the measured delay at every measured
# code, and the tap node plus the selector part of the code the rule picks (recomputed here: the
# longest common prefix of the step numbers, then the nearer, then the lower) elsewhere; D_r - D_f =
# pwchg at the measured codes; ZT_FINE_<E> = the sums of the fine steps; the header's selector spread,
# largest leave-one-out error and the tap nodes' largest deviation from the window check's line as
# recomputed here (max/min and largest-magnitude: a swap changes them).
set ::tests(behline.percode_sum) {
    set v [tbl::read_vh [tbl::synth_tables]/zidal_tables.vh]
    set text [zidal::read_file [tbl::synth_tables]/zidal_tables.vh]
    set bad {}; set n 0
    proc ::tbl::pfx {a b} { set n 0; for {set i 7} {$i >= 0} {incr i -1} { if {(($a ^ $b) >> $i) & 1} break; incr n }; return $n }
    foreach c {tt ss ff} {
        # the view the tables take at each corner: the extracted (CI runs it at every corner)
        set r [tbl::res $tbl::cases/results dcdl/runs/delay/$c/pex/result.tsv]
        set codes {}
        dict for {k x} $r { if {[regexp {^tdr@c(\d+)$} $k -> m]} { lappend codes $m } }
        set codes [lsort -integer $codes]
        foreach e {r f} E {R F} {
            set D [dict get $v ZT_D_${E}_$c]; set TN [dict get $v ZT_TN_${E}_$c]; set FI [dict get $v ZT_FINE_${E}_$c]
            if {[llength $D] != 256 || [llength $TN] != 256 || [llength $FI] != 8} { lappend bad "$c $e: table lengths [llength $D] [llength $TN] [llength $FI]"; continue }
            set S {}
            foreach m $codes { dict set S $m [expr {[dict get $r td$e@c$m] - [dict get $r tt$e@t$m]}] }
            for {set k 0} {$k < 256} {incr k} {
                if {abs([lindex $TN $k] - [dict get $r tt$e@t$k]) > 0.0011} { lappend bad "$c $e TN($k) [lindex $TN $k] vs tt$e@t$k [dict get $r tt$e@t$k]" }
                set best ""
                foreach m $codes {
                    set key [list [tbl::pfx $k $m] [expr {-abs($k - $m)}] [expr {-$m}]]
                    if {$best eq "" || [lindex $key 0] > [lindex $bk 0] || ([lindex $key 0] == [lindex $bk 0] && ([lindex $key 1] > [lindex $bk 1] || ([lindex $key 1] == [lindex $bk 1] && [lindex $key 2] > [lindex $bk 2])))} { set best $m; set bk $key }
                }
                set want [expr {[dict get $r tt$e@t$k] + [dict get $S $best]}]
                if {$k in $codes} { set want [dict get $r td$e@c$k] }
                if {abs([lindex $D $k] - $want) > 0.0011} { lappend bad "$c $e D($k) [lindex $D $k], want $want (carry $best)" }
                incr n
            }
            set f 0.0
            for {set j 0} {$j < 8} {incr j} {
                if {abs([lindex $FI $j] - $f) > 0.0011} { lappend bad "$c $e FINE($j) [lindex $FI $j], want $f" }
                if {$j < 7} { set f [expr {$f + [dict get $r fine_step@f${j}_$e]}] }
            }
            # the header's figures
            set sv [dict values $S]
            set spread [expr {[tcl::mathfunc::max {*}$sv] - [tcl::mathfunc::min {*}$sv]}]
            set loo 0.0
            foreach m $codes {
                set best ""
                foreach o $codes {
                    if {$o == $m} continue
                    set key [list [tbl::pfx $m $o] [expr {-abs($m - $o)}] [expr {-$o}]]
                    if {$best eq "" || [lindex $key 0] > [lindex $bk 0] || ([lindex $key 0] == [lindex $bk 0] && ([lindex $key 1] > [lindex $bk 1] || ([lindex $key 1] == [lindex $bk 1] && [lindex $key 2] > [lindex $bk 2])))} { set best $o; set bk $key }
                }
                set x [expr {[dict get $S $best] - [dict get $S $m]}]
                if {abs($x) > abs($loo)} { set loo $x }
            }
            if {![regexp "// $c: measured codes.*?//   $e \[^\\n\]*\\n//     spread (\\S+), largest leave-one-out error of the carry (\\S+)\\n" $text -> hs hl]} {
                lappend bad "$c $e: no spread line in the header"
            } elseif {abs($hs - $spread) > 0.051 || abs($hl - $loo) > 0.051} {
                lappend bad "$c $e: header spread $hs loo $hl, recomputed [format %.1f $spread] [format %.1f $loo]"
            }
        }
        # the window check's straight line against the tap nodes: the largest deviation, signed (the
        # table's TAP and LINE_INS0 are rounded to 1 fs: 255 taps of it, 0.2 ps)
        set we 0.0
        for {set j 0} {$j < 256} {incr j} {
            set x [expr {([dict get $r ttr@t$j] + [dict get $r ttf@t$j]) / 2.0 - ([dict get $v LINE_INS0_$c] + $j * [dict get $v TAP_$c])}]
            if {abs($x) > abs($we)} { set we $x }
        }
        set hdr [lindex [regexp -inline "// $c: measured codes.*?nodes differ from it by up to (\\S+) ps" $text] 1]
        if {$hdr eq "" || abs($hdr - $we) > 0.2} { lappend bad "$c: header window deviation '$hdr', recomputed [format %.1f $we]" }
        foreach m $codes {
            set pw [expr {[lindex [dict get $v ZT_D_R_$c] $m] - [lindex [dict get $v ZT_D_F_$c] $m]}]
            if {abs($pw - [dict get $r pwchg@c$m]) > 0.002} { lappend bad "$c: D_r - D_f at $m $pw vs pwchg [dict get $r pwchg@c$m]" }
        }
    }
    list [expr {$bad eq "" && $n == 1536}] [expr {$bad eq "" ? "$n entries (3 corners x 2 edges x 256) = tap node + selector part, exact at the measured codes; fine sums; header spread, leave-one-out and window deviation" : [join [lrange $bad 0 5] {; }]}]
}

# The spec limits of the parts not built scale by TAP(corner)/TAP(slowest): the slowest is the corner
# with the largest tap, in either order (ss largest as made; ff made the largest in a copy).
set ::tests(behline.slowest_corner) {
    set d [tbl::scratch slowest]
    set in [tbl::synth_tables]/inputs.tsv
    set res {}
    foreach {ff_tap want} {keep ss 400 ff} {
        set t ""
        foreach l [split [string trimright [zidal::read_file $in] \n] \n] {
            if {$ff_tap ne "keep" && [regexp {^ff\.tap\t[^\t]*\t(.*)$} $l -> s]} { set l "ff.tap\t$ff_tap\t$s" }
            append t $l \n
        }
        zidal::write_file $d/in.tsv $t
        lassign [tbl::bt fixture=$d/in.tsv out=$d/out.vh] rc out
        if {$rc != 0} { return [list 0 "fixture: [string trim $out]"] }
        set v [tbl::read_vh $d/out.vh]
        set got [lsearch -inline -all [lmap c {tt ss ff} { expr {abs([dict get $v DDCC_INS_$c] - 500.0) < 1e-6 ? $c : ""} }] ?*]
        set hdr [regexp "slowest \\(largest tap\\) $want," [zidal::read_file $d/out.vh]]
        lappend res "$want: DDCC_INS = the spec limit at [join $got ,]"
        if {$got ne $want || !$hdr} { return [list 0 "largest tap at $want: the limit sits at '$got' (header names it: $hdr)"] }
    }
    list 1 [join $res {; }]
}

# The model compiled against the synthetic line's table: an unknown corner still stops it.
set ::tests(behline.model_bad_corner) {
    set d [tbl::scratch bad_corner]
    set inc [tbl::synth_tables]
    zidal::write_file $d/tb.v "`timescale 1ps/1fs\nmodule tb_bad; reg c = 0, e = 0; wire o, l, f;\n  zidal #(.CORNER(\"xx\")) dut (.CLK_IN(c), .EN(e), .CLK_OUT(o), .LOCK(l), .FAIL(f));\n  initial #1000000 \$finish;\nendmodule\n"
    lassign [t::sh iverilog -g2012 -I $inc -I handover -s tb_bad -o $d/tb.vvp handover/zidal.v blocks/ctrl/ctrl.v $d/tb.v] rc out
    if {$rc != 0} { return [list 0 "compile: [string range $out 0 200]"] }
    lassign [t::sh vvp -n $d/tb.vvp] rc out
    list [expr {$rc != 0 && [string match {*unknown CORNER "xx"*known corners: tt*} $out] && ![string match "*finish called at 1000000*" $out]}] \
        "CORNER \"xx\" -> rc $rc: [lindex [split [string trim $out] \n] 0]"
}
