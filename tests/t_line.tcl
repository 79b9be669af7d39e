# The 8-bit line's pulse trains (blocks/dcdl/bench/pulses.tcl, train.tcl) and the flow pieces they
# run on (flow/sim.tcl parts and probes, flow/gather.tcl):
#   line.gray_between        the Gray bits of every code; the codes a change passes through
#   line.schedule_rules      every train the benches place, at several line timings, keeps the rules
#                            (each change after the previous pulse has left OUT and the taps it may
#                            select are quiet; each pulse at its tap after the change has settled;
#                            IN high a quarter period at least); a train placed with a rule removed
#                            (a patch on a copy of pulses.tcl, tests/cases/line/) is caught; the
#                            root train's pulses spaced: each a whole number n >= 2 of 160 MHz
#                            periods after the one before, its change wread before its nominal
#                            arrival (earlier only for the settling)
#   line.train_reads_glitches a clean synthetic train reads 0 glitches; a runt, an extra and a lost
#                            OUT edge each make one; a change on a tap edge and a pulse at its tap
#                            before the change settled are errors
#   line.spread_min_max      the spread (max - min) and the least range, on unequal inputs both ways
#   flow.gather_rules        gather joins parts; a key two parts wrote, a part on another netlist and
#                            a part that did not finish each fail it
#   flow.sim_part_probe_args sim.tcl refuses a part a bench does not have, a probe of a bench without
#                            its own, and a stimulus without its probe's table
#   line.half_step           the probe at half the max step (3.75 ps): the code-0 delays within 1 ps of
#                            the bench's 7.5 ps, the span of taps 0..15 within 0.15 ps a tap
#   line.supply_settled      the supply deck's sleep reading kept only when settled (its 1 ns and 2 ns
#                            readings within 0.2 % + 1 pA), each code and sign just inside and past
#   line.power_settled       the same for the power bench's sleep and leakage readings (means over
#                            0.5-1.0 and 1.0-1.5 ns), and its A -> uA
namespace eval tline {
    variable dir [file join $zidal::root blocks dcdl bench]
}
proc tline::src {} {
    uplevel #0 [list source [file join $zidal::root flow wave.tcl]]
    uplevel #0 [list source [file join $tline::dir pulses.tcl]]
    uplevel #0 [list source [file join $tline::dir train.tcl]]
}
# a line timing: tap (s), code-0 delay (s); the probe's other figures follow it
proc tline::model {tap d0} {
    dict create delta 80e-12 t0 [expr {$tap * 0.9}] tap $tap sel [expr {$d0 - $tap * 0.9}] d0 $d0 settle 0.45e-9 gesettle 0.25e-9
}
# the rules a placed train keeps (tline::violations returns what breaks them, "" when none), with
# the line's true timing = the model's nominal one (t0 + j tap), inside the lo/hi factors
# the settling a change a -> b waits for: per level when the model has it (level j takes Gray bit
# 7-j), else the overall figure (written apart from pulses::settle_of)
proc tline::settle {m a b} {
    if {![dict exists $m settle7]} { return [dict get $m settle] }
    set ga [pulses::gray $a]; set gb [pulses::gray $b]; set st 0.0
    foreach x $ga y $gb lvl {0 1 2 3 4 5 6 7} { if {$x != $y && [dict get $m settle$lvl] > $st} { set st [dict get $m settle$lvl] } }
    return $st
}
proc tline::violations {m sched init} {
    set bad {}
    set d [dict get $m delta]; set t0 [dict get $m t0]; set tap [dict get $m tap]; set sel [dict get $m sel]
    proc at {t0 tap j} { expr {$t0 + $j * $tap} }
    set prev ""
    foreach p $sched {
        set c [dict get $p code]; set L [dict get $p L]; set S [dict get $p S]; set pw [dict get $p pw]
        if {$prev ne ""} {
            set pc [dict get $prev code]; set pL [dict get $prev L]; set ppw [dict get $prev pw]
            if {$L - ($pL + $ppw) < 0.25 / 160e6 - 1e-15} { lappend bad "pulse $c: IN high [expr {($L - $pL - $ppw) * 1e9}] ns" }
            # the previous pulse left OUT before the change
            set outdone [expr {$pL + $d + $ppw + [at $t0 $tap $pc] + $sel + [dict get $prev fine] * 25e-12}]
            if {$outdone >= $S} { lappend bad "pulse $c: change at [expr {$S * 1e9}] ns before the previous left OUT ([expr {$outdone * 1e9}])" }
            if {$pc == $c} {
                # FINE alone: the pulse reaches the fine stage (past most of the selector) after it settled
                if {$L + $d + [at $t0 $tap $c] + 0.6 * $sel < $S + $pulses::fsettle} { lappend bad "fine change before pulse $c: not settled at the fine stage" }
                set prev $p
                continue
            }
            # every tap the change may select: no pulse of the train on it while the change settles
            foreach j [pulses::between $pc $c] {
                foreach q $sched {
                    if {[dict get $q L] > $L} break
                    set a [expr {[dict get $q L] + $d + [at $t0 $tap $j]}]
                    set b [expr {$a + [dict get $q pw]}]
                    # a pulse stopped at a gate before tap j never reaches it
                    if {$j >= [pulses::gate [dict get $q code]] && [dict get $q L] < $L} continue
                    set st [tline::settle $m $pc $c]
                    if {$a < $S + $st && $b > $S} {
                        if {!($q eq $p && $j == $c && $a >= $S + $st)} {
                            lappend bad "change to $c at [format %.3f [expr {$S * 1e9}]] ns: the pulse launched at [format %.3f [expr {[dict get $q L] * 1e9}]] ns is on tap $j then"
                        }
                    }
                }
            }
            if {$L + $d + [at $t0 $tap $c] < $S + [tline::settle $m $pc $c]} { lappend bad "pulse $c reaches its tap before the change settled" }
        }
        set prev $p
    }
    return $bad
}

set ::tests(line.gray_between) {
    tline::src
    set bad {}
    for {set n 0} {$n < 256} {incr n} {
        set g [expr {$n ^ ($n >> 1)}]
        set want [lmap i {7 6 5 4 3 2 1 0} { expr {($g >> $i) & 1} }]
        if {[pulses::gray $n] ne $want} { lappend bad "gray $n" }
        if {$n < 255 && [pulses::between $n [expr {$n + 1}]] ne [list $n [expr {$n + 1}]]} { lappend bad "between $n [expr {$n + 1}]: [pulses::between $n [expr {$n + 1}]]" }
    }
    foreach {a b want} {1 15 {0 1 14 15} 127 255 {0 127 128 255} 255 0 {0 255} 15 16 {15 16} 0 127 {0 127}} {
        if {[pulses::between $a $b] ne $want} { lappend bad "between $a $b: [pulses::between $a $b], want $want" }
        if {[pulses::between $b $a] ne $want} { lappend bad "between $b $a: [pulses::between $b $a]" }
    }
    list [expr {$bad eq ""}] "256 codes, their +1 moves and 5 jumps both ways[expr {$bad eq "" ? "" : ": [join [lrange $bad 0 4] {; }]"}]"
}

set ::tests(line.schedule_rules) {
    tline::src
    source [file join $tline::dir delay.stim.tcl]
    set bad {}; set n 0
    # tt, ss and ff like timings (schematic and extracted), lock codes from 0 to 20; the last with
    # each level's select lines settling apart (as the extracted line at ss: levels 5 and 6 slowest)
    foreach {tap d0 lv} {123e-12 1.12e-9 {} 177e-12 1.62e-9 {} 86e-12 0.78e-9 {} 158e-12 1.65e-9 {} 247e-12 2.71e-9 {}
                         103e-12 1.07e-9 {} 250e-12 3.2e-9 {} 123e-12 1.12e-9 {0.8e-9 0.9e-9 1.6e-9 1.5e-9 2.8e-9 4.9e-9 6.4e-9 3.1e-9}} {
        set m [tline::model $tap $d0]
        foreach v $lv j {0 1 2 3 4 5 6 7} { if {$v ne ""} { dict set m settle$j $v; dict set m settle 6.4e-9 } }
        set tr [stim::trains $m]
        foreach part {root fine codes} {
            lassign [dict get $tr $part] init seq
            set s [pulses::schedule $m $seq $init]
            incr n
            foreach v [tline::violations $m $s $init] { lappend bad "tap [expr {$tap * 1e12}] ps $part: $v" }
            if {$part ne "root"} continue
            # spaced: whole periods (n >= 2) after the pulse before; a change wread before the
            # nominal arrival at its tap, or earlier
            set T [expr {1.0 / 160e6}]
            foreach a [lrange $s 0 end-1] b [lrange $s 1 end] {
                set x [expr {([dict get $b L] - [dict get $a L]) / $T}]
                if {abs($x - round($x)) > 1e-6 || round($x) < 2} { lappend bad "tap [expr {$tap * 1e12}] ps root: [dict get $b role] [format %.4f $x] periods after the pulse before" }
                if {[dict get $b code] != [dict get $a code]} {
                    set arr [expr {[dict get $b L] + [dict get $m delta] + [dict get $m t0] + [dict get $b code] * $tap}]
                    if {[dict get $b S] > $arr - $pulses::wread + 1e-15} { lappend bad "tap [expr {$tap * 1e12}] ps root: [dict get $b role]'s change [format %.3f [expr {($arr - [dict get $b S]) * 1e9}]] ns before its arrival" }
                }
            }
        }
    }
    # the planted copies of pulses.tcl (tests/cases/line): without the rule for changes of several
    # bits; waiting for the quickest select-line pair of a change instead of the slowest
    set caught {}
    foreach {name lv} {no_between {} settle_min {0.8e-9 0.9e-9 1.6e-9 1.5e-9 2.8e-9 4.9e-9 6.4e-9 3.1e-9}} {
        set copy [file join $::tbuild line schedule]
        file delete -force $copy; file mkdir $copy
        file copy -force [file join $tline::dir pulses.tcl] $copy/pulses.tcl
        set patch [file join $zidal::root tests cases line $name.patch]
        lassign [t::sh patch -s -d $copy -p0 -i $patch] rc out
        if {$rc} { error "the planted patch $name does not apply: $out" }
        namespace delete pulses
        source $copy/pulses.tcl
        set m [tline::model 123e-12 1.12e-9]
        foreach v $lv j {0 1 2 3 4 5 6 7} { if {$v ne ""} { dict set m settle$j $v; dict set m settle 6.4e-9 } }
        set tr [stim::trains $m]
        lassign [dict get $tr codes] init seq
        lappend caught $name [llength [tline::violations $m [pulses::schedule $m $seq $init] $init]]
        namespace delete pulses
        source [file join $tline::dir pulses.tcl]
    }
    set allc [expr {[lindex $caught 1] > 0 && [lindex $caught 3] > 0}]
    list [expr {$bad eq "" && $n == 24 && $allc}] "$n trains at 8 timings keep the rules[expr {$bad eq "" ? "" : ": [join [lrange $bad 0 3] {; }]"}]; planted, violations caught: $caught"
}

# A synthetic train (two pulses, codes 1 then 2) for train::read: IN low pw from L + 0.1 ns, each
# pulse at its tap 0.2 ns later, XREF 0.9 ns later, OUT 1 ns later, Y (inverted OUT) 50 ps after it,
# sampled every 10 ps; `edit` changes OUT or a tap: {runt t} a dip of OUT to 1.0 V for 0.1 ns at t,
# {extra t} an extra OUT pulse at t, {lost i} no OUT pulse i, {tapedge t} the tap of pulse 2 low
# 0.1 ns at t.  The change before pulse 2 is at S2.
proc tline::synth {dir edit {S2 3.0e-9}} {
    file delete -force $dir; file mkdir $dir
    set vdd 1.8
    set pul [list [list 1 0.3e-9] [list 2 3.4e-9]]
    set pw 1.5e-9
    zidal::write_file $dir/schedule.tsv "i\tcode\tfine\tpw\trole\tL\tS\tE\taf\tar\n1\t1\t0\t$pw\tc1\t0.3e-9\t-1\t3e-9\t-1\t-1\n2\t2\t0\t$pw\tc2\t3.4e-9\t$S2\t6e-9\t-1\t-1\n"
    proc lvl {t a b} { expr {$t > $a && $t < $b ? 0.0 : 1.8} }
    set rows "time v(clk) v(in) v(out) v(xref) v(y) v(xdut.xw.xo0.t1) v(xdut.xw.xo0.t2)\n"
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * 10e-12}]
        set in 1.8; set out 1.8; set x 1.8; set t1 1.8; set t2 1.8
        foreach p $pul k {1 2} {
            set a [expr {[lindex $p 1] + 0.1e-9}]; set b [expr {$a + $pw}]
            if {[lvl $t $a $b] == 0} { set in 0.0 }
            if {[lvl $t [expr {$a + 0.9e-9}] [expr {$b + 0.9e-9}]] == 0} { set x 0.0 }
            if {!([lindex $edit 0] eq "lost" && [lindex $edit 1] == $k) && [lvl $t [expr {$a + 1e-9}] [expr {$b + 1e-9}]] == 0} { set out 0.0 }
            if {$k == 1 && [lvl $t [expr {$a + 0.2e-9}] [expr {$b + 0.2e-9}]] == 0} { set t1 0.0 }
            if {$k == 2 && [lvl $t [expr {$a + 0.2e-9}] [expr {$b + 0.2e-9}]] == 0} { set t2 0.0 }
        }
        switch -- [lindex $edit 0] {
            runt    { if {abs($t - [lindex $edit 1]) < 0.05e-9} { set out 1.0 } }
            extra   { if {abs($t - [lindex $edit 1]) < 0.2e-9} { set out 0.0 } }
            tapedge { if {abs($t - [lindex $edit 1]) < 0.05e-9} { set t2 0.0 } }
        }
        # Y: OUT inverted, 50 ps later (the sample 5 steps back)
        lappend ob $out
        set yo [expr {$i >= 5 ? [lindex $ob end-5] : 1.8}]
        append rows "$t $in $in $out $x [expr {1.8 - $yo}] $t1 $t2\n"
    }
    zidal::write_file $dir/train.txt $rows
    return $dir
}
set ::tests(line.train_reads_glitches) {
    tline::src
    set d [file join $::tbuild line train]
    set r {}
    set tr [train::read [tline::synth $d {}] 1.8]
    lappend r clean [dict get $tr glitches]
    set ok [expr {[dict get $tr glitches] == 0 && abs([dict get [lindex [dict get $tr pulses] 1] out_f] - 4.5e-9) < 0.02e-9}]
    foreach {name edit} {runt {runt 5.5e-9} extra {extra 6.5e-9} lost {lost 2}} {
        set tr [train::read [tline::synth $d $edit] 1.8]
        lappend r $name [dict get $tr glitches]
        if {[dict get $tr glitches] != 1} { set ok 0 }
    }
    # the schedule's own faults are errors, never glitches
    foreach {name edit S2} {on_tap_edge {tapedge 3.0e-9} 3.0e-9 too_early {} 3.65e-9} {
        set e [catch {train::read [tline::synth $d $edit $S2] 1.8} msg]
        lappend r $name [expr {$e ? "error" : "read"}]
        if {!$e} { set ok 0 }
    }
    list $ok [join $r " "]
}
set ::tests(line.spread_min_max) {
    tline::src
    set ok [expr {[train::spread {3.0 -2.0 7.5}] == 9.5 && [train::spread {7.5 -2.0 3.0}] == 9.5 && [train::spread {-2.0 7.5}] == 9.5}]
    # the least range of the real results is the shorter edge's (each view and corner measured)
    set n 0
    foreach f [glob -nocomplain $::build/dcdl/runs/delay/*/*/result.tsv] {
        set r [zidal::read_result $f]
        set sr [expr {[dict get $r tdr@c255] - [dict get $r tdr@c0]}]; set sf [expr {[dict get $r tdf@c255] - [dict get $r tdf@c0]}]
        if {abs([dict get $r range] - min($sr, $sf) / 1000.0) > 1e-4 * [dict get $r range] || $sr == $sf} { set ok 0 }
        incr n
    }
    list [expr {$ok && $n > 0}] "spread of unequal lists both ways; range the shorter edge's span on $n runs"
}

# synthetic part folders of bench tb of block gblk (tests/cases/line/gblk): {part meas-lines netlist-sum done?}
proc tline::parts {bd spec} {
    file delete -force $bd
    foreach s $spec {
        lassign $s p lines sum done
        set d [file join $bd runs tb tt sch parts $p]
        file mkdir $d
        zidal::write_result $d/run.info [dict create block gblk bench tb corner tt view sch model tt temp 27 vdd 1.8 vddh 3.3 \
            rc nom netlist /x/gblk.spice step 5p freqs 1 vddhs 1 fpower 1 set short net_R 0 net_C 0 net_M 0 net_X 2 net_sum $sum \
            wall_s 10 sim_ns 2.5 nmc 0 seed 1 blockdir x]
        zidal::write_file $d/meas.txt [join $lines \n]\n
        if {$done} { zidal::write_file $d/done "" }
    }
}
set ::tests(flow.gather_rules) {
    set blk [file join $zidal::root tests cases line gblk]
    set bd [file join $::tbuild line gather]
    set r {}; set ok 1
    foreach {name spec want} {
        joined    {{a {"x\t1" "y\t2"} crc32:1 1} {b {"z\t3"} crc32:1 1}} OK
        dup_key   {{a {"x\t1"} crc32:1 1} {b {"x\t3"} crc32:1 1}} FAIL
        other_net {{a {"x\t1"} crc32:1 1} {b {"z\t3"} crc32:2 1}} FAIL
        not_done  {{a {"x\t1"} crc32:1 1} {b {"z\t3"} crc32:1 0}} FAIL
    } {
        tline::parts $bd $spec
        lassign [t::sh tclsh flow/gather.tcl $blk $bd bench=tb corner=tt view=sch] rc out
        set got [expr {$rc == 0 && [string match "OK*" [lindex [split [string trim $out] \n] end]] ? "OK" : "FAIL"}]
        lappend r "$name $got"
        if {$got ne $want} { set ok 0; lappend r "($out)" }
        if {$name eq "joined"} {
            set res [zidal::read_result $bd/runs/tb/tt/sch/result.tsv]
            set inf [zidal::read_result $bd/runs/tb/tt/sch/run.info]
            if {[dict get $res z] != 3 || [dict get $inf wall_s] != 20 || [dict get $inf sim_ns] != 5 || [dict get $inf parts] != 2} { set ok 0; lappend r "joined: $res / $inf" }
        }
    }
    list $ok [join $r ", "]
}
set ::tests(flow.sim_part_probe_args) {
    set r {}; set ok 1
    foreach {name args pat} {
        part_of_none   {bench=power corner=tt view=sch part=x}    {*has no parts*}
        part_unknown   {bench=delay corner=tt view=sch part=x}    {*runs in parts*}
        probe_borrowed {bench=power corner=tt view=sch phase=probe} {*no probe deck of its own*}
    } {
        lassign [t::sh tclsh flow/sim.tcl blocks/dcdl [file join $::tbuild line simargs dcdl] {*}$args] rc out
        set hit [expr {$rc != 0 && [string match $pat $out]}]
        lappend r "$name [expr {$hit ? "refused" : "NOT refused"}]"
        if {!$hit} { set ok 0; lappend r "($out)" }
    }
    # a stimulus without its probe's table: a scratch build holding the netlist only
    set bd [file join $::tbuild line simargs dcdl]
    file mkdir $bd/netlist
    file copy -force $::build/dcdl/netlist/dcdl.spice $bd/netlist/dcdl.spice
    lassign [t::sh tclsh flow/sim.tcl blocks/dcdl $bd bench=power corner=tt view=sch] rc out
    set hit [expr {$rc != 0 && [string match {*no probe results*} $out]}]
    lappend r "stim_without_probe [expr {$hit ? "refused" : "NOT refused"}]"
    if {!$hit} { set ok 0; lappend r "($out)" }
    list $ok [join $r ", "]
}

# The bench's max step (its STEP line, 7.5 ps with ngspice's default tolerances) against half of it:
# the probe's code-0 delays within 1 ps and the span of taps 0..15 (both edges) within 0.15 ps a tap.
# The half-step probe runs in a scratch build on the same schematic netlist.
set ::tests(line.half_step) {
    set ref $::build/dcdl/runs/delay/tt/sch/probe
    if {![file readable $ref/probe.txt]} { error "no probe at tt/sch in the build ($ref)" }
    set bd [file join $::tbuild line half dcdl]
    file delete -force $bd; file mkdir $bd/netlist
    file copy $::build/dcdl/netlist/dcdl.spice $bd/netlist/dcdl.spice
    set step [zidal::bench_step [file join $zidal::root blocks dcdl bench delay.spice]]
    if {![regexp {^([0-9.]+)p$} $step -> ps]} { error "the delay bench's step '$step' is not in ps" }
    lassign [t::sh tclsh flow/sim.tcl blocks/dcdl $bd bench=delay corner=tt view=sch phase=probe step=[expr {$ps / 2.0}]p] rc out
    if {$rc} { error "half-step probe: $out" }
    foreach d [list $ref $bd/runs/delay/tt/sch/probe] n {a h} {
        set p {}
        foreach l [split [zidal::read_file $d/probe.txt] \n] { if {$l ne ""} { lassign [split $l \t] k v; dict set p $k $v } }
        set x($n,d0f) [expr {[dict get $p tout_f] - [dict get $p tin_f]}]
        set x($n,d0r) [expr {[dict get $p tout_r] - [dict get $p tin_r]}]
        set x($n,spf) [expr {[dict get $p tt15_f] - [dict get $p tt0_f]}]
        set x($n,spr) [expr {[dict get $p tt15_r] - [dict get $p tt0_r]}]
        set st($n) [dict get [zidal::read_result $d/run.info] step]
    }
    # code 0 within 1 ps; the 15 taps within 0.15 ps each (the step's bias grows with the taps: at
    # 7.5 ps about 0.1 ps a tap late against 2.5 ps, measured-facts), 2.25 ps over the span
    set bad {}; set txt {}
    foreach k {d0f d0r spf spr} tol {1.0 1.0 2.25 2.25} {
        set dd [expr {($x(a,$k) - $x(h,$k)) * 1e12}]
        lappend txt "$k [format %+.2f $dd] ps (<= $tol)"
        if {abs($dd) > $tol} { lappend bad $k }
    }
    list [expr {$bad eq "" && $st(a) eq $step && $st(h) eq "[expr {$ps / 2.0}]p"}] "$st(a) against $st(h): [join $txt {, }]"
}

# A pex run reads its probed nets by name: each must be a node of the extracted netlist it includes
# (flow/pex.tcl names a piece of every split net after it).  A copy of the extracted line whose select
# line S5 lost its plain name (renamed to a piece's, as extresist leaves it) is refused before it
# simulates; the untouched copy passes that check (and is stopped right after, at a missing probe).
set ::tests(line.probe_not_a_node_refused) {
    set bd [file join $::tbuild line nonode dcdl]
    file delete -force $bd; file mkdir $bd/netlist $bd/pex $bd/lvs
    file copy $::build/dcdl/netlist/dcdl.spice $bd/netlist/dcdl.spice
    file copy $::build/dcdl/lvs/probes.tsv $bd/lvs/probes.tsv
    set rc [dict get [lindex [zidal::corners tt] 0] rc]
    set src [zidal::read_file $::build/dcdl/pex/dcdl.$rc.spice]
    zidal::write_file $bd/pex/dcdl.$rc.spice $src
    lassign [t::sh tclsh flow/sim.tcl blocks/dcdl $bd bench=power corner=tt view=pex] rc0 out0
    zidal::write_file $bd/pex/dcdl.$rc.spice [regsub -all {(^|\s)S5(?=\s|$)} $src {\1S5.t9}]
    lassign [t::sh tclsh flow/sim.tcl blocks/dcdl $bd bench=power corner=tt view=pex] rc1 out1
    set ok [expr {$rc1 != 0 && [string match {*not a node of*S5*} $out1] && ![string match {*not a node*} $out0] && [string match {*no probe results*} $out0]}]
    list $ok "untouched: [lindex [split [string trim $out0] \n] end]; S5 renamed: [lindex [split [string trim $out1] \n] end]"
}

# A view a bench's '* VIEWS:' line leaves out of the CI form (the delay bench: extracted ss and ff in
# make long) is "not run in this set", never "not measured": the row is then UNMET (listed) when the
# unmet list names it, FAIL when it does not; a run missing where the bench does run (schematic ss) is
# still "not measured" (FAIL, listed or not).  On the real row line.tap, synthetic results.
set ::tests(line.views_not_run_listed) {
    # line.pw_mc: its bench (dcdl/mc) runs the schematic only (its VIEWS line), the row asks sch pex
    foreach r [zidal::read_tsv [zidal::spec_file]] { if {[dict get $r id] eq "line.pw_mc"} { set row $r } }
    set d [file join $::tbuild line views]
    set out {}; set ok 1
    foreach {name skip listed want} {
        ran_listed    {}      1 {*UNMET (listed)*not run in this set*tt/pex*}
        ran_unlisted  {}      0 {*FAIL*not run in this set*not in the unmet list*}
        missing_sch   tt/sch  1 {*FAIL*not measured*tt/sch*}
    } {
        file delete -force $d
        foreach s [check::sources $row $d short] {
            lassign $s c v f
            if {"$c/$v" eq $skip || $v eq "pex"} continue
            zidal::write_result $f [dict create pw_lo3s -5.0 pw_hi3s 5.0]
        }
        set t "[join [dict keys $row] \t]\n[join [dict values $row] \t]\n"
        zidal::write_file $d/spec.tsv $t
        zidal::write_file $d/unmet.tsv "id\tkind\twhy\tbest\tattempts\n[expr {$listed ? "line.pw_mc\trow\tsynthetic\t\t\n" : ""}]"
        zidal::write_file $d/deliv.tsv "id\tkind\twhat\tbrief\tbuilt_when\n"
        lassign [check::run $d short $d/spec.tsv $d/unmet.tsv $d/deliv.tsv 0] text nfail
        set line [lsearch -inline [split $text \n] line.pw_mc*]
        set hit [string match $want $line]
        if {!$hit} { set ok 0 }
        lappend out "$name: [expr {$hit ? "as wanted" : "NOT as wanted: $line"}]"
    }
    list $ok [join $out "; "]
}

# A Monte Carlo mean against the nominal (xcheck key a_mu=b) allows the mean's own sampling error,
# 3 sigma/sqrt(n): just inside it passes, just past it fails, and so does a mean without its spread
# keys' help (a sigma of 0) or with many draws.
set ::tests(line.xcheck_mean_sampling) {
    set r {}; set ok 1
    foreach {name mu sg n want} {inside 19.4 30 30 ok past 19.5 30 30 bad inside_neg -19.4 30 30 ok past_neg -19.5 30 30 bad many 19.4 30 3000 bad nosigma 10.0 0 30 bad exact 0.0 30 30 ok} {
        set res [dict create pw_mu $mu pw_sigma $sg pw_n $n]
        set got [expr {[xcheck::compare $res [dict create pwx 0.0] pw_mu=pwx 3 0.05] eq "" ? "ok" : "bad"}]
        lappend r "$name $got"
        if {$got ne $want} { set ok 0 }
    }
    # (3 sigma/sqrt(n) at 30 draws of 30 ps: 16.43 ps, + abs 3: 19.43 ps; the nominal 0 adds no rel part)
    list $ok [join $r ", "]
}

# ---- pulses inside the line at t = 0 (pulses::segments, fastforward, ics; train::chain) ----------
# the timings of line.schedule_rules: tap (s), code-0 delay (s); the last two the redesigned line's
# fastest (ff schematic) and slowest (ss extracted)
proc tline::timings {} { list 123e-12 1.12e-9 177e-12 1.62e-9 86e-12 0.78e-9 158e-12 1.65e-9 247e-12 2.71e-9 103e-12 1.07e-9 250e-12 3.2e-9 64e-12 0.8e-9 178e-12 2.7e-9 }
set ::tests(line.segments_layout) {
    tline::src
    set q [expr {0.25 / 160e6}]
    set bad {}; set n 0
    foreach {tap d0} [tline::timings] {
        set m [tline::model $tap $d0]
        set s [pulses::segments $m $q]
        set npw0 [expr {max(3, int(round($q / $tap)))}]
        incr n
        set B $pulses::bounds
        set ns [expr {[llength $B] - 1}]
        set want {}
        for {set k 0} {$k < $ns - 1} {incr k} { lappend want seg$k }
        set roles [lmap p $s {dict get $p role}]
        if {$roles ne [concat $want chain wake]} { lappend bad "roles $roles" }
        # every injected stretch inside the line, apart from the next by 3 taps at least
        set st {}
        foreach p $s { if {[dict get $p af] >= 0} { lappend st [list [dict get $p ar] [dict get $p af] [dict get $p role]] } }
        set st [lsort -integer -index 0 $st]
        foreach a [lrange $st 0 end-1] b [lrange $st 1 end] {
            if {[lindex $b 0] - [lindex $a 1] < 3} { lappend bad "tap [expr {$tap * 1e12}]: [lindex $a 2] and [lindex $b 2] [expr {[lindex $b 0] - [lindex $a 1]}] taps apart" }
        }
        foreach x $st { if {[lindex $x 0] < 1 || [lindex $x 1] > 255} { lappend bad "[lindex $x 2] outside the line" } }
        # segment s's pulse starts `discard` taps before its segment; the last one's (the chain pulse)
        # as many more taps back as keep the other pulses' edges at the taps feeding the unselected
        # inputs of path 255 (0 128 192 224 240 248 252 254) `sidew` away from its own at tap 255
        set l [expr {$ns - 1}]
        for {set k 1} {$k < $l} {incr k} {
            set p [lindex $s $k]
            if {[dict get $p af] != [lindex $B $k] - $pulses::discard} { lappend bad "segment $k starts at [dict get $p af]" }
        }
        set a7 [dict get [lindex $s $l] af]
        if {$a7 > [lindex $B $l] - $pulses::discard || $a7 - $npw0 <= [lindex $B $l-1] - $pulses::discard} { lappend bad "segment $l starts at $a7" }
        # no two segments start at the same tap of their oct (their pulses travel together)
        set offs [lmap b [lrange $B 1 $l] { expr {$b % 8} }]
        if {[llength [lsort -unique $offs]] != $l} { lappend bad "segment starts at oct taps $offs" }
        set mine [list [expr {(255 - $a7 + 0.5) * $tap}] [expr {(255 - $a7 + $npw0 + 0.5) * $tap}]]
        foreach p [lreplace $s $l $l] {
            foreach x {0 128 192 224 240 248 252 254} {
                if {[dict get $p af] < 0} {
                    set ts [list [expr {[dict get $p L] + [dict get $m delta] + [dict get $m t0] + $x * $tap}]]
                    lappend ts [expr {[lindex $ts 0] + [dict get $p pw]}]
                } else {
                    set ts {}
                    foreach a [list [dict get $p af] [dict get $p ar]] { if {$x >= $a} { lappend ts [expr {($x - $a + 0.5) * $tap}] } }
                }
                foreach t1 $ts { foreach t2 $mine {
                    if {abs($t1 - $t2) < $pulses::sidew} { lappend bad "tap [expr {$tap * 1e12}]: [dict get $p role] at tap $x [format %.3f [expr {($t1 - $t2) * 1e9}]] ns from the chain pulse at 255" }
                } }
            }
        }
        # the run lasts until every segment's pulse is past its seam and the chain pulse out of OUT
        set tstop [dict get [lindex $s end] tstop]
        set npw [expr {int(round($q / $tap))}]
        set lmax 0
        for {set k 1} {$k < $l} {incr k} { set lmax [expr {max($lmax, [lindex $B [expr {$k + 1}]] - [lindex $B $k])}] }
        set need [expr {($lmax + $pulses::discard + $pulses::overlap + $npw) * $tap}]
        if {$tstop < $need || $tstop < [dict get [lindex $s $l] E]} { lappend bad "tap [expr {$tap * 1e12}]: tstop [expr {$tstop * 1e9}] ns short" }
        # the .ic line holds two taps per injected pulse
        set ic [pulses::ics $s 1.8]
        if {[llength [regexp -all -inline {=} $ic]] != 2 * [llength $st]} { lappend bad "ics: $ic" }
    }
    # a pulse too wide for a segment (tap 40 ps: 39 taps) and two pulses on one held tap are errors
    set e1 [catch {pulses::segments [tline::model 40e-12 0.5e-9] $q} m1]
    set p1 [dict create af 40 ar 30]; set p2 [dict create af 50 ar 40]
    set e2 [catch {pulses::ics [list $p1 $p2] 1.8} m2]
    list [expr {$bad eq "" && $n == [llength [tline::timings]] / 2 && $e1 && $e2}] "$n layouts[expr {$bad eq "" ? "" : ": [join [lrange $bad 0 3] {; }]"}]; too wide: [expr {$e1 ? "refused" : "accepted"}]; shared held tap: [expr {$e2 ? "refused" : "accepted"}]"
}
set ::tests(line.fastforward) {
    tline::src
    # (the Monte Carlo's train: the one the benches fast-forward)
    source [file join $tline::dir mc.stim.tcl]
    set bad {}; set n 0; set inj 0; set skipped 0
    foreach {tap d0} [tline::timings] {
        set m [tline::model $tap $d0]
        lassign [stim::mcseq $m] init seq
        set nat [pulses::schedule $m $seq $init]
        set ff [pulses::fastforward $m $nat]
        incr n
        set p1 [lindex $ff 0]
        set shift [expr {[dict get [lindex $nat end] tstop] - [dict get [lindex $ff end] tstop]}]
        # (a lock code near 0 leaves no room ahead of the first pulse's tap: nothing skipped, every
        # pulse from IN as scheduled)
        if {[dict get $p1 af] < 0} {
            if {$shift != 0} { lappend bad "tap [expr {$tap * 1e12}]: moved with no pulse injected" }
            if {[dict get $p1 code] - $pulses::discard > 2 * int(round([dict get $p1 pw] / $tap)) + 2} { lappend bad "tap [expr {$tap * 1e12}]: nothing injected at code [dict get $p1 code]" }
        } else {
            incr skipped
            if {[dict get $p1 af] > [dict get $p1 code] - $pulses::discard} { lappend bad "tap [expr {$tap * 1e12}]: first pulse at tap [dict get $p1 af]" }
            if {$shift <= 0} { lappend bad "tap [expr {$tap * 1e12}]: nothing skipped" }
        }
        set pl ""
        foreach a $nat b $ff {
            if {[dict get $b af] >= 0} {
                incr inj
                if {[dict get $b ar] < 1} { lappend bad "pulse [dict get $b role] sticks out of the line" }
            } elseif {[dict get $b L] < 0.3e-9 - 1e-15} { lappend bad "pulse [dict get $b role] launched at [dict get $b L]" }
            if {[dict get $b S] >= 0 && abs([dict get $a S] - $shift - [dict get $b S]) > 1e-15} { lappend bad "a change moved by other than the start" }
            if {$pl ne "" && [dict get $b L] <= $pl} { lappend bad "pulses out of order" }
            set pl [dict get $b L]
        }
    }
    # a train whose line is not parked at the first pulse's code cannot be fast-forwarded
    set m [tline::model 123e-12 1.12e-9]
    set e1 [catch {pulses::fastforward $m [pulses::schedule $m [list [list 128 0 1.5625e-9 wake]] 255]} m1]
    list [expr {$bad eq "" && $e1 && $skipped >= $n / 2 && $inj >= $skipped}] "$n Monte Carlo trains, $skipped fast-forwarded, $inj pulses injected[expr {$bad eq "" ? "" : ": [join [lrange $bad 0 3] {; }]"}]; a moved start refused: [expr {$e1 ? "yes" : "no"}]"
}
# A synthetic chain run (pulses::segments at tap 123 ps): every tap's output with 20 ps linear
# edges, every pulse at one tap per `tap`; `edit`: {seam s d} segment s's pulse d s slower a tap
# until 2 taps into its segment, {die s j} segment s's pulse stops at tap j, {outextra} a third OUT
# pulse, {nocol j} tap j's column left out
proc tline::synth_chain {dir edit {tapps 123}} {
    file delete -force $dir; file mkdir $dir
    set m [tline::model [expr {$tapps * 1e-12}] 1.12e-9]
    set tap [dict get $m tap]; set q [expr {0.25 / 160e6}]
    set s [pulses::segments $m $q]
    pulses::write $s $m [file join $dir schedule.tsv]
    set tstop [dict get [lindex $s end] tstop]
    set r 20e-12; set sel 1.0e-9
    # low intervals of tap j: {a b}
    proc iv {p j tap edit} {
        set af [dict get $p af]; set ar [dict get $p ar]; set role [dict get $p role]
        if {$af < 0} {
            set a [expr {[dict get $p L] + 0.1e-9 + $j * $tap}]
            return [list [list $a [expr {$a + [dict get $p pw]}]]]
        }
        set ex 0.0
        if {[lindex $edit 0] eq "seam" && $role eq "seg[lindex $edit 1]"} {
            set lim [expr {[lindex $pulses::bounds [lindex $edit 1]] + 1}]
            set ex [expr {[lindex $edit 2] * (min($j, $lim) - $af)}]
        }
        if {[lindex $edit 0] eq "die" && $role eq "seg[lindex $edit 1]" && $j >= [lindex $edit 2]} { return {} }
        set tf [expr {$j >= $af ? ($j - $af) * $tap + 10e-12 + $ex : -1.0}]
        set tr [expr {$j >= $ar ? ($j - $ar) * $tap + 10e-12 + $ex : -1.0}]
        if {$j < $ar} { return {} }
        return [list [list $tf $tr]]
    }
    proc lvl {t ivs r} {
        set v 1.8
        foreach x $ivs {
            lassign $x a b
            set u [expr {$t < $a - $r / 2 || $t > $b + $r / 2 ? 1.8 : ($t < $a + $r / 2 && $a >= 0 ? 1.8 * ($a + $r / 2 - $t) / $r : ($t > $b - $r / 2 ? 1.8 * ($t - $b + $r / 2) / $r : 0.0))}]
            if {$u < $v} { set v $u }
        }
        return $v
    }
    set cols {time v(clk) v(in) v(out) v(xref) v(y)}
    for {set j 0} {$j < 256} {incr j} {
        if {[lindex $edit 0] eq "nocol" && $j == [lindex $edit 1]} continue
        lappend cols [pulses::vec [pulses::tapnet $j]]
    }
    set seg0 [lindex $s 0]
    set inv [list [list [expr {[dict get $seg0 L] + 0.05e-9}] [expr {[dict get $seg0 L] + 0.05e-9 + [dict get $seg0 pw]}]]]
    set xv [lmap x $inv {list [expr {[lindex $x 0] + 0.9e-9}] [expr {[lindex $x 1] + 0.9e-9}]}]
    for {set j 0} {$j < 256} {incr j} {
        set I($j) {}
        foreach p $s { lappend I($j) {*}[iv $p $j $tap $edit] }
    }
    set ov [lmap x $I(255) {list [expr {[lindex $x 0] + $sel}] [expr {[lindex $x 1] + $sel}]}]
    if {$edit eq "outextra"} { lappend ov [list [expr {$tstop - 0.6e-9}] [expr {$tstop - 0.3e-9}]] }
    set rows [join $cols " "]\n
    for {set t 0.0} {$t <= $tstop} {set t [expr {$t + 10e-12}]} {
        set row [list $t [lvl $t $inv $r] [lvl $t $inv $r] [lvl $t $ov $r] [lvl $t $xv $r] 0.0]
        for {set j 0} {$j < 256} {incr j} {
            if {[lindex $edit 0] eq "nocol" && $j == [lindex $edit 1]} continue
            lappend row [lvl $t $I($j) $r]
        }
        append rows [join $row " "]\n
    }
    zidal::write_file [file join $dir train.txt] $rows
    return $dir
}
set ::tests(line.chain_reads) {
    tline::src
    set d [file join $::tbuild line chain]
    set r {}; set ok 1
    set ch [train::chain [tline::synth_chain $d {}] 1.8]
    # every tap one `tap` after the one before, on each edge; the chain pulse's tap 255 -> OUT
    set worst 0.0
    foreach e {f r} { for {set j 1} {$j < 256} {incr j} {
        set x [expr {abs([dict get $ch tt $e $j] - [dict get $ch tt $e [expr {$j - 1}]] - 123e-12)}]
        if {$x > $worst} { set worst $x }
    } }
    lappend r "clean: worst tap [format %.3f [expr {$worst * 1e12}]] ps off, seam [format %.3f [expr {[dict get $ch seam] * 1e12}]] ps, sel [format %.1f [expr {[dict get $ch chain sel_f] * 1e12}]] ps"
    if {$worst > 0.05e-12 || abs([dict get $ch chain sel_f] - 1e-9) > 0.05e-12} { set ok 0 }
    # a seam just inside and just past its limit, read, and an error: 0.5 % of the tap at 123 ps
    # (0.615 ps), the 0.5 ps floor at 90 ps (0.5 % would be 0.45 ps)
    foreach {tp dt want} {123 0.60e-12 read 123 0.63e-12 error 90 0.48e-12 read 90 0.52e-12 error} {
        set e [catch {train::chain [tline::synth_chain $d [list seam 3 $dt] $tp] 1.8} msg]
        set got [expr {$e ? "error" : "read"}]
        lappend r "seam [expr {$dt * 1e12}] ps at a $tp ps tap: $got"
        if {$got ne $want} { set ok 0 }
    }
    foreach {name edit} {died {die 4 140} extra_out outextra no_column {nocol 77}} {
        set e [catch {train::chain [tline::synth_chain $d $edit] 1.8} msg]
        lappend r "$name: [expr {$e ? "error" : "read"}]"
        if {!$e} { set ok 0 }
    }
    list $ok [join $r "; "]
}

# The supply deck's sleep readings (supply.measure.tcl on synthetic meas.txt files): each code's
# reading at 2 ns is kept only when the one at 1 ns is within 0.2 % + 1 pA of it (settled); one code
# unsettled with the other settled, each way round and each sign, fails, as does a missing reading.
proc tline::supply_meas {dir c0 c0_1 c255 c255_1} {
    file delete -force $dir; file mkdir $dir
    zidal::write_file $dir/run.info "key\tvalue\nblock\tdcdl\nblockdir\t[file join $zidal::root blocks dcdl]\nbench\tsupply\n"
    set t "idd\t170.8\ncode_lock\t9\n"
    foreach {k v} [list istat@c0 $c0 istat1ns@c0 $c0_1 istat@c255 $c255 istat1ns@c255 $c255_1] {
        if {$v ne ""} { append t "$k\t$v\n" }
    }
    zidal::write_file $dir/meas.txt $t
    set e [catch {exec tclsh [file join $zidal::root flow measure.tcl] $dir 2>@1} msg]
    if {$e} { return error }
    return [dict get [zidal::read_result $dir/result.tsv] istat@c0]
}
set ::tests(line.supply_settled) {
    set d [file join $::tbuild line supply]
    set r {}; set ok 1
    # 0.2 % of 0.2210 uA is 442 pA, + 1 pA: 443 pA
    foreach {name c0 c0_1 c255 c255_1 want} {
        settled          0.2210 0.2210010 0.2212 0.2212 0.221
        c0_inside_up     0.2210 0.2214420 0.2212 0.2212 0.221
        c0_past_up       0.2210 0.2214440 0.2212 0.2212 error
        c0_inside_down   0.2210 0.2205580 0.2212 0.2212 0.221
        c0_past_down     0.2210 0.2205560 0.2212 0.2212 error
        c255_past_up     0.2210 0.2210 0.2212 0.2216440 error
        c255_past_down   0.2210 0.2210 0.2212 0.2207560 error
        c0_1ns_missing   0.2210 {} 0.2212 0.2212 error
        c255_missing     0.2210 0.2210 {} 0.2212 error
    } {
        set got [tline::supply_meas $d $c0 $c0_1 $c255 $c255_1]
        lappend r "$name: $got"
        if {$got ne $want} { set ok 0 }
    }
    list $ok [join $r "; "]
}

# The power bench's sleep readings (power.measure.tcl on a synthetic clean train and meas.txt, A):
# each of istat@c255, istat@c0, ileak kept only when its mean over 1.0-1.5 ns is within 0.2 % + 1 pA
# of the one over 0.5-1.0 ns; one reading unsettled, the others settled, each sign, fails.
proc tline::power_meas {dir edit} {
    tline::synth $dir {}
    zidal::write_file $dir/run.info "key\tvalue\nblock\tdcdl\nblockdir\t[file join $zidal::root blocks dcdl]\nbench\tpower\nvdd\t1.8\nset\tshort\n"
    set v [dict create istat@c255 221.2e-9 istat_early@c255 221.2e-9 istat@c0 221.0e-9 istat_early@c0 221.0e-9 ileak 221.1e-9 ileak_early 221.1e-9]
    foreach {k x} $edit { if {$x eq ""} { dict unset v $k } else { dict set v $k $x } }
    set t "q@k100\t1.7e-12\nqspan@k100\t1e-8\ncode@k100\t9\n"
    dict for {k x} $v { append t "$k\t$x\n" }
    zidal::write_file $dir/meas.txt $t
    if {[catch {exec tclsh [file join $zidal::root flow measure.tcl] $dir 2>@1} msg]} { return error }
    set r [zidal::read_result $dir/result.tsv]
    return [format %.4f [dict get $r istat@c0]]/[format %.4f [dict get $r istat@c255]]/[format %.4f [dict get $r ileak]]
}
set ::tests(line.power_settled) {
    set d [file join $::tbuild line power]
    set r {}; set ok 1
    # 0.2 % of 221.0 nA is 442 pA, + 1 pA: 443 pA
    foreach {name edit want} {
        settled          {}                              0.2210/0.2212/0.2211
        c0_inside_up     {istat_early@c0 221.442e-9}     0.2210/0.2212/0.2211
        c0_past_up       {istat_early@c0 221.444e-9}     error
        c0_inside_down   {istat_early@c0 220.558e-9}     0.2210/0.2212/0.2211
        c0_past_down     {istat_early@c0 220.556e-9}     error
        c255_past_up     {istat_early@c255 221.645e-9}   error
        c255_past_down   {istat_early@c255 220.755e-9}   error
        ileak_past_up    {ileak_early 221.545e-9}        error
        ileak_past_down  {ileak_early 220.655e-9}        error
        c0_early_missing {istat_early@c0 {}}             error
        c255_missing     {istat@c255 {}}                 error
        ileak_garbled    {ileak x}                       error
    } {
        set got [tline::power_meas $d $edit]
        lappend r "$name: $got"
        if {$got ne $want} { set ok 0 }
    }
    list $ok [join $r "; "]
}
