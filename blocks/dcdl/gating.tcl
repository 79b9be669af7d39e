# blocks/dcdl/gating.tcl -- the group enables of the 8-bit line (cell line_gate), the one place the
# schematic generator (schgen.tcl) and the layout (layout.tcl) take them from.
# GE_h = 1 when the step n >= 8(h-1), h = 2..31, from the Gray bits G7..G3 = CODE[7:3], by the
# recursive thermometer of a Gray word: T_m(t) = g OR T_(m-1)(t) for t <= 2^(m-1) (T_m(2^(m-1)) = g),
# g AND NOT T_(m-1)(2^m - t) above, T_1(1) = g_0; each term built once (kit or2_1 / nor2b_1; nor2b:
# Y = B_N AND NOT A).  Each Gray bit reaches each enable by one path: a one-bit change cannot glitch
# an enable that stays.  GE17 = T5(16) = G7 is a wire: it gets a buf_1 (G7 sees a gate input).
#   dcdl_gating::cells -> {{instance kitcell {pin net ...}} ...}, the gates in generation order, then
#                         the buffers
namespace eval dcdl_gating { variable gates {} }
proc dcdl_gating::therm {m t} {
    variable gates
    set g G[expr {$m + 2}]
    if {$m == 1} { return G3 }
    set half [expr {1 << ($m - 1)}]
    if {$t == $half} { return $g }
    set net [expr {$m == 5 ? "GE[expr {$t + 1}]" : "t${m}_$t"}]
    if {[dict exists $gates $net]} { return $net }
    if {$t < $half} {
        dict set gates $net [list or2_1 [list A $g B [dcdl_gating::therm [expr {$m - 1}] $t] X $net]]
    } else {
        dict set gates $net [list nor2b_1 [list A [dcdl_gating::therm [expr {$m - 1}] [expr {2 * $half - $t}]] B_N $g Y $net]]
    }
    return $net
}
proc dcdl_gating::cells {} {
    variable gates {}
    set ge {}
    for {set h 2} {$h < 32} {incr h} { dict set ge $h [dcdl_gating::therm 5 [expr {$h - 1}]] }
    set cells {}
    dict for {net g} $gates { lassign $g cell pins; lappend cells [list x$net $cell $pins] }
    dict for {h net} $ge { if {$net ne "GE$h"} { lappend cells [list xb$h buf_1 [list A $net X GE$h]] } }
    return $cells
}
