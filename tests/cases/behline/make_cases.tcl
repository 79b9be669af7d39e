# tests/cases/behline/make_cases.tcl -- SYNTHETIC result files of the 8-bit line (blocks/dcdl) in the
# key format its delay and Monte Carlo benches write, for flow/behtables.tcl's tests (tests/t_behline.tcl)
# until the line's own results exist.  None of these numbers is a simulation result: a line is made up
# from known parts (the figures below, loosely after the sizes blocks/dcdl/README.md reports), so a
# test knows what the tables must hold and what the mismatch split must recover.
#   tclsh tests/cases/behline/make_cases.tcl      rewrites tests/cases/behline/results/ (the committed set, a build folder's layout)
# Sourced, it defines synth::write <folder> ?key value ...? (options below) for tests that need other
# draws (more of them, other sigmas, correlated taps).
# Every file starts with a '# SYNTHETIC' comment line (zidal::read_tsv skips it).
namespace eval synth {
    variable here [file dirname [file normalize [info script]]]
    # options: draws, the Monte Carlo's mismatch (ps), the neighbouring taps' coupling c (tap j's
    # step carries c x tap j-1's draw) and the selector parts' shared fraction rho (codes K, K+1)
    variable defaults {runs 30 sa 3.0 sr 8.0 sf 12.0 sx 15.0 c 0.0 rho 0.3 seed 20261217}
    # per corner and view: nominal tap of each edge (their difference: the taps' own pulse-width
    # change, README's dpw), selector base of each edge, input insertion, the bench's Y inverter
    # (rise, fall), line.ins of each edge (ps) and the selector's wiring scale k; after the figures
    # blocks/dcdl/README.md reports from benches run outside make (schematic at tt/ss/ff, tt extracted), the
    # extracted ss and ff after the taps the line-in-CI issue quotes (247 and 103 ps), the rest scaled
    variable corners {
        tt pex {tap_r 158.5 tap_f 159.6 sel_r 1450.0 sel_f 1540.0 in 20.0 inv_r 22.0 inv_f 30.0 ins_r 190.0 ins_f 210.0 k 1.0}
        ss pex {tap_r 247.0 tap_f 248.5 sel_r 2300.0 sel_f 2450.0 in 38.0 inv_r 40.0 inv_f 55.0 ins_r 380.0 ins_f 440.0 k 1.5}
        ff pex {tap_r 103.1 tap_f 103.9 sel_r 940.0 sel_f 1000.0 in 17.0 inv_r 18.0 inv_f 26.0 ins_r 165.0 ins_f 240.0 k 0.7}
        ss sch {tap_r 229.0 tap_f 229.0 sel_r 2180.0 sel_f 2310.0 in 30.0 inv_r 33.0 inv_f 45.0 ins_r 300.0 ins_f 360.0 k 1.5}
        ff sch {tap_r 111.1 tap_f 111.7 sel_r 1010.0 sel_f 1080.0 in 14.0 inv_r 15.0 inv_f 21.0 ins_r 130.0 ins_f 195.0 k 0.7}
        tt sch {tap_r 122.9 tap_f 123.7 sel_r 970.0 sel_f 1020.0 in 16.0 inv_r 22.0 inv_f 30.0 ins_r 150.0 ins_f 190.0 k 1.0}
    }
    variable ls {tt {3.30 400.0 390.0} ss {3.00 600.0 605.0} ff {3.60 285.0 270.0}}
    variable state 1
}

# a deterministic generator (64-bit LCG, the top 53 bits), normal draws by Box-Muller
proc synth::srand {s} { variable state; set state [expr {$s & 0xFFFFFFFFFFFFFFFF}] }
proc synth::uni {} {
    variable state
    set state [expr {($state * 6364136223846793005 + 1442695040888963407) & 0xFFFFFFFFFFFFFFFF}]
    expr {(($state >> 11) + 0.5) / 9007199254740992.0}
}
proc synth::norm {} { expr {sqrt(-2.0 * log([synth::uni])) * cos(6.283185307179586 * [synth::uni])} }

# the nominal line of one corner and view: dict with tn_r tn_f (256), s_r s_f (256), x_r x_f, inv_r inv_f
proc synth::line {p} {
    set L {}
    foreach e {r f} {
        set tap [dict get $p tap_$e]
        # the chain: a tap, longer at each oct hop (every 8th), at the stripes and across the band
        set t [expr {1.05 * $tap + [dict get $p in]}]
        set tn [list $t]
        for {set i 1} {$i < 256} {incr i} {
            set h 0.0
            if {$i % 8 == 0} { set h 0.03 }
            if {$i in {32 96 160 224}} { set h 0.05 }
            if {$i in {64 192}} { set h 0.10 }
            if {$i == 128} { set h 0.12 }
            set t [expr {$t + $tap * (1.0 + $h)}]
            lappend tn $t
        }
        # the selector: the same 8 nodes on every path, the wiring differing by the tree's bits
        set s {}
        for {set k 0} {$k < 256} {incr k} {
            set b {}; for {set j 0} {$j < 8} {incr j} { lappend b [expr {($k >> $j) & 1}] }
            lassign $b b0 b1 b2 b3 b4 b5 b6 b7
            lappend s [expr {[dict get $p sel_$e] + [dict get $p k] * (8.0*$b7 + 5.0*$b6 + 3.0*$b5 - 2.0*$b4 + 1.5*$b3 + 0.5*$b0) * ($e eq "f" ? 1.05 : 1.0)}]
        }
        dict set L tn_$e $tn; dict set L s_$e $s
        dict set L inv_$e [dict get $p inv_$e]
    }
    # the X reference (a copy of the selector path): where line.ins puts it, Y - X_ref = ins at code 0
    # (after X's rising edge Y falls: the inverter's fall)
    foreach e {r f} o {f r} {
        dict set L x_$e [expr {[lindex [dict get $L tn_$e] 0] + [lindex [dict get $L s_$e] 0] + [dict get $p inv_$o] - [dict get $p ins_$e]}]
    }
    return $L
}

proc synth::fmt {x} { format %.4f $x }
proc synth::wfile {dir rel text} {
    set f [file join $dir $rel]
    file mkdir [file dirname $f]
    set h [open $f w]
    puts -nonewline $h "# SYNTHETIC test input (tests/cases/behline/make_cases.tcl), not a simulation result\nkey\tvalue\n$text"
    close $h
}

# the delay bench's result.tsv of one corner and view
proc synth::delay {dir corner view p} {
    set L [synth::line $p]
    foreach e {r f} {
        for {set k 0} {$k < 256} {incr k} { set D($e,$k) [expr {[lindex [dict get $L tn_$e] $k] + [lindex [dict get $L s_$e] $k]}] }
        set tape($e) [expr {($D($e,255) - $D($e,0)) / 255.0}]
    }
    # the 160 MHz lock code: the largest code whose delay (mean of edges) is at most half a period
    set cl 0
    for {set k 0} {$k < 256} {incr k} { if {($D(r,$k) + $D(f,$k)) / 2.0 <= 3125.0} { set cl $k } }
    set codes {0 1 15 16 127 128 255}
    foreach k [list [expr {$cl - 1}] $cl [expr {$cl + 1}]] { if {$k >= 0 && $k <= 255 && $k ni $codes} { lappend codes $k } }
    set t ""
    foreach k [lsort -integer $codes] {
        append t "tdr@c$k\t[synth::fmt $D(r,$k)]\ntdf@c$k\t[synth::fmt $D(f,$k)]\n"
        append t "pwchg@c$k\t[synth::fmt [expr {$D(r,$k) - $D(f,$k)}]]\n"
    }
    for {set j 0} {$j < 256} {incr j} {
        append t "ttr@t$j\t[synth::fmt [lindex [dict get $L tn_r] $j]]\nttf@t$j\t[synth::fmt [lindex [dict get $L tn_f] $j]]\n"
    }
    set fr 0.0; set ff 0.0
    for {set j 0} {$j < 7} {incr j} {
        foreach e {r f} {
            set st [expr {$tape($e) * 0.94 / 7.0 * (1.0 + 0.05 * ($j - 3) / 3.0)}]
            append t "fine_step@f${j}_$e\t[synth::fmt $st]\n"
            set fo($e,[expr {$j + 1}]) [expr {($e eq "r" ? $fr : $ff) + $st}]
            if {$e eq "r"} { set fr $fo(r,[expr {$j + 1}]) } else { set ff $fo(f,[expr {$j + 1}]) }
        }
    }
    for {set j 1} {$j <= 7} {incr j} {
        append t "tdr@f$j\t[synth::fmt [expr {$D(r,0) + $fo(r,$j)}]]\ntdf@f$j\t[synth::fmt [expr {$D(f,0) + $fo(f,$j)}]]\n"
    }
    set tap [expr {($tape(r) + $tape(f)) / 2.0}]
    append t "tap\t[synth::fmt $tap]\n"
    foreach e {r f} { append t "sel_delay@$e\t[format %.6f [expr {($D($e,0) - $tape($e)) / 1000.0}]]\n" }
    # Y = inverted OUT against X_ref, code 0: after X's rising edge Y falls (the inverter's fall)
    append t "ins@r\t[format %.6f [expr {($D(r,0) + [dict get $L inv_f] - [dict get $L x_r]) / 1000.0}]]\n"
    append t "ins@f\t[format %.6f [expr {($D(f,0) + [dict get $L inv_r] - [dict get $L x_f]) / 1000.0}]]\n"
    append t "code_lock\t$cl\n"
    append t "xpw\t[synth::fmt [expr {[dict get $L x_r] - [dict get $L x_f]}]]\n"
    set tn_r [dict get $L tn_r]; set tn_f [dict get $L tn_f]
    append t "dpw_tap\t[synth::fmt [expr {(([lindex $tn_r 255] - [lindex $tn_f 255]) - ([lindex $tn_r 0] - [lindex $tn_f 0])) / 255.0}]]\n"
    synth::wfile $dir dcdl/runs/delay/$corner/$view/result.tsv $t
    return $cl
}

# the Monte Carlo's result.tsv (corner tt, schematic)
proc synth::mc {dir p o} {
    set L [synth::line $p]
    set nr [dict get $o runs]; set c [dict get $o c]; set rho [dict get $o rho]
    # the lock code as the bench finds it (draw 1's nominal line, as the delay bench's rule)
    set K 0
    for {set k 0} {$k < 256} {incr k} {
        set m [expr {([lindex [dict get $L tn_r] $k] + [lindex [dict get $L s_r] $k] + [lindex [dict get $L tn_f] $k] + [lindex [dict get $L s_f] $k]) / 2.0}]
        if {$m <= 3125.0} { set K $k }
    }
    synth::srand [dict get $o seed]
    set t ""; set pws {}; set ds {}; set steps {}
    for {set r 1} {$r <= $nr} {incr r} {
        foreach e {r f} {
            set tn [dict get $L tn_$e]
            # tap j's own draw; step j carries it and c x tap j-1's
            set prev 0.0; set acc 0.0
            for {set j 0} {$j <= $K + 1} {incr j} {
                set a [expr {[dict get $o sa] * [synth::norm]}]
                set acc [expr {$acc + $a + $c * $prev}]
                set prev $a
                set tt($e,$j) [expr {[lindex $tn $j] + $acc}]
                append t "tt$e@mc${r}_t$j\t[synth::fmt $tt($e,$j)]\n"
            }
            set z [synth::norm]
            foreach i {0 1} {
                set s [expr {[dict get $o s$e] * (sqrt($rho) * $z + sqrt(1.0 - $rho) * [synth::norm])}]
                set d($e,$i) [expr {$tt($e,[expr {$K + $i}]) + [lindex [dict get $L s_$e] [expr {$K + $i}]] + $s}]
                append t "td$e@mc${r}_d$i\t[synth::fmt $d($e,$i)]\n"
            }
        }
        set px [expr {[dict get $L x_r] - [dict get $L x_f] + [dict get $o sx] * [synth::norm]}]
        set pw [expr {$d(r,0) - $d(f,0) - $px}]
        lappend pws $pw; lappend ds [expr {($d(r,0) + $d(f,0)) / 2.0}]
        lappend steps [expr {$d(r,1) - $d(r,0)}] [expr {$d(f,1) - $d(f,0)}]
    }
    # the flow's statistics (flow/mcstat.tcl): per-draw keys, n, mu, sigma, min, max, lo3s, hi3s
    foreach {name l} [list pw $pws d $ds step $steps] {
        set i 0
        foreach x $l { append t "$name@mc[incr i]\t[synth::fmt $x]\n" }
        set n [llength $l]; set mu [expr {[tcl::mathop::+ {*}$l] / double($n)}]
        set ss 0.0; foreach x $l { set ss [expr {$ss + ($x - $mu)**2}] }
        set sg [expr {sqrt($ss / ($n - 1))}]
        foreach {k v} [list mu $mu sigma $sg min [tcl::mathfunc::min {*}$l] max [tcl::mathfunc::max {*}$l] \
                           lo3s [expr {$mu - 3*$sg}] hi3s [expr {$mu + 3*$sg}] n $n] {
            append t "${name}_$k\t[expr {$k eq "n" ? $v : [synth::fmt $v]}]\n"
        }
    }
    append t "code_lock\t$K\nmc_runs\t$nr\n"
    synth::wfile $dir dcdl/runs/mc/tt/sch/result.tsv $t
    return $K
}

# write a whole synthetic build folder; options as synth::defaults
proc synth::write {dir args} {
    variable defaults; variable corners; variable ls
    set o [dict merge $defaults $args]
    foreach {c v p} $corners { synth::delay $dir $c $v $p }
    foreach {c v p} $corners { if {$c eq "tt" && $v eq "sch"} { synth::mc $dir $p $o } }
    foreach {c x} $ls {
        lassign $x vh tpr tpf
        set v [expr {$vh + 0.0}]
        synth::wfile $dir lvlshift/runs/clock/$c/pex/result.tsv "tpr@vh${v}_f160e6\t$tpr\ntpf@vh${v}_f160e6\t$tpf\n"
    }
    return $o
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file join $synth::here results]
    file delete -force $out
    synth::write $out
    puts "wrote $out (SYNTHETIC)"
}
