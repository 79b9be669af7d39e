# dcdl delay bench: the line's figures from its four parts (delay.spice; the parts' folders in
# `parts`, each with schedule.tsv and train.txt: the chain read by train::chain, the trains by
# train::read).  Keys (ps unless noted; e = r|f the edge of IN):
#   td<e>@c<k>     IN -> OUT at coarse code k (fine 0): 255 (the chain: IN -> tap 255 composed over its
#                  segments, plus the chain pulse's tap 255 -> OUT), 127 128 (the root train's spaced
#                  pulses from IN), the codes train's 1 15 16 (the group
#                  boundary: every set) and those around the lock code, the fine train's 0 (the first pulse at each
#                  code that is not a wake)
#   td<e>@f<j>     IN -> OUT at code 0, fine j = 0..7 (the fine train)
#   tt<e>@t<j>     IN -> output of tap j, j = 0..255 (the chain), seam (the largest disagreement of
#                  two segments' pulses on the same tap's delay: over 0.5 ps the run is an error)
#   tap, range (ns), tapn, step@t<j>_<e> (tap j -> j+1), step@c<k>_<e> (code k -> k+1 where both are
#   measured), nonmono, inl@t<j>_<e> and inl@c<k>_<e> (against the straight line through both ends),
#   sel_delay@<e> (ns: code-0 delay less one mean tap), ins@<e> (ns: Y less XREF at code 0),
#   fine_step@f<j>_<e>, fine_range@<e> (% of the mean tap), dpw_tap (ps per tap), dpw_rel (%),
#   selpw@c<k> and dpw_sel (the selector's pulse-width change PW(OUT) - PW(tap k), its spread),
#   pwchg@c<k> (PW(OUT) - PW(IN)), xpw (PW(XREF) - PW(IN)), pwx (PW(OUT) - PW(XREF) at the lock code),
#   pwx0 (the same at code 0),
#   code_lock, step_lock, glitches (windows of OUT that are not one clean pulse), moves (code changes),
#   settle@<line> (ns: CODE pin -> select line or group enable, from the probe),
#   wake@c<k>_<e> (the first pulse through path k after the line sat parked, k = 0, 127, 255,
#   less the same code's delay later), again@c<k>_<e> (a code read again after a move back).
source [file join [dict get $info blockdir] bench train.tcl]
set vdd [dict get $info vdd]
set names [lsort [lmap pd $parts {file tail $pd}]]
if {$names ne {chain codes fine root}} { error "want the parts chain, codes, fine and root, have: $names" }
foreach pd $parts {
    set n [file tail $pd]
    if {$n eq "chain"} { set ch [train::chain $pd $vdd] } else { set tr($n) [train::read $pd $vdd] }
}
proc ps {x} { expr {$x * 1e12} }

# the chain: every tap, composed over its segments, and the seams that hold the composition
result seam [ps [dict get $ch seam]]
for {set j 0} {$j < 256} {incr j} {
    foreach e {r f} {
        set tt($e,$j) [ps [dict get $ch tt $e $j]]
        result tt$e@t$j $tt($e,$j)
    }
}

# delays of every clean pulse, first pulse per role
set glitches 0; set moves 0; set why {}
foreach p {root fine codes} {
    incr glitches [dict get $tr($p) glitches]
    incr moves [dict get $tr($p) moves]
    lappend why {*}[dict get $tr($p) why]
    foreach q [dict get $tr($p) pulses] {
        if {![dict exists $q out_f]} continue
        set role [dict get $q role]
        if {[info exists P($p,$role)]} continue
        set P($p,$role) $q
    }
}
result glitches $glitches
result moves $moves
if {$glitches} { puts "glitches: [join $why "\n  "]" }
proc need {key} {
    upvar #0 P P
    if {![info exists P($key)]} { error "no clean pulse $key (a glitch in its window, or not in the train)" }
    return $P($key)
}
# IN -> OUT of a pulse, edge e (ps): from its IN edge, or for a pulse injected inside the line
# (the root part) IN -> its tap from the chain plus its own tap -> OUT
proc dly {q e} {
    upvar #0 tt tt
    if {[dict get $q af] < 0} { return [expr {([dict get $q out_$e] - [dict get $q in_$e]) * 1e12}] }
    expr {$tt($e,[dict get $q code]) + ([dict get $q out_$e] - [dict get $q tap_$e]) * 1e12}
}
# coarse codes: 0 from the fine train, 127 128 from the root train, 255 from the chain, the rest
# from the codes train
set code_lock [dict get $m code_lock]
result code_lock $code_lock
set cset {}
foreach {part role} [list fine c0 root c127 root c128 codes c1 codes c15 codes c16] {
    set c [string range $role 1 end]
    # (15 and 16: the codes train reads them in every set, delay.stim.tcl)
    dict set cset $c [need $part,$role]
}
# the chain pulse at 255: IN -> tap 255 (composed) + its tap 255 -> OUT
set q255 [dict create code 255 af 255 tap_f 0 tap_r 0 out_f [dict get $ch chain sel_f] out_r [dict get $ch chain sel_r] \
    pwo [dict get $ch chain pw_out] pwt [dict get $ch chain pw_tap]]
dict set cset 255 $q255
foreach c [list [expr {$code_lock - 1}] $code_lock [expr {$code_lock + 1}]] {
    if {$c < 0 || [dict exists $cset $c]} continue
    dict set cset $c [need codes,c$c]
}
set codes [lsort -integer [dict keys $cset]]
foreach c $codes {
    set q [dict get $cset $c]
    foreach e {r f} { set d($e,$c) [dly $q $e]; result td$e@c$c $d($e,$c) }
    result pwchg@c$c [expr {$d(r,$c) - $d(f,$c)}]
    # the selector's own pulse-width change: PW(OUT) - PW(tap c) of the same pulse (a low pulse)
    if {$c == 255} { set pwo [dict get $q pwo]; set pwt [dict get $q pwt] } else {
        set pwo [expr {[dict get $q out_r] - [dict get $q out_f]}]
        set pwt [expr {[dict get $q tap_r] - [dict get $q tap_f]}]
    }
    set selpw($c) [ps [expr {$pwo - $pwt}]]
    result selpw@c$c $selpw($c)
}
# the line's mean tap and range, the selector
foreach e {r f} { set tape($e) [expr {($d($e,255) - $d($e,0)) / 255.0}] }
result tap [expr {($tape(r) + $tape(f)) / 2.0}]
result range [expr {min($d(r,255) - $d(r,0), $d(f,255) - $d(f,0)) / 1000.0}]
foreach e {r f} { result sel_delay@$e [expr {($d($e,0) - $tape($e)) / 1000.0}] }
# the first pulse through a path after the line sat parked against the same code's later pulse:
# 0 (woken from 255), 127 (the root train's first), 255 (the chain's pulse ahead of the last segment's)
foreach {part c} {fine 0 root 127} {
    set qw [need $part,wake]
    foreach e {r f} { result wake@c${c}_$e [expr {[dly $qw $e] - $d($e,$c)}] }
}
foreach e {r f} { result wake@c255_$e [ps [expr {[dict get $ch wake sel_$e] - [dict get $ch chain sel_$e]}]] }
# a code read again later in its train (after the move back) against its first reading: the first
# use of a branch of the selector after the line sat parked is slower, as the wake is
foreach part {codes root fine} {
    foreach q [dict get $tr($part) pulses] {
        if {[dict get $q role] ne "again" || ![dict exists $q out_f]} continue
        set cc [dict get $q code]
        if {![dict exists $cset $cc]} continue
        foreach e {r f} { result again@c${cc}_$e [expr {[dly $q $e] - $d($e,$cc)}] }
    }
}
# line.ins: Y (the inverted OUT) less XREF, each edge of X, at code 0
set q [dict get $cset 0]
# (train.tcl: y_f is Y rising, after OUT's falling edge, i.e. after X's falling edge)
result ins@f [expr {([dict get $q y_f] - [dict get $q xref_f]) * 1e9}]
result ins@r [expr {([dict get $q y_r] - [dict get $q xref_r]) * 1e9}]
# the X reference against the path it copies (selector and fine stage, one tap): PW(OUT) - PW(XREF)
# of the code-0 pulse (xref.pw_match; pwx below is the same at the lock code, the taps' change in it)
result pwx0 [ps [expr {([dict get $q out_r] - [dict get $q out_f]) - ([dict get $q xref_r] - [dict get $q xref_f])}]]

# steps: tap to tap (every one), code to code where both are measured; monotonic: every step,
# and the measured codes in order
set nonmono 0
for {set j 0} {$j < 255} {incr j} {
    foreach e {r f} {
        set s [expr {$tt($e,[expr {$j + 1}]) - $tt($e,$j)}]
        result step@t${j}_$e $s
        if {$s <= 0} { incr nonmono }
    }
}
set prev ""
foreach c $codes {
    foreach e {r f} {
        if {[dict exists $cset [expr {$c + 1}]]} {
            set s [expr {$d($e,[expr {$c + 1}]) - $d($e,$c)}]
            result step@c${c}_$e $s
            if {$c == $code_lock} { lappend sl $s }
        }
        if {$prev ne "" && $d($e,$c) <= $d($e,$prev)} { incr nonmono }
    }
    set prev $c
}
result nonmono $nonmono
if {[info exists sl]} { result step_lock [expr {([lindex $sl 0] + [lindex $sl 1]) / 2.0}] }
# INL against the straight line through both ends: the taps (chain pulse) and the measured codes
for {set j 0} {$j < 256} {incr j} {
    foreach e {r f} { result inl@t${j}_$e [expr {$tt($e,$j) - ($tt($e,0) + $j * ($tt($e,255) - $tt($e,0)) / 255.0)}] }
}
foreach c $codes { foreach e {r f} { result inl@c${c}_$e [expr {$d($e,$c) - ($d($e,0) + $c * $tape($e))}] } }
# the fine stage at code 0 (fine train): each step and the range in % of the mean tap
foreach e {r f} {
    set fd(0) [dly [need fine,c0] $e]
    result td$e@f0 $fd(0)
    for {set j 1} {$j <= 7} {incr j} {
        set fd($j) [dly [need fine,f$j] $e]
        result td$e@f$j $fd($j)
        result fine_step@f[expr {$j - 1}]_$e [expr {$fd($j) - $fd([expr {$j - 1}])}]
    }
    result fine_range@$e [expr {100.0 * ($fd(7) - $fd(0)) / $tape($e)}]
}
# the taps' own pulse-width change per tap (chain pulse, tap 0 to tap 255), in % of the mean tap
set pw0 [expr {$tt(r,0) - $tt(f,0)}]; set pw255 [expr {$tt(r,255) - $tt(f,255)}]
set tapn [expr {(($tt(r,255) - $tt(r,0)) + ($tt(f,255) - $tt(f,0))) / 510.0}]
result tapn $tapn
result dpw_tap [expr {($pw255 - $pw0) / 255.0}]
result dpw_rel [expr {100.0 * ($pw255 - $pw0) / 255.0 / $tapn}]
# the selector's pulse-width change over the measured codes: its spread
set sp [lmap c $codes {set selpw($c)}]
result dpw_sel [train::spread $sp]
# XREF's own pulse-width change (every pulse launched from IN), and OUT against XREF at the lock code
set xs [list [ps [expr {([dict get $ch xref_r] - [dict get $ch xref_f]) - ([dict get $ch in_r] - [dict get $ch in_f])}]]]
foreach p {fine codes} {
    foreach q [dict get $tr($p) pulses] {
        lappend xs [ps [expr {([dict get $q xref_r] - [dict get $q xref_f]) - ([dict get $q in_r] - [dict get $q in_f])}]]
    }
}
result xpw [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
set q [dict get $cset $code_lock]
result pwx [ps [expr {([dict get $q out_r] - [dict get $q out_f]) - ([dict get $q xref_r] - [dict get $q xref_f])}]]
# the probe's timing of the select lines and group enables (probe/probe.txt beside this run: every
# CODE bit changed together): how long after the CODE pins each line crosses VDD/2 (ns): S0..S7,
# SB0..SB7, the first and last group enables that open
# (a tagged run, <view>-<tag>, reads the untagged probe its stimulus was placed from)
set pf [file join [file dirname [pwd]] [lindex [split [file tail [pwd]] -] 0] probe probe.txt]
if {![file readable $pf]} { error "no probe table $pf" }
set p {}
foreach l [split [zidal::read_file $pf] \n] { if {[string trim $l] ne ""} { lassign [split $l \t] k v; dict set p $k [string trim $v] } }
set sk {settle@ge2 tge2 settle@ge22 tge22}
for {set j 0} {$j < 8} {incr j} { lappend sk settle@s$j ts$j settle@sb$j tsb$j }
foreach {key a} $sk {
    if {![dict exists $p $a] || ![string is double -strict [dict get $p $a]]} { error "probe table: no $a" }
    result $key [expr {([dict get $p $a] - [dict get $p tsw]) * 1e9}]
}
