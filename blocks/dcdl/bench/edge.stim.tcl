# dcdl independent deck (edge.spice), its stimulus: written apart from the delay bench's
# (pulses.tcl is not used): the same codes and moves, placed by its own, plainer rule with wider
# margins, the Gray bits from a bit table, the probe's table read with its own arithmetic.
namespace eval stim {}

# Gray code of step n as eight bits, CODE[7] first: bit i of n xor n/2, from the table of n's bits
proc stim::bits {n} {
    set b {}
    for {set i 7} {$i >= 0} {incr i -1} { lappend b [expr {(($n >> $i) & 1) != (($n >> ($i + 1)) & 1)}] }
    return $b
}
proc stim::node {j} {
    if {$j % 8 == 7} { return "v(xdut.xw.t$j)" }
    return "v(xdut.xw.xo[expr {$j / 8}].t[expr {$j % 8}])"
}

proc stim::text {probe info part} {
    foreach k {tclk tin_f tin_r tout_f tout_r tt0_f tt0_r tt15_f tt15_r} { set $k [dict get $probe $k] }
    # the line's numbers, mean of the two edges
    set dl [expr {$tin_f - $tclk + 25e-12}]
    set d0 [expr {0.5 * (($tout_f - $tin_f) + ($tout_r - $tin_r))}]
    set t0 [expr {0.5 * (($tt0_f - $tin_f) + ($tt0_r - $tin_r))}]
    set tap [expr {0.5 * (($tt15_f - $tt0_f) + ($tt15_r - $tt0_r)) / 15.0}]
    set sel [expr {$d0 - $t0}]
    set k [expr {int(round((0.5 / 160e6 - $d0) / $tap))}]
    if {$k < 0} { set k 0 }
    set q [expr {0.25 / 160e6}]
    # the codes and moves of the delay bench's trains
    # (a: woken from 255 at code 0, fine 1..7, fine 0, 1 (make long: 15, 16), then k-1 k k+1 k, each code a move
    # from the one before unless it is the one before; b: 127 128 127 from 255, the chain pulse last;
    # every pulse a quarter of a 160 MHz period)
    # (the first pulse after the parked line, `wake`, gives no figure: its edges are slower)
    set init 255
    if {$part eq "a"} {
        set seq [list [list 0 0 $q wake]]
        foreach f {1 2 3 4 5 6 7} { lappend seq [list 0 $f $q f$f] }
        lappend seq [list 0 0 $q c0]
        set done {0}
        foreach cc [concat [expr {[dict get $info set] eq "long" ? {1 15 16} : {1}}] [list [expr {$k - 1}] $k [expr {$k + 1}] $k]] {
            if {$cc < 0 || $cc == [lindex $seq end 0]} continue
            lappend seq [list $cc 0 $q [expr {$cc in $done ? "again" : "c$cc"}]]
            lappend done $cc
        }
    } else {
        set seq [list [list 127 0 $q wake] [list 128 0 $q c128] [list 127 0 $q c127] [list 255 0 $q chain]]
    }
    # placement: a change 0.4 ns after the previous pulse is out of OUT (20 % on every delay) and, when
    # the code goes up, after it is past the new tap or the gate it stops at; the next pulse at its tap
    # 0.6 ns after the change, IN high 1.6 ns at least
    set L 0.4e-9; set c $init; set f 0; set rows {}; set pL ""
    foreach p $seq {
        lassign $p nc nf pw role
        if {$pL eq ""} {
            set sw [expr {$nc != $c || $nf != $f ? 0.1e-9 : -1}]
        } else {
            set gate [expr {min(256, 8 * ($c / 8) + 16)}]
            set sw [expr {$pL + $dl + $ppw + 1.2 * ($t0 + $c * $tap + $sel + $f * 40e-12) + 0.4e-9}]
            if {$nc > $c} { set sw [expr {max($sw, $pL + $dl + $ppw + 1.2 * ($t0 + min($nc, $gate - 1) * $tap) + 0.4e-9)}] }
            if {$nc / 8 > $c / 8 && $gate < 256} { set sw [expr {max($sw, $pL + $dl + $ppw + 1.2 * ($t0 + ($gate - 1) * $tap) + 0.4e-9)}] }
            set L [expr {max($pL + $ppw + 1.6e-9, $sw + 0.6e-9 - $dl - 0.85 * ($t0 + $nc * $tap))}]
        }
        lappend rows [list $nc $nf $pw $role $L $sw]
        set pL $L; set ppw $pw; set c $nc; set f $nf
    }
    set tstop [expr {$pL + $dl + $ppw + 1.2 * ($t0 + $c * $tap + $sel) + 0.5e-9}]
    # the schedule for the measure step: one line per pulse
    set fh [open sched.txt w]
    foreach r $rows { puts $fh [join $r \t] }
    close $fh
    # sources
    set vdd [dict get $info vdd]
    set clk "0 $vdd"
    foreach r $rows {
        lassign $r nc nf pw role L sw
        append clk [format " %.6g %s %.6g 0 %.6g 0 %.6g %s" $L $vdd [expr {$L + 50e-12}] [expr {$L + $pw}] [expr {$L + $pw + 50e-12}] $vdd]
    }
    set src "Vclk clk 0 pwl($clk)\n"
    set bits [stim::bits $init]
    for {set i 0} {$i < 8} {incr i} { set gp($i) "0 [expr {[lindex $bits $i] * $vdd}]" }
    for {set i 0} {$i < 3} {incr i} { set fp($i) "0 0" }
    set cb $bits; set cf {0 0 0}
    foreach r $rows {
        lassign $r nc nf pw role L sw
        if {$sw < 0} continue
        set nb [stim::bits $nc]
        set nfb [list [expr {$nf >> 2 & 1}] [expr {$nf >> 1 & 1}] [expr {$nf & 1}]]
        for {set i 0} {$i < 8} {incr i} {
            if {[lindex $cb $i] != [lindex $nb $i]} {
                append gp($i) [format " %.6g %s %.6g %s" $sw [expr {[lindex $cb $i] * $vdd}] [expr {$sw + 50e-12}] [expr {[lindex $nb $i] * $vdd}]]
            }
        }
        for {set i 0} {$i < 3} {incr i} {
            if {[lindex $cf $i] != [lindex $nfb $i]} {
                append fp($i) [format " %.6g %s %.6g %s" $sw [expr {[lindex $cf $i] * $vdd}] [expr {$sw + 50e-12}] [expr {[lindex $nfb $i] * $vdd}]]
            }
        }
        set cb $nb; set cf $nfb
    }
    for {set i 0} {$i < 8} {incr i} { append src "Vb[expr {7 - $i}] b[expr {7 - $i}] 0 pwl($gp($i))\n" }
    for {set i 0} {$i < 3} {incr i} { append src "Vfine[expr {2 - $i}] fn[expr {2 - $i}] 0 pwl($fp($i))\n" }
    # what is written: IN OUT XREF Y, every pulse's own tap, and for the chain train every tap
    set nodes {}
    foreach r $rows { set n [stim::node [lindex $r 0]]; if {$n ni $nodes} { lappend nodes $n } }
    if {$part eq "b"} { for {set j 0} {$j < 256} {incr j} { set n [stim::node $j]; if {$n ni $nodes} { lappend nodes $n } } }
    set wr "wrdata edges.txt v(in) v(out) v(xref) v(y) [join $nodes { }]"
    dict create STIM $src TSTOP [format %.6g $tstop] WR $wr SAVE "save v(in) v(out) v(xref) v(y) [join $nodes { }]" \
        LOCK "echo \"code_lock_$part\t$k\" >> meas.txt"
}
