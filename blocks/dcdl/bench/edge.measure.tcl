# Independent dcdl figures (edge.spice): every crossing found here, in one pass over each part's wrdata
# table (edges.txt), with its own pairing of pulses and windows (sched.txt: code fine pw role launch
# change per pulse); then the same keys as delay.measure.tcl, each computed here again.
set vdd [dict get $info vdd]
set half [expr {$vdd / 2.0}]
proc ps {x} { expr {$x * 1e12} }

# one pass: per column the list of {time up|down} crossings of VDD/2, and OUT's samples
proc scan {file half} {
    set fh [open $file]
    gets $fh hdr
    set cols [regexp -all -inline {\S+} $hdr]
    set n [llength $cols]
    set prev {}
    set cr [lrepeat $n {}]
    set ot {}; set ov {}
    set io [lsearch -exact $cols v(out)]
    if {$io < 0 || [lindex $cols 0] ne "time"} { close $fh; error "$file: header without time or v(out)" }
    while {[gets $fh line] >= 0} {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != $n} continue
        set t [lindex $v 0]
        lappend ot $t; lappend ov [lindex $v $io]
        if {$prev ne ""} {
            set tp [lindex $prev 0]
            for {set c 1} {$c < $n} {incr c} {
                set a [lindex $prev $c]; set b [lindex $v $c]
                if {$a < $half && $b >= $half} {
                    lset cr $c end+1 [list [expr {$tp + ($half - $a) * ($t - $tp) / ($b - $a)}] up]
                } elseif {$a >= $half && $b < $half} {
                    lset cr $c end+1 [list [expr {$tp + ($half - $a) * ($t - $tp) / ($b - $a)}] down]
                }
            }
        }
        set prev $v
    }
    close $fh
    set d {}
    for {set c 1} {$c < $n} {incr c} { dict set d [lindex $cols $c] [lindex $cr $c] }
    list $d $ot $ov
}
proc only {l dir} { lmap x $l { expr {[lindex $x 1] eq $dir ? [lindex $x 0] : [continue]} } }
proc node {j} { expr {$j % 8 == 7 ? "v(xdut.xw.t$j)" : "v(xdut.xw.xo[expr {$j / 8}].t[expr {$j % 8}])"} }

set glitch 0; set nmoves 0
foreach pd $parts {
    set part [file tail $pd]
    lassign [scan [file join $pd edges.txt] $half] X ot ov
    set rows {}
    set fh [open [file join $pd sched.txt]]
    while {[gets $fh l] >= 0} { if {[string trim $l] ne ""} { lappend rows [split $l \t] } }
    close $fh
    set np [llength $rows]
    set tend [lindex $ot end]
    foreach s {v(in) v(xref) v(y)} {
        set dn($s) [only [dict get $X $s] down]; set up($s) [only [dict get $X $s] up]
        if {[llength $dn($s)] != $np || [llength $up($s)] != $np} { error "$part: $s has [llength $dn($s)] / [llength $up($s)] edges for $np pulses" }
    }
    set outc [dict get $X v(out)]
    for {set i 0} {$i < $np} {incr i} {
        lassign [lindex $rows $i] c f pw role L sw
        set a [expr {$sw < 0 ? 0.0 : $sw}]
        set b [expr {$i + 1 < $np ? [lindex $rows [expr {$i + 1}] 5] : $tend}]
        if {$i > 0 && $sw >= 0} { incr nmoves }
        set w [lmap x $outc { expr {[lindex $x 0] >= $a && [lindex $x 0] < $b ? $x : [continue]} }]
        set ok [expr {[llength $w] == 2 && [lindex $w 0 1] eq "down" && [lindex $w 1 1] eq "up"}]
        if {$ok} {
            set tf [lindex $w 0 0]; set tr [lindex $w 1 0]
            # the rails away from the two edges: high before and after, low between
            foreach tt $ot vv $ov {
                if {$tt < $a || $tt >= $b} continue
                if {abs($tt - $tf) < 0.3e-9 || abs($tt - $tr) < 0.3e-9} continue
                if {($tt > $tf && $tt < $tr && $vv > 0.1 * $vdd) || (($tt < $tf || $tt > $tr) && $vv < 0.9 * $vdd)} { set ok 0; break }
            }
        }
        if {!$ok} { incr glitch; puts "edge: $part pulse [expr {$i + 1}] (code $c fine $f): OUT not one clean pulse"; continue }
        # the pulse's own tap: its first edges after the change
        set tn [node $c]
        set ta [lmap x [dict get $X $tn] { expr {[lindex $x 0] > $a ? $x : [continue]} }]
        set pf [lindex [only $ta down] 0]; set pr [lindex [only $ta up] 0]
        if {$pf eq "" || $pr eq "" || $pr < $pf} { error "$part: pulse [expr {$i + 1}] not clean at its tap $tn" }
        set rec [dict create code $c fine $f in_f [lindex $dn(v(in)) $i] in_r [lindex $up(v(in)) $i] out_f $tf out_r $tr \
                 x_f [lindex $dn(v(xref)) $i] x_r [lindex $up(v(xref)) $i] y_r [lindex $dn(v(y)) $i] y_f [lindex $up(v(y)) $i] tap_f $pf tap_r $pr]
        # v(y) rises when OUT falls: its "down" list holds Y's falls (OUT rising), kept as y_r/y_f of OUT's edges
        if {![info exists R($part,$role)]} { set R($part,$role) $rec }
        lappend all($part) $rec
    }
    if {$part eq "b"} {
        # the chain pulse: the last pulse, every tap's last edges
        set last [lindex $all(b) end]
        for {set j 0} {$j < 256} {incr j} {
            set x [dict get $X [node $j]]
            set T(f,$j) [ps [expr {[lindex [only $x down] end] - [dict get $last in_f]}]]
            set T(r,$j) [ps [expr {[lindex [only $x up] end] - [dict get $last in_r]}]]
        }
    }
}
result glitches $glitch
result moves $nmoves
foreach p {a b} { if {![dict exists $m code_lock_$p]} { error "no code_lock_$p" } }
set kl [dict get $m code_lock_a]
if {[dict get $m code_lock_b] != $kl} { error "the two parts chose different lock codes" }
result code_lock $kl
# the codes: the chain train gives 0 127 128 255, the other 1 15 16 and the lock code's neighbours
set D {}
foreach {p role cc} [list a c0 0 b c127 127 b c128 128 b chain 255 a c1 1 a c15 15 a c16 16] {
    if {$role in {c15 c16} && ![info exists R($p,$role)] && [dict get $info set] ne "long"} continue
    if {![info exists R($p,$role)]} { error "no clean pulse $p/$role" }
    dict set D $cc $R($p,$role)
}
foreach cc [list [expr {$kl - 1}] $kl [expr {$kl + 1}]] {
    if {$cc < 0 || [dict exists $D $cc]} continue
    if {![info exists R(a,c$cc)]} { error "no clean pulse at code $cc" }
    dict set D $cc $R(a,c$cc)
}
set cl [lsort -integer [dict keys $D]]
foreach cc $cl {
    set r [dict get $D $cc]
    set dd(f,$cc) [ps [expr {[dict get $r out_f] - [dict get $r in_f]}]]
    set dd(r,$cc) [ps [expr {[dict get $r out_r] - [dict get $r in_r]}]]
    result tdf@c$cc $dd(f,$cc); result tdr@c$cc $dd(r,$cc)
    result pwchg@c$cc [expr {$dd(r,$cc) - $dd(f,$cc)}]
    set sp($cc) [ps [expr {([dict get $r out_r] - [dict get $r out_f]) - ([dict get $r tap_r] - [dict get $r tap_f])}]]
    result selpw@c$cc $sp($cc)
}
set slope_r [expr {($dd(r,255) - $dd(r,0)) / 255.0}]
set slope_f [expr {($dd(f,255) - $dd(f,0)) / 255.0}]
result tap [expr {0.5 * ($slope_r + $slope_f)}]
result range [expr {min($dd(r,255) - $dd(r,0), $dd(f,255) - $dd(f,0)) * 1e-3}]
result sel_delay@r [expr {($dd(r,0) - $slope_r) * 1e-3}]
result sel_delay@f [expr {($dd(f,0) - $slope_f) * 1e-3}]
set r0 [dict get $D 0]
result ins@f [expr {([dict get $r0 y_f] - [dict get $r0 x_f]) * 1e9}]
result ins@r [expr {([dict get $r0 y_r] - [dict get $r0 x_r]) * 1e9}]
set nm 0
for {set j 0} {$j < 256} {incr j} { result ttf@t$j $T(f,$j); result ttr@t$j $T(r,$j) }
for {set j 1} {$j < 256} {incr j} {
    set i [expr {$j - 1}]
    foreach e {f r} {
        set s [expr {$T($e,$j) - $T($e,$i)}]
        result step@t${i}_$e $s
        if {!($s > 0)} { incr nm }
    }
}
set p ""
foreach cc $cl {
    foreach e {f r} {
        if {[dict exists $D [expr {$cc + 1}]]} { result step@c${cc}_$e [expr {$dd($e,[expr {$cc + 1}]) - $dd($e,$cc)}] }
        if {$p ne "" && !($dd($e,$cc) > $dd($e,$p))} { incr nm }
    }
    set p $cc
}
result nonmono $nm
result step_lock [expr {0.5 * (($dd(r,[expr {$kl + 1}]) - $dd(r,$kl)) + ($dd(f,[expr {$kl + 1}]) - $dd(f,$kl)))}]
for {set j 0} {$j < 256} {incr j} {
    foreach e {f r} { result inl@t${j}_$e [expr {$T($e,$j) - $T($e,0) - $j * ($T($e,255) - $T($e,0)) / 255.0}] }
}
foreach cc $cl {
    result inl@c${cc}_r [expr {$dd(r,$cc) - $dd(r,0) - $cc * $slope_r}]
    result inl@c${cc}_f [expr {$dd(f,$cc) - $dd(f,0) - $cc * $slope_f}]
}
# fine stage (train a, code 0)
set fr(0) $R(a,c0)
for {set j 1} {$j < 8} {incr j} { if {![info exists R(a,f$j)]} { error "no clean fine pulse $j" }; set fr($j) $R(a,f$j) }
foreach e {f r} slope [list $slope_f $slope_r] {
    for {set j 0} {$j < 8} {incr j} { set fd($j) [ps [expr {[dict get $fr($j) out_$e] - [dict get $fr($j) in_$e]}]]; result td$e@f$j $fd($j) }
    for {set j 0} {$j < 7} {incr j} { result fine_step@f${j}_$e [expr {$fd([expr {$j + 1}]) - $fd($j)}] }
    result fine_range@$e [expr {100.0 * ($fd(7) - $fd(0)) / $slope}]
}
set w0 [expr {$T(r,0) - $T(f,0)}]; set w255 [expr {$T(r,255) - $T(f,255)}]
set tn [expr {0.5 * (($T(r,255) - $T(r,0)) + ($T(f,255) - $T(f,0))) / 255.0}]
result tapn $tn
result dpw_tap [expr {($w255 - $w0) / 255.0}]
result dpw_rel [expr {100.0 * ($w255 - $w0) / (255.0 * $tn)}]
set vals [lmap cc $cl {set sp($cc)}]
set lo [lindex [lsort -real $vals] 0]; set hi [lindex [lsort -real $vals] end]
result dpw_sel [expr {$hi - $lo}]
set s 0.0; set n 0
foreach p {a b} { foreach r $all($p) { set s [expr {$s + ([dict get $r x_r] - [dict get $r x_f]) - ([dict get $r in_r] - [dict get $r in_f])}]; incr n } }
result xpw [ps [expr {$s / $n}]]
set rl [dict get $D $kl]
result pwx [ps [expr {([dict get $rl out_r] - [dict get $rl out_f]) - ([dict get $rl x_r] - [dict get $rl x_f])}]]
