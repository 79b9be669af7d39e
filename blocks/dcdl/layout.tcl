# dcdl layout (Magic Tcl): the 8-bit delay line.  Contract (flow/layout.tcl): sourced inside
# Magic with cell dcdl loaded and editable, the helpers of flow/maglib.tcl (ml::*) loaded;
# builds the sub-cells line_tap, line_mux, line_muxr, line_fine, line_gate, line_ctl,
# line_oct; never saves.  Device sizes from blocks/dcdl/params.tcl (the schematic's source).
# ::P(only) = a cell name builds that cell alone (a leaf check), nothing else.
# Coordinates in microns (ml::begin um).
#
# Transistor-level cells (line_tap, line_mux, line_muxr, line_fine) are drawn on rows of
# height H (not the hd 2.72 um: the mux's split enable gates need a taller band), each with
# its own body ties at its left edge, rails on y 0 (VSS) and y H (VDD), n devices at the
# bottom (from y 0.235), p devices at the top (to y H - 0.235); the band between holds the
# poly contacts and the cell's wiring (levels named below per cell).
namespace eval dcdl {
    variable nb 0.235   ;# n diffusion bottom / p diffusion top distance from the rails
    variable ytH {}     ;# row height -> n+/p+ implant boundary above the VSS rail (the same in
                        ;# every cell of that height: set by build_all)
}
set dcdl::dir [file dirname [file normalize [info script]]]
namespace eval dcdl { variable P; source [file join $dcdl::dir params.tcl] }   ;# (variable first: else params.tcl would write the flow's global P)
source [file join $dcdl::dir gating.tcl]
if {![info exists dcdl::P(wc_sites)]} { set dcdl::P(wc_sites) 30 }   ;# tree column channel width, sites
foreach {k v} [array get ::P] { set dcdl::P($k) $v }

# microns on the 0.005 grid, and rounded up to a 0.02 um multiple
proc dcdl::g {v} { expr {round($v*200.0)/200.0} }
proc dcdl::up {v} { expr {ceil($v/0.02 - 1e-6)*0.02} }
# a cell width: whole hd sites (0.46 um), so the rail contacts of cells placed on the site grid
# coincide where two rows share a rail (Magic: contacts may not partially overlap across cells)
proc dcdl::sites {v} { expr {ceil($v/0.46 - 1e-6)*0.46} }
proc dcdl::ii {v} { ml::i $v }
# a cell's frame: rails, n-well, ties, FIXED_BBOX and implant hints
# Body ties in a column at the cell's left edge (x 0..0.46, one hd site: ml::cc_ties), the
# devices from x 0.6.  Implant hints on the site grid: n+ over the whole width along the VSS
# rail (0.18 um, under the p-tap too) and over the n devices, p+ over the whole width along the
# VDD rail and over the p devices; the n+/p+ boundary at the same height yt (dcdl::yt) in every
# cell, inverted in the tie column 0.4 um higher (p+ from 0.195 um up to yt + 0.4, n+ from there
# up to 0.195 um short of the VDD rail line: no corner where four implant quadrants meet).  Cells side by side and rows sharing a rail, mirrored or not, then meet
# edge to edge, never corner to corner.
proc dcdl::frame {W H nwy ntop pbot {ties {}} {nwr 0.19}} {
    ml::cc_rails $W $H
    ml::rect nwell -0.19 $nwy [expr {$W + $nwr}] [expr {$H + 0.19}]
    property FIXED_BBOX "0 0 [ml::i $W] [ml::i $H]"
    variable ytH
    set yt [expr {[dict exists $ytH $H] ? [dict get $ytH $H] : max(1.3, [dcdl::g [expr {$ntop + 0.13}]])}]
    set yt2 [expr {$yt + 0.4}]
    if {$yt < $ntop + 0.13 - 1e-6 || $yt2 > $nwy + 0.095 + 1e-6 || $yt > $pbot - 0.13 + 1e-6} {
        error "dcdl: implant boundary $yt does not fit a cell (ntop $ntop nwy $nwy pbot $pbot)"
    }
    # tie columns: at x 0 and at the x given (a wide cell's extra columns, 0.46 um each)
    set e [ml::i 0.195]; set h [ml::i $H]; set t [ml::i $yt]; set t2 [ml::i $yt2]
    set hn {}; set hp {}
    set x0 0
    foreach xt [concat 0 $ties] {
        ml::cc_ties $H $nwy [expr {$xt + 0.145}]
        set a [ml::i $xt]; set b [ml::i [expr {$xt + 0.46}]]
        lappend hn $a 0 $b $e $a $t2 $b [expr {$h - $e}]
        lappend hp $a [expr {$h - $e}] $b $h $a $e $b $t2
        if {$xt > 0} { lappend hn [ml::i $x0] 0 $a $t; lappend hp [ml::i $x0] $t $a $h }
        set x0 [expr {$xt + 0.46}]
    }
    lappend hn [ml::i $x0] 0 [ml::i $W] $t; lappend hp [ml::i $x0] $t [ml::i $W] $h
    property MASKHINTS_NSDM $hn
    property MASKHINTS_PSDM $hp
}
proc dcdl::gate {x L y1 y2} { ml::rect poly $x $y1 [expr {$x + $L}] $y2 }
proc dcdl::pin {name idx layer x1 y1 x2 y2} {
    ml::pin $name $idx $layer $x1 $y1 $x2 $y2 -paint 0 \
        -class [expr {$name in {VDD VSS} ? "inout" : ($name in {Y} ? "output" : "input")}]
}

# ---------------------------------------------------------------- line_tap
# VDD VSS A EN Y: inverter A -> M (left island), NAND2 (M, EN) -> Y (right island).
#   n: [VSS] A [M] | [Y] M [x] EN [VSS]      p: [VDD] A [M] | [VDD] M [Y] EN [VDD]
# Band levels: yP (poly contacts A, M, EN; M joins its gate on li), yC = yP + 0.40 (the chain
# wire: Y's met1 runs at yC, and A's met1 pad reaches up to it, so tap k's Y meets tap k+1's
# A on one met1 line).  Returns {W H}; dcdl::tapgeo holds the pin positions.
proc dcdl::tap_need {} {
    variable P
    expr {1.085 + max($P(wn_inv),$P(wn_nand)) + max($P(wp_inv),$P(wp_nand))}
}
proc dcdl::build_tap {H {Wmin 0}} {
    variable P; variable nb
    set L $P(l_tap)
    set wni $P(wn_inv); set wpi $P(wp_inv); set wnn $P(wn_nand); set wpn $P(wp_nand)
    set pt [expr {$H - $nb}]
    set ntop [expr {$nb + max($wni,$wnn)}]; set pbot [expr {$pt - max($wpi,$wpn)}]
    set yP [dcdl::g [expr {$ntop + 0.275}]]; set yC [expr {$yP + 0.40}]
    if {$pbot < $yP + 0.32} { error "line_tap: row height $H too small" }
    set nwy [dcdl::g [expr {$pbot - 0.18}]]   ;# as high as the p devices allow: the tie column's n-tap stays above the implant boundary
    set cL 0.64; set gA 0.865; set gAr [expr {$gA + $L}]
    set cM [expr {$gAr + 0.055}]; set invR [expr {$cM + 0.21}]
    set d2 [expr {$invR + 0.27}]; set cY1 [expr {$d2 + 0.04}]
    set gM [expr {$cY1 + 0.225}]; set gMr [expr {$gM + $L}]; set gMc [expr {$gM + $L/2.0}]
    set cY2 [expr {$gMr + 0.055}]
    set gE [expr {$cY2 + 0.225}]; set gEr [expr {$gE + $L}]
    set cR [expr {$gEr + 0.055}]; set dR [expr {$cR + 0.21}]
    set W [dcdl::sites [expr {max($dR + 0.13, $cR + 0.355, $Wmin)}]]
    load line_tap -silent
    ml::clear
    dcdl::frame $W $H $nwy $ntop $pbot
    ml::rect ndiff 0.6 $nb $invR [expr {$nb + $wni}]
    ml::rect pdiff 0.6 [expr {$pt - $wpi}] $invR $pt
    ml::rect ndiff $d2 $nb $dR [expr {$nb + $wnn}]
    ml::rect pdiff $d2 [expr {$pt - $wpn}] $dR $pt
    foreach g [list $gA $gM $gE] { dcdl::gate $g $L [expr {$nb - 0.13}] [expr {$pt + 0.13}] }
    # contact columns
    ml::cc_col ndiff $cL $nb [expr {$nb + $wni}] 0
    ml::cc_col pdiff $cL [expr {$pt - $wpi}] $pt $H
    lassign [ml::cc_col ndiff $cM $nb [expr {$nb + $wni}]] a -
    lassign [ml::cc_col pdiff $cM [expr {$pt - $wpi}] $pt] - b
    ml::rect li $cM $a [expr {$cM + 0.17}] $b
    lassign [ml::cc_col ndiff $cY1 $nb [expr {$nb + $wnn}]] - - ycn
    ml::cc_col pdiff $cY1 [expr {$pt - $wpn}] $pt $H
    lassign [ml::cc_col pdiff $cY2 [expr {$pt - $wpn}] $pt] - - ycp
    ml::cc_col ndiff $cR $nb [expr {$nb + $wnn}] 0
    ml::cc_col pdiff $cR [expr {$pt - $wpn}] $pt $H
    # A: gate jogs left to a contact over the left rail column
    set xA [expr {$cL + 0.085}]
    ml::rect poly [expr {$xA - 0.135}] [expr {$yP - 0.165}] $gAr [expr {$yP + 0.165}]
    ml::cc_pad $xA $yP m1
    ml::rect m1 [expr {$xA - 0.115}] [expr {$yP - 0.145}] [expr {$xA + 0.115}] [expr {$yC + 0.115}]
    # M: li from the M column to the contact on gate M
    ml::rect li $cM [expr {$yP - 0.085}] $gMc [expr {$yP + 0.085}]
    ml::cc_pad $gMc $yP
    # EN: gate jogs right to a contact over the right rail column
    set xE [expr {$cR + 0.085}]
    ml::rect poly $gE [expr {$yP - 0.165}] [expr {$xE + 0.135}] [expr {$yP + 0.165}]
    ml::cc_pad $xE $yP m1
    ml::rect m1 [expr {$xE - 0.115}] [expr {$yP - 0.245}] [expr {$xE + 0.115}] [expr {$yP + 0.145}]
    # Y: n contact (left of gate M) and p contact (right of it) on met1, joined at yC
    set xY1 [expr {$cY1 + 0.085}]; set xY2 [expr {$cY2 + 0.085}]
    set yn [lindex $ycn end]; set yp [lindex $ycp 0]
    ml::cc_mcon $xY1 $yn
    ml::cc_mcon $xY2 $yp
    ml::rect m1 [expr {$xY1 - 0.115}] $yn [expr {$xY1 + 0.115}] [expr {$yC + 0.115}]
    ml::rect m1 [expr {$xY2 - 0.115}] [expr {$yC - 0.115}] [expr {$xY2 + 0.115}] $yp
    ml::rect m1 [expr {$xY1 - 0.115}] [expr {$yC - 0.115}] [expr {$xY2 + 0.115}] [expr {$yC + 0.115}]
    # the bar 0.32 um tall between the two verticals: a parent's via1 on it (the leaf's B
    # column) then never leaves a notch against the n-side vertical
    ml::rect m1 [expr {$xY1 - 0.115}] [expr {$yC - 0.16}] [expr {$xY2 + 0.05}] [expr {$yC + 0.16}]
    ml::label M li $cM [expr {$yP - 0.085}] [expr {$cM + 0.17}] [expr {$yP + 0.085}]
    dcdl::pin VDD 1 m1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]
    dcdl::pin VSS 2 m1 0 -0.24 $W 0.24
    dcdl::pin A 3 m1 [expr {$xA - 0.115}] [expr {$yP - 0.115}] [expr {$xA + 0.115}] [expr {$yP + 0.115}]
    dcdl::pin EN 4 m1 [expr {$xE - 0.115}] [expr {$yP - 0.115}] [expr {$xE + 0.115}] [expr {$yP + 0.115}]
    dcdl::pin Y 5 m1 [expr {$xY1 + 0.115}] [expr {$yC - 0.115}] [expr {$xY2 - 0.115}] [expr {$yC + 0.115}]
    variable tapgeo [dict create W $W H $H xA $xA yP $yP yC $yC xE $xE xY1 $xY1 xY2 $xY2 \
        cR $cR nwy $nwy]
    return [list $W $H]
}

# ---------------------------------------------------------------- line_mux / line_muxr
# VDD VSS A B S SB Y: two clocked inverters onto Y, data devices at the rails, enable devices
# next to Y.   p: [VDD] A [pa] S [Y] SB [pb] B [VDD]    n: [VSS] A [na] SB [Y] S [nb] B [VSS]
# The enable gates are split (p part / n part): contacts at Uc (p parts: S, SB) and Lc (n parts:
# SB, S).  S runs on li (upper left -> lane -> lower right), SB on met1 (lower left -> lane ->
# upper right), Y on li below Ym and on met1 above (each crossing the other two on another
# layer).  A and B: the outer gates jog out to contacts over the rail columns at Ym.
proc dcdl::mux_need {sfx} {
    variable P
    expr {0.47 + 1.455 + max($P(wn_$sfx),$P(wne_$sfx)) + max($P(wp_$sfx),$P(wpe_$sfx))}
}
proc dcdl::build_mux {cell sfx H} {
    variable P; variable nb
    set L $P(l_mux)
    set wn $P(wn_$sfx); set wne $P(wne_$sfx); set wp $P(wp_$sfx); set wpe $P(wpe_$sfx)
    set pt [expr {$H - $nb}]
    set ntop [expr {$nb + max($wn,$wne)}]; set pbot [expr {$pt - max($wp,$wpe)}]
    set Lc [dcdl::g [expr {$ntop + 0.275}]]; set Uc [dcdl::g [expr {$pbot - 0.32}]]
    if {$Uc - $Lc < 0.86 - 1e-6} { error "$cell: row height $H too small" }
    set Ym [dcdl::g [expr {($Lc + $Uc)/2.0}]]
    set nwy [dcdl::g [expr {$pbot - 0.18}]]   ;# as high as the p devices allow: the tie column's n-tap stays above the implant boundary
    set cL 0.64; set g1 0.865; set g1r [expr {$g1 + $L}]
    set g2 [expr {$g1r + 0.27}]; set g2r [expr {$g2 + $L}]; set g2c [expr {$g2 + $L/2.0}]
    set cY [expr {$g2r + 0.18}]; set xl [expr {$cY + 0.34}]
    set g3c [expr {$xl + 0.425}]; set g3 [expr {$g3c - $L/2.0}]; set g3r [expr {$g3 + $L}]
    set g4 [expr {$g3r + 0.27}]; set g4r [expr {$g4 + $L}]
    set cR [expr {$g4r + 0.055}]; set dR [expr {$cR + 0.21}]
    set W [dcdl::sites [expr {max($dR + 0.13, $cR + 0.355)}]]
    load $cell -silent
    ml::clear
    # line_muxr's n-well stops at its right edge: a level-2 node in the right slot then keeps
    # 0.145 um from the p-tap of the oct beside it (its p devices stay 0.5 um inside)
    dcdl::frame $W $H $nwy $ntop $pbot {} [expr {$cell eq "line_muxr" ? 0 : 0.19}]
    set m1 [expr {$g1r + 0.135}]; set m3 [expr {$g3r + 0.135}]
    ml::rect ndiff 0.6 $nb $m1 [expr {$nb + $wn}]
    ml::rect ndiff $m1 $nb $m3 [expr {$nb + $wne}]
    ml::rect ndiff $m3 $nb $dR [expr {$nb + $wn}]
    ml::rect pdiff 0.6 [expr {$pt - $wp}] $m1 $pt
    ml::rect pdiff $m1 [expr {$pt - $wpe}] $m3 $pt
    ml::rect pdiff $m3 [expr {$pt - $wp}] $dR $pt
    foreach g [list $g1 $g4] { dcdl::gate $g $L [expr {$nb - 0.13}] [expr {$pt + 0.13}] }
    foreach g [list $g2 $g3] {
        dcdl::gate $g $L [expr {$nb - 0.13}] [expr {$Lc + 0.135}]
        dcdl::gate $g $L [expr {$Uc - 0.135}] [expr {$pt + 0.13}]
    }
    foreach c [list $cL $cR] {
        ml::cc_col ndiff $c $nb [expr {$nb + $wn}] 0
        ml::cc_col pdiff $c [expr {$pt - $wp}] $pt $H
    }
    # Y
    set xY [expr {$cY + 0.085}]
    lassign [ml::cc_col ndiff $cY $nb [expr {$nb + $wne}]] - a
    lassign [ml::cc_col pdiff $cY [expr {$pt - $wpe}] $pt] - - ycp
    ml::rect li $cY $a [expr {$cY + 0.17}] [expr {$Ym + 0.085}]
    ml::cc_mcon $xY $Ym
    set yp [lindex $ycp 0]
    ml::cc_mcon $xY $yp
    ml::rect m1 $cY $Ym [expr {$cY + 0.17}] $yp
    ml::rect m1 $cY [expr {$yp - 0.16}] [expr {$cY + 0.385}] [expr {$yp + 0.16}]
    # A, B
    set xA [expr {$cL + 0.085}]; set xB [expr {$cR + 0.085}]
    ml::rect poly [expr {$xA - 0.135}] [expr {$Ym - 0.165}] $g1r [expr {$Ym + 0.165}]
    ml::cc_pad $xA $Ym m1
    ml::rect poly $g4 [expr {$Ym - 0.165}] [expr {$xB + 0.135}] [expr {$Ym + 0.165}]
    ml::cc_pad $xB $Ym m1
    foreach x [list $xA $xB] { ml::rect m1 [expr {$x - 0.115}] [expr {$Ym - 0.185}] [expr {$x + 0.115}] [expr {$Ym + 0.185}] }
    # S (li): g2 upper -> lane -> g3 lower
    set g3cc [expr {$g3 + $L/2.0}]
    ml::cc_pad $g2c $Uc m1
    ml::rect m1 [expr {$g2c - 0.115}] [expr {$Uc - 0.145}] [expr {$g2c + 0.115}] [expr {$Uc + 0.225}]
    ml::rect li $g2c [expr {$Uc - 0.085}] [expr {$xl + 0.17}] [expr {$Uc + 0.085}]
    ml::rect li $xl [expr {$Lc - 0.085}] [expr {$xl + 0.17}] [expr {$Uc + 0.085}]
    ml::rect li $xl [expr {$Lc - 0.085}] $g3cc [expr {$Lc + 0.085}]
    ml::cc_pad $g3cc $Lc
    # SB (met1): g2 lower -> lane -> g3 upper
    ml::cc_pad $g2c $Lc m1
    ml::rect m1 [expr {$g2c - 0.115}] [expr {$Lc - 0.115}] [expr {$xl + 0.17}] [expr {$Lc + 0.115}]
    ml::rect m1 $xl [expr {$Lc - 0.115}] [expr {$xl + 0.17}] [expr {$Uc + 0.115}]
    ml::rect m1 $xl [expr {$Uc - 0.16}] [expr {$g3cc + 0.13}] [expr {$Uc + 0.16}]
    ml::cc_pad $g3cc $Uc m1
    dcdl::pin VDD 1 m1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]
    dcdl::pin VSS 2 m1 0 -0.24 $W 0.24
    dcdl::pin A 3 m1 [expr {$xA - 0.115}] [expr {$Ym - 0.115}] [expr {$xA + 0.115}] [expr {$Ym + 0.115}]
    dcdl::pin B 4 m1 [expr {$xB - 0.115}] [expr {$Ym - 0.115}] [expr {$xB + 0.115}] [expr {$Ym + 0.115}]
    dcdl::pin S 5 m1 [expr {$g2c - 0.115}] [expr {$Uc - 0.115}] [expr {$g2c + 0.115}] [expr {$Uc + 0.115}]
    dcdl::pin SB 6 m1 [expr {$g2c - 0.115}] [expr {$Lc - 0.115}] [expr {$g2c + 0.115}] [expr {$Lc + 0.115}]
    dcdl::pin Y 7 m1 $cY [expr {$Ym + 0.2}] [expr {$cY + 0.17}] [expr {$Ym + 0.3}]
    variable muxgeo
    # where a parent drops its via1s: A, B at Ym; S at (xSv, Uc), SB at (xSBv, Uc) (the g3 upper
    # contact), Y at (xYv, yYv) (the p contact end of Y's met1): five columns >= 0.51 um apart
    dict set muxgeo $cell [dict create W $W H $H xA $xA xB $xB yA $Ym yS $Uc yL $Lc \
        xSv [expr {$cY - 0.27}] xSBv $g3cc xSBl $g2c xYv [expr {$cY + 0.255}] yYv $yp nwy $nwy]
    return [list $W $H]
}

# ---------------------------------------------------------------- line_fine
# VDD VSS A F2 F1 F0 Y.  Left to right: per bit b = 2, 1, 0: the local inverter F_b -> FB_b,
# with P(fine_ft) 1 a second one FB_b -> FT_b (h3's local load rails, sized with the bit
# weight), then the 2^b unit loads (gates on N, n source/drain FB_b, p source/drain F_b or
# FT_b); then the driver A -> N and the output inverter N -> Y.  Every device wider than the
# root mux's widths is split into fingers (parallel: LVS adds them up).  An inverter: regions
# rail/out/rail/... between its gates, the out regions' n and p contacts joined on li through
# the band, the gates joined by a poly bar, its input contact over its first (rail) region.
# Band: y1 = the N line (met1) with the loads' and the output's gate contacts; y3 = y1 + 0.54:
# the F, A and FB (li, to the second inverter) inputs, the Y pin.  FB on met1 over the n
# diffusion, F / FT on met1 over the p diffusion.
proc dcdl::fine_fingers {wn wp} {
    variable P
    set nmax [expr {max(0.84, $P(wn_mr), $P(wne_mr))}]; set pmax [expr {max(1.68, $P(wp_mr), $P(wpe_mr))}]
    # n and p finger counts of their own (a gate column may carry n or p diffusion only), each
    # the smallest that keeps the fingers under the root mux's widths and on the 0.005 um grid
    set out [list]
    foreach w [list $wn $wp] m [list $nmax $pmax] {
        set u [expr {round($w*200)}]
        set f [expr {max(1, int(ceil($w/$m - 1e-6)))}]
        for {set k 0} {$k < 12 && $u % ($f + $k) != 0} {incr k} {}
        if {$u % ($f + $k) == 0} { set f [expr {$f + $k}] }
        set q [expr {$u / $f}]; set r [expr {$u % $f}]
        set ws {}
        for {set i 0} {$i < $f} {incr i} { lappend ws [expr {($q + ($i < $r ? 1 : 0))/200.0}] }
        lappend out $ws
    }
    return [list [expr {max([llength [lindex $out 0]], [llength [lindex $out 1]])}] {*}$out]
}
proc dcdl::fine_devs {} {
    variable P
    set ft [expr {[info exists P(fine_ft)] ? $P(fine_ft) : 0}]
    set d [dict create drv [dcdl::fine_fingers $P(wn_fd) $P(wp_fd)] out [dcdl::fine_fingers $P(wn_fo) $P(wp_fo)] \
        unit [dcdl::fine_fingers $P(wn_fu) $P(wp_fu)] ft $ft]
    foreach b {0 1 2} {
        set k [expr {$ft ? (1 << $b) : 1}]
        dict set d c$b [dcdl::fine_fingers [expr {$P(wn_fc)*$k}] [expr {$P(wp_fc)*$k}]]
    }
    return $d
}
proc dcdl::fine_need {} {
    set wn 0; set wp 0
    dict for {k v} [dcdl::fine_devs] {
        if {$k eq "ft"} continue
        set wn [expr {max($wn, [tcl::mathfunc::max {*}[lindex $v 1]])}]; set wp [expr {max($wp, [tcl::mathfunc::max {*}[lindex $v 2]])}]
    }
    expr {0.47 + $wn + $wp + 1.135}
}
# one strip of nf gates at x (left diffusion edge); kinds: inv (regions rail/out/...) or comb
# (every region a plain contact); returns {xend rails outs gatesL} (contact column left edges)
proc dcdl::fine_strip {x wns wps L H kind {yext {}}} {
    variable nb
    set pt [expr {$H - $nb}]
    set nn [llength $wns]; set np [llength $wps]
    set nf [expr {max($nn, $np)}]
    set c [expr {$x + 0.04}]
    set cols [list $c]; set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set g [expr {$c + 0.225}]; lappend gates $g
        set c [expr {$g + $L + 0.055}]; lappend cols $c
    }
    set xe [expr {$c + 0.21}]
    # each finger's diffusion from the middle of the contact column before it to the middle of
    # the one after it (widths may differ by a grid step between fingers)
    foreach ws [list $wns $wps] kind2 {n p} {
        set k [llength $ws]
        for {set i 0} {$i < $k} {incr i} {
            set a [expr {$i == 0 ? $x : [lindex $cols $i] + 0.085}]
            set b [expr {$i == $k - 1 ? [lindex $cols $k] + 0.21 : [lindex $cols [expr {$i + 1}]] + 0.085}]
            if {$kind2 eq "n"} { ml::rect ndiff $a $nb $b [expr {$nb + [lindex $ws $i]}] } else { ml::rect pdiff $a [expr {$pt - [lindex $ws $i]}] $b $pt }
        }
    }
    # gates beyond the shorter of the two strips stop 0.075 um short of the other's diffusion
    set i 0
    foreach g $gates {
        set y1 [expr {$i < $nn ? $nb - 0.13 : $nb + [lindex $wns end] + 0.075}]
        set y2 [expr {$i < $np ? $pt + 0.13 : $pt - [lindex $wps end] - 0.075}]
        dcdl::gate $g $L $y1 $y2
        incr i
    }
    set rails {}; set outs {}; set on {}; set op {}
    set i 0
    foreach c $cols {
        set hasn [expr {$i <= $nn}]; set hasp [expr {$i <= $np}]
        set wn [expr {$hasn ? min([lindex $wns [expr {max(0, $i - 1)}]], [lindex $wns [expr {min($i, $nn - 1)}]]) : 0}]
        set wp [expr {$hasp ? min([lindex $wps [expr {max(0, $i - 1)}]], [lindex $wps [expr {min($i, $np - 1)}]]) : 0}]
        if {$kind eq "inv" && $i % 2 == 0} {
            if {$hasn} { ml::cc_col ndiff $c $nb [expr {$nb + $wn}] 0 }
            if {$hasp} { ml::cc_col pdiff $c [expr {$pt - $wp}] $pt $H }
            lappend rails $c
        } else {
            set a {}; set b {}
            if {$hasn} { lassign [ml::cc_col ndiff $c $nb [expr {$nb + $wn}]] a }
            if {$hasp} { lassign [ml::cc_col pdiff $c [expr {$pt - $wp}] $pt] - b }
            if {$kind eq "inv"} {
                # an out column joins its n and p contacts, or runs on to yext where one is missing
                if {$a eq ""} { set a [lindex $yext 0] }
                if {$b eq ""} { set b [lindex $yext 1] }
                ml::rect li $c $a [expr {$c + 0.17}] $b
            }
            lappend outs $c
            if {$hasn} { lappend on $c }
            if {$hasp} { lappend op $c }
        }
        incr i
    }
    return [list $xe $rails $outs $gates $on $op]
}
# the input of a strip: its gates joined at y by a poly bar, a contact over its first column
proc dcdl::fine_input {first gates L y} {
    set xp [expr {$first + 0.085}]
    ml::rect poly [expr {$xp - 0.135}] [expr {$y - 0.165}] [expr {[lindex $gates end] + $L}] [expr {$y + 0.165}]
    return $xp
}
proc dcdl::build_fine {H} {
    variable P; variable nb
    set d [dcdl::fine_devs]
    set ft [dict get $d ft]
    set L $P(l_fine); set Lu $P(l_fu)
    set pt [expr {$H - $nb}]
    set wn 0; set wp 0
    dict for {k v} $d { if {$k ne "ft"} { set wn [expr {max($wn, [tcl::mathfunc::max {*}[lindex $v 1]])}]; set wp [expr {max($wp, [tcl::mathfunc::max {*}[lindex $v 2]])}] } }
    set ntop [expr {$nb + $wn}]; set pbot [expr {$pt - $wp}]
    set y1 [dcdl::g [expr {$ntop + 0.275}]]; set y3 [expr {$y1 + 0.54}]
    if {$pbot < $y3 + 0.32 - 1e-6} { error "line_fine: row height $H too small" }
    set nwy [dcdl::g [expr {$pbot - 0.18}]]
    set yfb 0.525; set yf [expr {$H - 0.525}]
    set yx [list [expr {$yfb - 0.085}] [expr {$yf + 0.085}]]
    load line_fine -silent
    ml::clear
    set x 0.6
    set pins {}; set nx1 {}
    set ties {}; set lastt 0
    # a tie column (0.46 um) before a segment when the last one is more than 10 um back
    proc ::dcdl::finetie {xvar tvar lvar} {
        upvar $xvar x $tvar ties $lvar lastt
        if {$x - $lastt > 10.0} {
            set xt [expr {$x - 0.07}]; lappend ties $xt; set lastt $xt; set x [expr {$xt + 0.6}]
        }
    }
    foreach b {2 1 0} {
        # F -> FB
        lassign [dict get $d c$b] nf fwn fwp
        dcdl::finetie x ties lastt
        lassign [dcdl::fine_strip $x $fwn $fwp $L $H inv $yx] xe rails outs gates
        set xF [dcdl::fine_input [lindex $rails 0] $gates $L $y3]
        ml::cc_pad $xF $y3 m1
        ml::rect m1 [expr {$xF - 0.115}] [expr {$y3 - 0.185}] [expr {$xF + 0.115}] [expr {$y3 + 0.185}]
        dict set pins F$b [list $xF $y3]
        set fbo $outs
        set x [expr {$xe + 0.27}]
        set pnet F
        if {$ft} {
            # FB -> FT; its input joined to FB's last out column on li at y3
            dcdl::finetie x ties lastt
            lassign [dcdl::fine_strip $x $fwn $fwp $L $H inv $yx] xe rails outs gates
            set xi [dcdl::fine_input [lindex $rails 0] $gates $L $y3]
            ml::cc_pad $xi $y3
            ml::rect li [lindex $fbo end] [expr {$y3 - 0.085}] $xi [expr {$y3 + 0.085}]
            set fto $outs
            set x [expr {$xe + 0.27}]
            set pnet FT
        }
        # the loads
        lassign [dict get $d unit] nfu uwn uwp
        set lwn {}; set lwp {}
        for {set u 0} {$u < (1 << $b)} {incr u} { lappend lwn {*}$uwn; lappend lwp {*}$uwp }
        dcdl::finetie x ties lastt
        lassign [dcdl::fine_strip $x $lwn $lwp $Lu $H comb] xe - lcols lgates lcn lcp
        set xl [dcdl::fine_input [lindex $lcols 0] $lgates $Lu $y1]
        ml::cc_pad $xl $y1 m1
        if {$nx1 eq ""} { set nx1 $xl }
        # FB on met1 over the n diffusion: the inverter's out columns and the loads' columns
        set fbx [concat $fbo $lcn]
        foreach c $fbx { ml::cc_mcon [expr {$c + 0.085}] $yfb }
        ml::rect m1 [expr {[lindex $fbx 0] + 0.085}] [expr {$yfb - 0.085}] [expr {[lindex $fbx end] + 0.085}] [expr {$yfb + 0.085}]
        ml::label FB$b m1 [expr {[lindex $fbx 0] + 0.05}] [expr {$yfb - 0.05}] [expr {[lindex $fbx 0] + 0.12}] [expr {$yfb + 0.05}]
        # F (or FT) on met1 over the p diffusion to the loads' p columns
        if {$ft} { set px $fto } else { set px {} }
        set px [concat $px $lcp]
        foreach c $px { ml::cc_mcon [expr {$c + 0.085}] $yf }
        set x1 [expr {$ft ? [lindex $px 0] + 0.085 : $xF}]
        ml::rect m1 $x1 [expr {$yf - 0.085}] [expr {[lindex $px end] + 0.085}] [expr {$yf + 0.085}]
        if {!$ft} { ml::rect m1 [expr {$xF - 0.115}] $y3 [expr {$xF + 0.115}] [expr {$yf + 0.085}] }
        if {$ft} { ml::label FT$b m1 [expr {[lindex $px 0] + 0.05}] [expr {$yf - 0.05}] [expr {[lindex $px 0] + 0.12}] [expr {$yf + 0.05}] }
        set x [expr {$xe + 0.27}]
    }
    # driver A -> N
    lassign [dict get $d drv] nf dwn dwp
    dcdl::finetie x ties lastt
    lassign [dcdl::fine_strip $x $dwn $dwp $L $H inv $yx] xe rails outs gates
    set xA [dcdl::fine_input [lindex $rails 0] $gates $L $y3]
    ml::cc_pad $xA $y3 m1
    ml::rect m1 [expr {$xA - 0.115}] [expr {$y3 - 0.185}] [expr {$xA + 0.115}] [expr {$y3 + 0.185}]
    foreach c $outs { ml::cc_mcon [expr {$c + 0.085}] $y1 }
    set x [expr {$xe + 0.27}]
    # output N -> Y
    lassign [dict get $d out] nf own owp
    dcdl::finetie x ties lastt
    lassign [dcdl::fine_strip $x $own $owp $L $H inv $yx] xe rails outs gates
    set xN [dcdl::fine_input [lindex $rails 0] $gates $L $y1]
    ml::cc_pad $xN $y1 m1
    foreach c $outs { ml::cc_mcon [expr {$c + 0.085}] $y3 }
    set xY [expr {[lindex $outs 0] + 0.085}]
    ml::rect m1 [expr {$xY - 0.115}] [expr {$y3 - 0.185}] [expr {[lindex $outs end] + 0.2}] [expr {$y3 + 0.185}]
    # N line
    ml::rect m1 $nx1 [expr {$y1 - 0.115}] $xN [expr {$y1 + 0.115}]
    ml::label N m1 [expr {$nx1 + 0.3}] [expr {$y1 - 0.05}] [expr {$nx1 + 0.4}] [expr {$y1 + 0.05}]
    set W [dcdl::sites [expr {$xe + 0.13}]]
    dcdl::frame $W $H $nwy $ntop $pbot $ties
    dcdl::pin VDD 1 m1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]
    dcdl::pin VSS 2 m1 0 -0.24 $W 0.24
    dcdl::pin A 3 m1 [expr {$xA - 0.115}] [expr {$y3 - 0.115}] [expr {$xA + 0.115}] [expr {$y3 + 0.115}]
    set i 4
    foreach b {2 1 0} {
        lassign [dict get $pins F$b] x y
        dcdl::pin F$b $i m1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
        incr i
    }
    dcdl::pin Y 7 m1 [expr {$xY - 0.115}] [expr {$y3 - 0.115}] [expr {$xY + 0.115}] [expr {$y3 + 0.115}]
    variable finegeo [dict create W $W H $H xA $xA yA $y3 xY $xY yY $y3 pins $pins]
    return [list $W $H]
}

# ---------------------------------------------------------------- line_oct
# VDD VSS A GE S5 SB5 S6 SB6 S7 SB7 Y O: 8 taps (row 0, upright, pitch P = the mux width) and
# their 3 selector levels (row 1, flipped, sharing VDD): slots 0..6 = m7_0 m6_0 m7_1 m5 m7_2
# m6_1 m7_3 (in order: each node between its children), shifted by dx so that a leaf's A
# column falls in the gap after tap 2i (on T2i's met1) and its B column on tap 2i+1's Y.
# Wiring: met1 chain at the taps' yC; met2 stubs on five columns per mux (A S Y SB B, from the
# mux's pins); met3 tracks across the whole oct (y = 0.55 + 0.63 t): GE, S7, SB7, S6, SB6, S5,
# SB5 (ports), the level-7 outputs (alpha), the level-6 outputs (beta) and O.
proc dcdl::oct_tracks {} {
    variable T
    # counted from the oct's top (2 HC), as drawn for HC = 3.2: the tree column's jog levels sit
    # below the O track (dcdl::slot), so a taller row keeps them apart, and the tracks stay over
    # the mux row rather than over the taps' chain
    # (GE, which only tap 0's EN reaches, stays at the bottom, under the tap's contacts)
    set t [dict create GE 0.55]
    set y [expr {1.18 + max(0.0, 2*[dict get $T HC] - 6.4)}]
    foreach n {S7 SB7 S6 SB6 S5 SB5 alpha beta O} { dict set t $n $y; set y [expr {$y + 0.63}] }
    return $t
}
proc dcdl::m2stub {x y1 y2} { ml::vwire m2 $x [expr {min($y1,$y2) - 0.16}] [expr {max($y1,$y2) + 0.16}] 0.2 }
proc dcdl::v1 {x y} { ml::via $x $y m1 m2 }
proc dcdl::v2 {x y} { ml::via $x $y m2 m3 }
proc dcdl::build_oct {H} {
    variable tapgeo; variable muxgeo
    set tg $tapgeo; set mg [dict get $muxgeo line_mux]
    set P [dict get $mg W]; set Wt [dict get $tg W]
    if {$Wt > $P} { error "line_oct: tap wider than the mux" }
    foreach k {xA yP yC xE xY1 xY2 cR} { set t$k [dict get $tg $k] }
    foreach k {xA xB yA yS xSv xSBv xYv yYv} { set m$k [dict get $mg $k] }
    # dx on the site grid: the largest that keeps the leaf's B column on tap 2i+1's Y
    set dx [expr {floor(($P + $txY2 + 0.01 - $mxB)/0.46 + 1e-6)*0.46}]
    set xb [expr {$dx + $mxB - $P}]
    set xa [expr {$dx + $mxA}]
    if {$xb < $txY1 || $xb > $txY2 + 0.01} { error "line_oct: a leaf's B column misses its tap's Y" }
    if {$xa < [dict get $tg xE] + 0.4 || $xa > $P + $txA - 0.4} { error "line_oct: a leaf's A column misses the chain" }
    set W [expr {8*$P}]
    set tr [dcdl::oct_tracks]
    load line_oct -silent
    ml::clear
    for {set k 0} {$k < 8} {incr k} { ml::inst line_tap [expr {$k*$P}] 0 t$k }
    set slots {m7_0 m6_0 m7_1 m5 m7_2 m6_1 m7_3}
    set sx {}
    foreach n $slots s {0 1 2 3 4 5 6} {
        set x [expr {$s*$P + $dx}]
        ml::inst line_mux $x [expr {2*$H}] $n v
        dict set sx $n $x
    }
    # rails and wells across the gaps
    foreach y [list 0 $H [expr {2*$H}]] { ml::hwire m1 0 $W $y 0.48 }
    ml::rect nwell -0.19 [dict get $tg nwy] [expr {$W + 0.19}] $H
    ml::rect nwell -0.19 $H [expr {$W + 0.19}] [expr {2*$H - [dict get $mg nwy]}]
    # chain and EN ties
    for {set k 0} {$k < 7} {incr k} {
        set x1 [expr {$k*$P + $txY2}]; set x2 [expr {($k+1)*$P + $txA}]
        ml::rect m1 $x1 [expr {$tyC - 0.115}] $x2 [expr {$tyC + 0.115}]
        ml::label T$k m1 [expr {($x1+$x2)/2.0 - 0.05}] [expr {$tyC - 0.05}] [expr {($x1+$x2)/2.0 + 0.05}] [expr {$tyC + 0.05}]
    }
    for {set k 1} {$k < 8} {incr k} {
        set x [expr {$k*$P + $tcR}]
        ml::rect li $x $tyP [expr {$x + 0.17}] [expr {$H - 0.3}]
    }
    # GE: tap 0's EN -> met2 down to the GE track
    set yge [dict get $tr GE]
    set yv [expr {$tyP - 0.13}]
    dcdl::v1 $txE $yv
    dcdl::m2stub $txE $yge $yv
    dcdl::v2 $txE $yge
    # mux pins in the row (flipped at 2H)
    set yA [expr {2*$H - $myA}]; set yS [expr {2*$H - $myS}]; set yY [expr {2*$H - $myYv}]
    # leaves: A = T(2i) (gap after tap 2i), B = T(2i+1) (tap 2i+1's Y)
    foreach i {0 1 2 3} {
        set x0 [dict get $sx m7_$i]
        foreach c [list $mxA $mxB] {
            set x [expr {$x0 + $c}]
            dcdl::v1 $x $tyC; dcdl::m2stub $x $tyC $yA; dcdl::v1 $x $yA
        }
    }
    # controls: level j of node i takes (S_j, SB_j), swapped for odd i
    foreach n $slots {
        regexp {m(\d)_(\d)} "${n}_0" -> j i
        if {$n eq "m5"} { set j 5; set i 0 } else { regexp {m(\d)_(\d)} $n -> j i }
        set x0 [dict get $sx $n]
        set ts [expr {$i % 2 ? "SB$j" : "S$j"}]; set tsb [expr {$i % 2 ? "S$j" : "SB$j"}]
        foreach c [list $mxSv $mxSBv] t [list $ts $tsb] {
            set x [expr {$x0 + $c}]; set yt [dict get $tr $t]
            dcdl::v1 $x $yS; dcdl::m2stub $x $yS $yt; dcdl::v2 $x $yt
        }
        dcdl::v1 [expr {$x0 + $mxYv}] $yY
    }
    # tree: Y of a child -> A/B of its parent on the alpha/beta track, m5's Y on O
    foreach {src dst pin trk net} {m7_0 m6_0 A alpha n7_0  m7_1 m6_0 B alpha n7_1  m7_2 m6_1 A alpha n7_2
                                   m7_3 m6_1 B alpha n7_3  m6_0 m5 A beta n6_0  m6_1 m5 B beta n6_1} {
        set yt [dict get $tr $trk]
        set xs [expr {[dict get $sx $src] + $mxYv}]
        set xd [expr {[dict get $sx $dst] + ($pin eq "A" ? $mxA : $mxB)}]
        dcdl::m2stub $xs $yY $yt; dcdl::v2 $xs $yt
        dcdl::v1 $xd $yA; dcdl::m2stub $xd $yA $yt; dcdl::v2 $xd $yt
        ml::rect m3 [expr {min($xs,$xd) - 0.165}] [expr {$yt - 0.165}] [expr {max($xs,$xd) + 0.165}] [expr {$yt + 0.165}]
        ml::label $net m3 [expr {($xs+$xd)/2.0 - 0.05}] [expr {$yt - 0.05}] [expr {($xs+$xd)/2.0 + 0.05}] [expr {$yt + 0.05}]
    }
    set xs [expr {[dict get $sx m5] + $mxYv}]; set yo [dict get $tr O]
    dcdl::m2stub $xs $yY $yo; dcdl::v2 $xs $yo
    # full-width tracks
    foreach t {GE S7 SB7 S6 SB6 S5 SB5 O} { ml::hwire m3 0 $W [dict get $tr $t] 0.33 }
    property FIXED_BBOX "0 0 [ml::i $W] [ml::i [expr {2*$H}]]"
    property MASKHINTS_NSDM "0 [ml::i -0.195] [ml::i $W] [ml::i 0.195] 0 [ml::i [expr {2*$H - 0.195}]] [ml::i $W] [ml::i [expr {2*$H + 0.195}]]"
    property MASKHINTS_PSDM "0 [ml::i [expr {$H - 0.195}]] [ml::i $W] [ml::i [expr {$H + 0.195}]]"
    dcdl::pin VDD 1 m1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]
    dcdl::pin VSS 2 m1 0 -0.24 $W 0.24
    ml::pin A 3 m1 [expr {$txA - 0.115}] [expr {$tyC - 0.115}] [expr {$txA + 0.115}] [expr {$tyC + 0.115}]
    set i 4
    foreach t {GE S5 SB5 S6 SB6 S7 SB7} {
        set y [dict get $tr $t]
        dcdl::pin $t $i m3 0 [expr {$y - 0.165}] 0.33 [expr {$y + 0.165}]
        incr i
    }
    set x7 [expr {7*$P}]
    ml::pin Y 11 m1 [expr {$x7 + $txY1 + 0.115}] [expr {$tyC - 0.115}] [expr {$x7 + $txY2 - 0.115}] [expr {$tyC + 0.115}] -class output
    ml::pin O 12 m3 0 [expr {$yo - 0.165}] 0.33 [expr {$yo + 0.165}] -paint 0 -class output
    variable octgeo [dict create W $W H $H tracks $tr dx $dx P $P]
    return [list $W [expr {2*$H}]]
}

# ---------------------------------------------------------------- kit-cell blocks
# line_ctl and line_gate: sky130_fd_sc_hd cells by reference in hd rows (tap cells at <= 14 um),
# each row with a met3 channel above it (ml::chan: one track per net, met2 stubs from the
# pins).  Inputs leave on met4 through the bottom edge, outputs on met4 through the top edge,
# at the x the parent asks for (dict net -> x); a net in two rows joins its two channels on
# met4.  dcdl::kitrow places a list of {inst cell} in a row with tap cells; returns the
# instances' origins.
proc dcdl::kitrow {name r cells {dry 0}} {
    set L sky130_fd_sc_hd__
    set site 1
    set org {}
    set last 0
    if {!$dry} { ml::place $name $r 0 ${L}tapvpwrvgnd_1 ${name}tap${r}_0 }
    foreach c $cells {
        lassign $c inst cell
        if {$cell eq "gap"} { incr site $inst; continue }   ;# {N gap}: leave N sites empty
        if {$cell eq "at"} { set site [expr {max($site, $inst)}]; continue }   ;# {S at}: go on from site S
        set w [expr {int(round([ml::cellwidth $L$cell]/0.46))}]
        if {($site + $w - $last)*0.46 > 13.0} {
            if {!$dry} { ml::place $name $r $site ${L}tapvpwrvgnd_1 ${name}tap${r}_$site }
            set last $site; incr site
        }
        if {!$dry} { ml::place $name $r $site $L$cell $inst }
        dict set org $inst [list $cell [ml::site_x $name $site] [ml::row_y $name $r]]
        incr site $w
    }
    if {!$dry} { ml::place $name $r $site ${L}tapvpwrvgnd_1 ${name}tap${r}_$site }
    incr site
    return [list $org $site]
}
# dcdl::kitblock name rows ins outs order ?forbid? ?lxs? -- build a kit-cell block in the edit
# cell: rows (bottom up) of {inst cell {pin net ...}} ({N gap} leaves N sites empty); ins /
# outs: dict net -> x of the net's met4 port (inputs at the bottom edge, outputs at the top
# edge; an output given as "pin" goes up at its driver's pin, or the nearest free x); a net with
# pins in two rows is joined on met4 at the candidate x of lxs nearest its pins (default: right
# of the rows); forbid: x kept free of met4 (lanes of the parent).  order: the port order after
# VDD VSS.  Returns {W H}.
proc dcdl::kitblock {name rows ins outs order {forbid {}} {lxs {}}} {
    set L sky130_fd_sc_hd__
    # rows each net has pins in
    set nrow {}
    set ri 0
    foreach row $rows {
        foreach e $row {
            lassign $e i c pins
            if {$c in {gap at}} continue
            foreach {p n} $pins { if {![dict exists $nrow $n] || $ri ni [dict get $nrow $n]} { dict lappend nrow $n $ri } }
        }
        incr ri
    }
    # a dry placement: row widths and every pin's x
    set y 0; set wmax 0
    set ri 0
    set pinx {}
    foreach row $rows {
        ml::rowset $name$ri 0 $y 1
        lassign [dcdl::kitrow $name$ri 0 [lmap c $row { lrange $c 0 1 }] 1] org w
        set wmax [expr {max($wmax, $w*0.46)}]
        foreach c $row {
            lassign $c i cell pins
            if {$cell in {gap at}} continue
            lassign [dict get $org $i] - x0 y0
            foreach {p n} $pins { dict lappend pinx $n [lindex [ml::pinxy $L$cell $p $x0 $y0] 0] }
        }
        incr ri
    }
    # met4 x of each net that needs one
    set m4x {}
    dict for {n x} $ins { dict set m4x $n $x }
    set taken [concat [dict values $ins] [lmap {n x} $outs { expr {$x eq "pin" ? [continue] : $x} }] $forbid]
    proc ::dcdl::freex {x taken} {
        for {set d 0} {$d < 40} {incr d} {
            foreach c [list [expr {$x + $d*0.05}] [expr {$x - $d*0.05}]] {
                if {![llength [lmap t $taken { expr {abs($t - $c) < 0.7 - 1e-6 ? 1 : [continue]} }]]} { return [dcdl::g $c] }
            }
        }
        error "dcdl::kitblock: no free met4 column near $x"
    }
    dict for {n x} $outs {
        if {$x eq "pin"} { set x [dcdl::freex [lindex [dict get $pinx $n] 0] $taken]; lappend taken $x }
        dict set m4x $n $x
    }
    set lx [expr {$wmax + 0.6}]
    dict for {n rs} $nrow {
        if {![dict exists $m4x $n] && [llength $rs] > 1} {
            if {[llength $lxs]} {
                set xs [dict get $pinx $n]
                set c [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2.0}]
                set best {}
                foreach x $lxs {
                    if {[llength [lmap t $taken { expr {abs($t - $x) < 0.7 - 1e-6 ? 1 : [continue]} }]]} continue
                    if {$best eq "" || abs($x - $c) < abs($best - $c)} { set best $x }
                }
                if {$best eq ""} { error "dcdl::kitblock: no link column left for $n" }
                dict set m4x $n $best; lappend taken $best
            } else {
                while {[llength [lmap t $taken { expr {abs($t - $lx) < 0.7 ? 1 : [continue]} }]]} { set lx [expr {$lx + 0.1}] }
                dict set m4x $n $lx; lappend taken $lx; set lx [expr {$lx + 0.7}]
            }
        }
    }
    set W [expr {max($wmax, $lx)}]
    set y 0; set ri 0
    set span {}
    set rowy {}
    foreach row $rows {
        ml::rowset $name$ri 0 $y 1
        lassign [dcdl::kitrow $name$ri 0 [lmap c $row { lrange $c 0 1 }]] org w
        lappend rowy $y
        ml::rails $name$ri -0.9 [expr {$W + 0.9}]
        ml::nwell $name$ri 0 [expr {$w*0.46}]
        set terms {}
        foreach c $row {
            lassign $c i cell pins
            if {$cell in {gap at}} continue
            lassign [dict get $org $i] - x0 y0
            foreach {p n} $pins {
                lassign [ml::pinxy $L$cell $p $x0 $y0] px py ly
                set ly [expr {$py - $y0}]
                set dy [expr {$ly > 1.9 ? -0.2 : ($ly < 0.8 ? 0.2 : 0)}]
                lappend terms [list $n $px $py li $dy]
            }
        }
        set here [lsort -unique [lmap t $terms { lindex $t 0 }]]
        foreach n $here { if {[dict exists $m4x $n]} { lappend terms [list $n [dict get $m4x $n] 0 m4] } }
        set ty [ml::chan $terms [expr {$y + 2.72 + 0.6}]]
        set top [expr {$y + 2.72}]
        dict for {n t} $ty {
            set top [expr {max($top, $t)}]
            if {[dict exists $span $n]} { lassign [dict get $span $n] a b; dict set span $n [list [expr {min($a,$t)}] [expr {max($b,$t)}]] } else { dict set span $n [list $t $t] }
        }
        set y [expr {$top + 1.0}]
        incr ri
    }
    set ytop [expr {$y - 0.4}]
    # met4: inputs from the bottom edge, outputs to the top edge, links between channels
    dict for {n x} $m4x {
        lassign [dict get $span $n] a b
        if {[dict exists $ins $n]} { set a -0.6 }
        if {[dict exists $outs $n]} { set b $ytop }
        ml::vwire m4 $x [expr {$a - 0.165}] [expr {$b + 0.165}] 0.3
    }
    # supplies: every row's rails strapped on met2 at both ends (VGND left, VPWR right)
    set nr [llength $rows]
    if {$nr > 1} {
        set ys0 {}; set ys1 {}
        foreach yr $rowy { lappend ys0 $yr; lappend ys1 [expr {$yr + 2.72}] }
        foreach yy $ys0 { ml::via -0.5 $yy m1 m2 }
        ml::vwire m2 -0.5 [expr {[lindex $ys0 0] - 0.16}] [expr {[lindex $ys0 end] + 0.16}] 0.32
        foreach yy $ys1 { ml::via [expr {$W + 0.5}] $yy m1 m2 }
        ml::vwire m2 [expr {$W + 0.5}] [expr {[lindex $ys1 0] - 0.16}] [expr {[lindex $ys1 end] + 0.16}] 0.32
    }
    property FIXED_BBOX "[ml::i -0.9] [ml::i -0.6] [ml::i [expr {$W + 0.9}]] [ml::i $ytop]"
    ml::pin VDD 1 m1 -0.9 2.48 [expr {$W + 0.9}] 2.96 -paint 0
    ml::pin VSS 2 m1 -0.9 -0.24 [expr {$W + 0.9}] 0.24 -paint 0
    set i 3
    foreach n $order {
        set x [dict get $m4x $n]
        if {[dict exists $ins $n]} {
            ml::pin $n $i m4 [expr {$x - 0.15}] -0.6 [expr {$x + 0.15}] -0.3 -paint 0 -class input
        } else {
            ml::pin $n $i m4 [expr {$x - 0.15}] [expr {$ytop - 0.3}] [expr {$x + 0.15}] $ytop -paint 0 -class output
        }
        incr i
    }
    return [list [expr {$W + 1.8}] [expr {$ytop + 0.6}] $m4x]
}

# line_ctl: VDD VSS C7..C0 S0..S7 SB0..SB7; level j: buf/inv of size ctl_leaf (j 7),
# ctl_mid (j 5, 6), ctl_root (below) on C(7-j); one row.  xs: dict net -> x of the port
# (default: spread at 0.7 um over the row).
proc dcdl::ctl_cells {} {
    variable P
    set row {}
    for {set j 0} {$j < 8} {incr j} {
        set sz [expr {$j == 7 ? $P(ctl_leaf) : ($j >= 5 ? $P(ctl_mid) : $P(ctl_root))}]
        set c C[expr {7 - $j}]
        lappend row [list bs$j buf_$sz [list A $c X S$j]] [list bi$j inv_$sz [list A $c Y SB$j]]
    }
    return $row
}
proc dcdl::build_ctl {{xs {}}} {
    load line_ctl -silent
    ml::clear
    set ins {}; set outs {}
    set order {C7 C6 C5 C4 C3 C2 C1 C0 S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7}
    set x 0.5
    foreach n $order {
        if {[dict exists $xs $n]} { set v [dict get $xs $n] } else { set v $x; set x [expr {$x + 0.7}] }
        if {[string match C* $n]} { dict set ins $n $v } else { dict set outs $n $v }
    }
    dcdl::kitblock ctl [list [dcdl::ctl_cells]] $ins $outs $order
}

# line_gate: VDD VSS G7 G6 G5 G4 G3 GE2..GE31 (gating.tcl: the gates in generation order, then
# the buffers), over nrows rows.
proc dcdl::gate_cells {} { dcdl_gating::cells }
# plan (from the parent, local x): dict c1lo c0lo (where the col 1 / col 0 group enables
# start), xint (where the internal gates start), forbid, lxs.  Rows: 0 the internal gates
# (t2_*, t3_*, t4_*), 1 and 2 the group-enable drivers, those of col 1 (GE16..GE31) at the
# left and of col 0 (GE2..GE15) at the right, row 2 shifted by 3 sites: each output then goes
# up at its own pin, under the column whose oct it feeds.  Without a plan: two plain rows.
proc dcdl::build_gate {{xs {}} {plan {}}} {
    load line_gate -silent
    ml::clear
    set cells [dcdl::gate_cells]
    set order {G7 G6 G5 G4 G3}
    for {set h 2} {$h < 32} {incr h} { lappend order GE$h }
    set ins {}; set outs {}
    set x 0.5
    foreach nn $order {
        if {[dict exists $xs $nn]} { set v [dict get $xs $nn] } else { set v $x; set x [expr {$x + 0.7}] }
        if {[string match G? $nn]} { dict set ins $nn $v } else { dict set outs $nn $v }
    }
    if {$plan eq ""} {
        set per [expr {int(ceil([llength $cells]/2.0))}]
        set rows [list [lrange $cells 0 [expr {$per - 1}]] [lrange $cells $per end]]
        return [dcdl::kitblock gate $rows $ins $outs $order]
    }
    set drv {}; set int {}
    foreach c $cells {
        lassign $c i cell pins
        set out [lindex $pins end]
        if {[regexp {^GE(\d+)$} $out -> o]} { dict set drv $o $c } else { lappend int $c }
    }
    set s [list apply {{x} { expr {int(ceil(($x - 2.07)/0.46 - 1e-6))}}}]
    set rows [list [concat [list [list [expr {int([dict get $plan xint]/0.46)}] at]] $int]]
    foreach {a b c d sh} {16 23 2 8 0  24 31 9 15 3} {
        set row [list [list [expr {[{*}$s [dict get $plan c1lo]] + $sh}] at]]
        for {set o $a} {$o <= $b} {incr o} { lappend row [dict get $drv $o] }
        lappend row [list [expr {[{*}$s [dict get $plan c0lo]] + $sh}] at]
        for {set o $c} {$o <= $d} {incr o} { lappend row [dict get $drv $o] }
        lappend rows $row
    }
    dcdl::kitblock gate $rows $ins $outs $order [dict get $plan forbid] [dict get $plan lxs]
}

# ---------------------------------------------------------------- dcdl (the line)
# Floorplan (x): [col 1: octs 16..31][tree column: left slot | channel | right slot][col 0:
# octs 0..15]; 32 rows of height H (even rows upright, odd rows flipped), oct k of col 0 on
# rows 2k, 2k+1, oct 16+j of col 1 on rows 30-2j, 31-2j.  The chain runs up col 0 and down
# col 1, every other oct mirrored (serpentine): the hop between two octs is a met2 line at the
# column's edge (0.44 um in), the top hop crosses the tree column above the rows.  The upper
# tree levels sit in the tree column, col 0's in the right slot, col 1's in the left slot,
# each node midway between its children's rows (level 4 at rows 4i+2, 3 at 8i+4, 2 at 16i+8,
# 1 at 16; with nroot 3 level 2 over the stripes below rows 8 and 26, see dcdl::ry); the root
# m0_0 in the channel of band row 17, the two fine stages beside it (dcdl::build_fine_place,
# dcdl::build_root).  Tree links: met2
# stubs on the pins' columns into the odd row next to the node, met3 jogs there (slots), met4
# lanes where a link spans more than one odd row.  Node controls: met3 from the S/SB pins to
# met4 lanes in the channel.  Below row 0: the root region (line_ctl, line_gate, the X
# reference chain), see dcdl::build_root.
# rows: 0..33, rows 16 and 17 (the root band) of height HR, the others HC (the octs' rows)
# With nroot 3 the level-2 nodes (line_muxr, height HR) sit in the tree column at rows 8 and
# 26: a stripe of height S = HR - HC is inserted below each of those rows across the whole
# width (empty over the columns, its two VSS rails joined there), so that the node, from the
# stripe's bottom up to the row's VDD rail, is exactly HR tall; ry gives a row's bottom above
# its stripe.
proc dcdl::ry {r} {
    variable T
    set HC [dict get $T HC]; set HR [dict get $T HR]
    if {$r <= 16} { set y [expr {$r*$HC}] } elseif {$r == 17} { set y [expr {16*$HC + $HR}] } else {
        set y [expr {16*$HC + 2*$HR + ($r - 18)*$HC}]
    }
    foreach s [dict get $T stripes] { if {$r >= $s} { set y [expr {$y + [dict get $T S]}] } }
    return $y
}
proc dcdl::rh {r} { variable T; expr {$r == 16 || $r == 17 ? [dict get $T HR] : [dict get $T HC]} }
proc dcdl::pairrow {p} { expr {$p < 8 ? 2*$p : 2*$p + 2} }
proc dcdl::stack {x y top} {
    ml::via $x $y m1 $top
    if {$top eq "m4"} { ml::rect m3 [expr {$x - 0.19}] [expr {$y - 0.33}] [expr {$x + 0.19}] [expr {$y + 0.33}] }
}
proc dcdl::hop {x1 y1 xh y2 x2} {
    ml::rect m1 [expr {min($x1,$xh) - 0.13}] [expr {$y1 - 0.115}] [expr {max($x1,$xh) + 0.13}] [expr {$y1 + 0.115}]
    ml::via $xh $y1 m1 m2
    ml::vwire m2 $xh [expr {min($y1,$y2) - 0.16}] [expr {max($y1,$y2) + 0.16}] 0.26
    ml::via $xh $y2 m1 m2
    ml::rect m1 [expr {min($x2,$xh) - 0.13}] [expr {$y2 - 0.115}] [expr {max($x2,$xh) + 0.13}] [expr {$y2 + 0.115}]
}
proc dcdl::build_top {} {
    variable P; variable tapgeo; variable muxgeo; variable octgeo; variable finegeo
    variable T   ;# the floorplan, for build_root
    set H [dict get $octgeo H]; set Pw [dict get $octgeo P]
    set Wo [dict get $octgeo W]
    set tr [dict get $octgeo tracks]
    foreach k {xA yP yC xE xY1 xY2 cR} { set t$k [dict get $tapgeo $k] }
    # the channel: P(wc_sites) (the fine stages sit beside m0_0 in band row 17, over the columns)
    set Wc [expr {$P(wc_sites)*0.46}]
    set XT $Wo; set xL $XT; set xC0 [expr {$XT + $Pw}]; set xR [expr {$xC0 + $Wc}]; set X0 [expr {$xR + $Pw}]
    set Wt [expr {$X0 + $Wo}]
    set nroot $P(nroot)
    load dcdl -silent
    # ---- octs
    for {set k 0} {$k < 16} {incr k} {
        set y [dcdl::ry [dcdl::pairrow $k]]
        if {$k % 2} { ml::inst line_oct [expr {$X0 + $Wo}] $y xo$k h } else { ml::inst line_oct $X0 $y xo$k }
        set j $k; set o [expr {16 + $j}]
        set y [dcdl::ry [dcdl::pairrow [expr {15 - $j}]]]
        if {$j % 2} { ml::inst line_oct 0 $y xo$o } else { ml::inst line_oct $Wo $y xo$o h }
    }
    # oct o: origin row pair, side (1 = col 0), mirrored
    proc ::dcdl::octpos {o} {
        if {$o < 16} { return [list $o 1 [expr {$o % 2}]] }
        set j [expr {$o - 16}]
        return [list [expr {15 - $j}] 0 [expr {1 - ($j % 2)}]]
    }
    # ---- chain hops
    for {set k 0} {$k < 15} {incr k} {
        set y1 [expr {[dcdl::ry [dcdl::pairrow $k]] + $tyC}]; set y2 [expr {[dcdl::ry [dcdl::pairrow [expr {$k+1}]]] + $tyC}]
        if {$k % 2} {
            dcdl::hop [expr {$X0 + $Pw - $txY2}] $y1 [expr {$X0 + 0.3}] $y2 [expr {$X0 + $txA}]
        } else {
            dcdl::hop [expr {$X0 + 7*$Pw + $txY2}] $y1 [expr {$X0 + $Wo - 0.3}] $y2 [expr {$X0 + $Wo - $txA}]
        }
        set j $k
        set y1 [expr {[dcdl::ry [dcdl::pairrow [expr {15 - $j}]]] + $tyC}]; set y2 [expr {[dcdl::ry [dcdl::pairrow [expr {14 - $j}]]] + $tyC}]
        if {$j % 2} {
            dcdl::hop [expr {7*$Pw + $txY2}] $y1 [expr {$Wo - 0.3}] $y2 [expr {$Wo - $txA}]
        } else {
            dcdl::hop [expr {$Pw - $txY2}] $y1 0.3 $y2 $txA
        }
    }
    # top hop: oct 15 (col 0, mirrored, ends at its left) -> oct 16 (col 1, mirrored, starts at its right)
    set y1 [expr {[dcdl::ry 32] + $tyC}]; set yt [expr {[dcdl::ry 34] + 0.8}]
    set xa [expr {$X0 + 0.3}]; set xb [expr {$Wo - 0.3}]
    ml::rect m1 [expr {$xa - 0.13}] [expr {$y1 - 0.115}] [expr {$X0 + $Pw - $txY2 + 0.13}] [expr {$y1 + 0.115}]
    ml::via $xa $y1 m1 m2; ml::via $xb $y1 m1 m2
    ml::vwire m2 $xa [expr {$y1 - 0.16}] [expr {$yt + 0.13}] 0.26
    ml::vwire m2 $xb [expr {$y1 - 0.16}] [expr {$yt + 0.13}] 0.26
    ml::hwire m2 [expr {$xb - 0.13}] [expr {$xa + 0.13}] $yt 0.26
    ml::rect m1 [expr {$Wo - $txA - 0.13}] [expr {$y1 - 0.115}] [expr {$xb + 0.13}] [expr {$y1 + 0.115}]
    # fault site (tests/t_faults.tcl): 1 um of this hop's met2 over the middle of the channel;
    # erased, T127 ends at oct 15 and oct 16's A floats: the chain is open and LVS fails
    set xm [expr {$xC0 + $Wc/2.0}]
    property fault_tap_open [format "%.3f %.3f %.3f %.3f metal2" [expr {$xm - 0.5}] [expr {$yt - 0.13}] [expr {$xm + 0.5}] [expr {$yt + 0.13}]]
    # the oct outputs (plain labels on the chain wires next to each oct's end)
    for {set o 0} {$o < 32} {incr o} {
        lassign [dcdl::octpos $o] rp side mir
        set x0 [expr {$side ? $X0 : 0}]
        set xe [expr {$mir ? $x0 + $Pw - $txY2 - 0.02 : $x0 + 7*$Pw + $txY2 + 0.02}]
        set y [expr {[dcdl::ry [dcdl::pairrow $rp]] + $tyC}]
        if {$o == 31} continue
        ml::label T[expr {8*$o + 7}] m1 [expr {$xe - 0.01}] [expr {$y - 0.05}] [expr {$xe + 0.01}] [expr {$y + 0.05}]
    }
    # ---- dummy tap after T255 (oct 31: col 1, row pair 0, not mirrored, ends at its right)
    ml::inst line_tap $XT 0 xtd
    ml::rect m1 [expr {7*$Pw + $txY2}] [expr {$tyC - 0.115}] [expr {$XT + $txA}] [expr {$tyC + 0.115}]
    ml::label T255 m1 [expr {8*$Pw - 0.2}] [expr {$tyC - 0.05}] [expr {8*$Pw - 0.1}] [expr {$tyC + 0.05}]
    ml::rect li [expr {$XT + $tcR}] $tyP [expr {$XT + $tcR + 0.17}] [expr {$H - 0.3}]
    # ---- rails across the whole width (rows 0..32), strapped on met2 at both ends below
    set hn {}; set hp {}
    for {set r 0} {$r <= 34} {incr r} {
        set yr [dcdl::ry $r]
        # one implant band along every rail across the whole width (n+ on VSS, p+ on VDD): the
        # rows' own bands end wherever their cells end
        if {$r in [dict get $T stripes]} {
            # a stripe below this row: the level-2 nodes span the row's VSS rail in the tree
            # column, so the rail and its band stop at the columns' inner edges; a second VSS
            # rail at the stripe's bottom (the nodes' own), joined to this one over the columns
            set ys [expr {$yr - [dict get $T S]}]
            lappend hn [ml::i -0.9] [ml::i [expr {$ys - 0.195}]] [ml::i [expr {$Wt + 0.9}]] [ml::i [expr {$ys + 0.195}]]
            ml::hwire m1 -0.9 [expr {$Wt + 0.9}] $ys 0.48
            # (the level-2 node's own n+ reaches 1.625 um above the stripe's bottom: a band that
            # would start less than the implant spacing above it starts inside it instead)
            set yb [expr {$yr - 0.195}]
            if {$yb - ($ys + 1.625) < 0.38} { set yb [expr {$ys + 1.625 - 0.38}] }
            foreach {x1 x2} [list -0.9 $XT $X0 [expr {$Wt + 0.9}]] {
                lappend hn [ml::i $x1] [ml::i $yb] [ml::i $x2] [ml::i [expr {$yr + 0.195}]]
                ml::hwire m1 $x1 $x2 $yr 0.48
            }
            foreach x0 [list 0 $X0] {
                foreach dx {1.5 14.7 27.9} { ml::vwire m1 [expr {$x0 + $dx}] $ys $yr 0.48 }
            }
            continue
        }
        set b [list [ml::i -0.9] [ml::i [expr {$yr - 0.195}]] [ml::i [expr {$Wt + 0.9}]] [ml::i [expr {$yr + 0.195}]]]
        if {$r % 2} { lappend hp {*}$b } else { lappend hn {*}$b }
        ml::hwire m1 -0.9 [expr {$Wt + 0.9}] $yr 0.48
        # n-well continuous along every VDD rail (the cells' wells leave gaps in the tree column)
        if {$r % 2} { ml::rect nwell -0.19 [expr {$yr - 1.0}] [expr {$Wt + 0.19}] [expr {$yr + 1.0}] }
    }
    # the band (rows 16, 17): one n-well over its p devices across the whole width
    set nwr [dict get [dict get $muxgeo line_muxr] nwy]
    ml::rect nwell -0.19 [expr {[dcdl::ry 16] + $nwr}] [expr {$Wt + 0.19}] [expr {[dcdl::ry 18] - $nwr}]
    property MASKHINTS_NSDM $hn
    property MASKHINTS_PSDM $hp
    dict set T hn $hn; dict set T hp $hp
    dict set T H $H; dict set T Wt $Wt; dict set T X0 $X0; dict set T XT $XT; dict set T xC0 $xC0
    dict set T xR $xR; dict set T Wc $Wc; dict set T Wo $Wo; dict set T Pw $Pw
    dcdl::build_tree
}

# the tree column (see dcdl::build_top)
proc dcdl::noderow {j i} {
    if {$j == 0} { return 17 }
    if {$j == 1} { return 16 }
    set r [dcdl::noderow0 $j $i]
    return [expr {$r < 16 ? $r : $r + 2}]
}
proc dcdl::noderow0 {j i} {
    set h [expr {1 << ($j - 1)}]
    if {$i < $h} {
        switch $j { 4 { return [expr {4*$i + 2}] } 3 { return [expr {8*$i + 4}] } 2 { return [expr {16*$i + 8}] } 1 { return 16 } }
    }
    set k [expr {$i - $h}]
    switch $j { 4 { return [expr {30 - 4*$k}] } 3 { return [expr {28 - 8*$k}] } 2 { return [expr {24 - 16*$k}] } 1 { return 16 } }
}
proc dcdl::build_tree {} {
    variable P; variable T; variable muxgeo; variable finegeo; variable octgeo
    dict with T {}
    set tO [dict get [dict get $octgeo tracks] O]
    # m0_0 in the channel (row 17, turned 180), where its A (from m1_0, right slot) and B (from
    # m1_1, left slot) jogs come out equally long
    set g [dict get $muxgeo line_muxr]; set Wm [dict get $g W]
    set m [expr {($Wc - $Pw + 2*[dict get $g xYv] + [dict get $g xA] + [dict get $g xB])/2.0 - $Wm}]
    dict set T m0off [expr {round($m/0.46)*0.46}]
    set slo 0.7; set s2 2.65; set shi 3.85
    # nodes: name -> {x0 row cell orient} and pin positions
    set node {}
    for {set j 4} {$j >= 0} {incr j -1} {
        set cell [expr {$j < $P(nroot) ? "line_muxr" : "line_mux"}]
        for {set i 0} {$i < (1 << $j)} {incr i} {
            set r [dcdl::noderow $j $i]
            if {$j == 0} {
                set x0 [expr {$xC0 + [dict get $T m0off]}]
            } else {
                set x0 [expr {$i < (1 << ($j - 1)) ? $xR : $XT}]
            }
            set g [dict get $muxgeo $cell]
            set W [dict get $g W]
            set yb [dcdl::ry $r]; set yt [expr {$yb + [dcdl::rh $r]}]
            if {$r in [dict get $T stripes]} { set yb [expr {$yb - [dict get $T S]}] }
            if {abs([dict get [dict get $muxgeo $cell] H] - ($yt - $yb)) > 1e-6} {
                error "dcdl: node m${j}_$i ($cell) does not fit row $r"
            }
            if {$j == 0} {
                ml::inst $cell [expr {$x0 + $W}] $yt m0_0 180
                set fx [list apply {{x0 W x} { expr {$x0 + $W - $x} }} $x0 $W]
                set fy [list apply {{yt y} { expr {$yt - $y} }} $yt]
            } else {
                ml::inst $cell $x0 $yb m${j}_$i
                set fx [list apply {{x0 x} { expr {$x0 + $x} }} $x0]
                set fy [list apply {{yb y} { expr {$yb + $y} }} $yb]
            }
            set pins [dict create \
                A [list [{*}$fx [dict get $g xA]] [{*}$fy [dict get $g yA]]] \
                B [list [{*}$fx [dict get $g xB]] [{*}$fy [dict get $g yA]]] \
                Y [list [{*}$fx [dict get $g xYv]] [{*}$fy [dict get $g yYv]]] \
                S [list [{*}$fx [dict get $g xSv]] [{*}$fy [dict get $g yS]]] \
                SB [list [{*}$fx [dict get $g xSBl]] [{*}$fy [dict get $g yL]]] \
                SBu [list [{*}$fx [dict get $g xSBv]] [{*}$fy [dict get $g yS]]]]
            dict set node m${j}_$i [dict create row $r x0 $x0 yb $yb pins $pins cell $cell side [expr {$x0 == $xR ? 1 : 0}]]
        }
    }
    dict set T node $node
    # ---- level 4 inputs: the octs' O tracks, extended into the slot, a met2 stub to the pin
    for {set i 0} {$i < 16} {incr i} {
        set nd [dict get $node m4_$i]
        foreach pin {A B} o [list [expr {2*$i}] [expr {2*$i + 1}]] {
            lassign [dcdl::octpos $o] rp side mir
            set yo [expr {[dcdl::ry [dcdl::pairrow $rp]] + $tO}]
            lassign [dict get $nd pins $pin] xp yp
            set xe [expr {$side ? $X0 : $XT}]
            ml::rect m3 [expr {min($xp,$xe) - 0.165}] [expr {$yo - 0.165}] [expr {max($xp,$xe)}] [expr {$yo + 0.165}]
            ml::via $xp $yo m2 m3
            ml::vwire m2 $xp [expr {min($yo,$yp) - 0.13}] [expr {max($yo,$yp) + 0.13}] 0.2
            ml::via $xp $yp m1 m2
            ml::label n5_$o m3 [expr {$xe - 0.1}] [expr {$yo - 0.05}] [expr {$xe}] [expr {$yo + 0.05}]
        }
    }
    # ---- links between nodes (levels 3..1), lanes at 0.3 (A links) / 3.4 (B links) in the slot
    for {set j 3} {$j >= 1} {incr j -1} {
        for {set i 0} {$i < (1 << $j)} {incr i} {
            set p [dict get $node m${j}_$i]
            foreach pin {A B} c [list m[expr {$j+1}]_[expr {2*$i}] m[expr {$j+1}]_[expr {2*$i+1}]] {
                set ch [dict get $node $c]
                set rc [dict get $ch row]; set rp [dict get $p row]
                lassign [dict get $ch pins Y] xc yc
                lassign [dict get $p pins $pin] xp yp
                set xl [expr {[dict get $p x0] + ($pin eq "A" ? 0.9 : 2.8)}]
                if {abs($rp - $rc) == 2} {
                    set q [expr {($rp + $rc)/2}]
                    set y [expr {[dcdl::ry $q] + [dcdl::slot $q s2]}]
                    dcdl::jog $xc $yc $xp $yp $y
                } else {
                    if {$rp > $rc} {
                        set y1 [expr {[dcdl::ry [expr {$rc + 1}]] + [dcdl::slot [expr {$rc + 1}] lo]}]; set y2 [expr {[dcdl::ry [expr {$rp - 1}]] + [dcdl::slot [expr {$rp - 1}] hi]}]
                    } else {
                        set y1 [expr {[dcdl::ry [expr {$rc - 1}]] + [dcdl::slot [expr {$rc - 1}] hi]}]; set y2 [expr {[dcdl::ry [expr {$rp + 1}]] + [dcdl::slot [expr {$rp + 1}] lo]}]
                    }
                    dcdl::lanejog $xc $yc $xl $y1 $y2 $xp $yp
                }
                ml::label n[expr {$j+1}]_[expr {$pin eq "A" ? 2*$i : 2*$i+1}] m2 [expr {$xc - 0.05}] [expr {$yc - 0.05}] [expr {$xc + 0.05}] [expr {$yc + 0.05}]
            }
        }
    }
    # ---- root: n1_0 -> m0_0 A, n1_1 -> m0_0 B (row 17, slot 0)
    set p [dict get $node m0_0]
    foreach pin {A B} c {m1_0 m1_1} {
        lassign [dict get $node $c pins Y] xc yc
        lassign [dict get $p pins $pin] xp yp
        dcdl::jog $xc $yc $xp $yp [expr {[dcdl::ry 17] + [dcdl::slot 17 lo]}]
        ml::label [string map {m n} $c] m2 [expr {$xc - 0.05}] [expr {$yc - 0.05}] [expr {$xc + 0.05}] [expr {$yc + 0.05}]
    }
    dcdl::build_fine_place
    dcdl::tree_controls
}
# met3 jog heights in an odd row: below the O track in an oct's mux row, spread in the band
proc dcdl::slot {q which} {
    variable T; variable octgeo
    if {$q == 17} {
        # the band's upper row (m0_0 and the fine stage, flipped): the high jog clears their pin
        # stacks (met3 0.33 um around the pins' heights)
        variable muxgeo; variable finegeo
        set H [dict get $T HR]
        set top [expr {max($H - [dict get $finegeo yA], $H - [dict get [dict get $muxgeo line_muxr] yS])}]
        return [dict get [list lo 0.7 s2 2.65 hi [expr {max(3.85, [dcdl::g [expr {$top + 0.8}]])}]] $which]
    }
    set tO [expr {[dict get [dict get $octgeo tracks] O] - [dict get $T HC]}]
    return [dict get [list lo 0.45 s2 1.1 hi [expr {$tO - 0.63}]] $which]
}
# child Y (met1 pin) -> met2 stub to y -> met3 jog -> met2 stub -> parent pin
# a met3 piece from x1 to x2 at y, at least 0.75 um long (met3 minimum area)
proc dcdl::m3h {x1 x2 y} {
    set a [expr {min($x1,$x2) - 0.165}]; set b [expr {max($x1,$x2) + 0.165}]
    if {$b - $a < 0.75} { set c [expr {($a + $b)/2.0}]; set a [expr {$c - 0.375}]; set b [expr {$c + 0.375}] }
    ml::hwire m3 $a $b $y 0.33
}
proc dcdl::jog {xc yc xp yp y} {
    ml::via $xc $yc m1 m2; ml::via $xp $yp m1 m2
    ml::vwire m2 $xc [expr {min($yc,$y) - 0.13}] [expr {max($yc,$y) + 0.13}] 0.2
    ml::vwire m2 $xp [expr {min($yp,$y) - 0.13}] [expr {max($yp,$y) + 0.13}] 0.2
    ml::via $xc $y m2 m3; ml::via $xp $y m2 m3
    dcdl::m3h $xc $xp $y
}
proc dcdl::lanejog {xc yc xl y1 y2 xp yp} {
    ml::via $xc $yc m1 m2; ml::via $xp $yp m1 m2
    ml::vwire m2 $xc [expr {min($yc,$y1) - 0.13}] [expr {max($yc,$y1) + 0.13}] 0.2
    ml::vwire m2 $xp [expr {min($yp,$y2) - 0.13}] [expr {max($yp,$y2) + 0.13}] 0.2
    ml::via $xc $y1 m2 m3; ml::via $xp $y2 m2 m3
    dcdl::m3h $xc $xl $y1
    dcdl::m3h $xp $xl $y2
    ml::via $xl $y1 m3 m4; ml::via $xl $y2 m3 m4
    ml::vwire m4 $xl [expr {min($y1,$y2) - 0.165}] [expr {max($y1,$y2) + 0.165}] 0.3
}

# the fine stage of OUT in band row 17 (flipped) left of m0_0, over col 1 / left slot /
# channel: A from m0_0's Y (a met3 jog at the row's high level); F2, F1, F0 and Y (OUT) by met2
# stubs to met3 levels of their own in row 17 (below the pins for F, above them for OUT), met3 to
# met4 lanes at the channel's left edge that run down to the root region.  The reference fine
# stage (XREF's, the same cell) sits in the same row right of m0_0 (dcdl::build_root).
# OUT's met4 lane keeps two empty lane pitches (1.4 um) on each side down to the bottom edge:
# at the 0.7 um pitch it coupled 11.7 fF to FINE[0] and 6.8 fF to S1 (hrhc extraction, 29 fF in all),
# which slowed OUT and kicked it when a FINE bit changed.  Phantom lanes at +-1.4 um keep every
# other lane's 0.7 um check away from it.
proc dcdl::outguard {x} { list [expr {$x - 1.4}] $x [expr {$x + 1.4}] }
proc dcdl::fine_levels {} {
    set hi [expr {[dcdl::slot 17 hi] + 0.63}]
    return [dict create FINE\[2\] 1.33 FINE\[1\] 1.96 FINE\[0\] 2.59 OUT $hi ref 1.33 XREF $hi]
}
proc dcdl::build_fine_place {} {
    variable T; variable finegeo; variable muxgeo
    dict with T {}
    set node [dict get $T node]
    set Wf [dict get $finegeo W]
    set xf [expr {[dict get $node m0_0 x0] - 0.46 - $Wf}]
    if {$xf < 0} { error "dcdl: the fine stage ($Wf um) does not fit left of m0_0 in band row 17" }
    dict set T xfine $xf
    set y17 [dcdl::ry 17]
    set yt17 [expr {$y17 + [dcdl::rh 17]}]
    ml::inst line_fine $xf $yt17 xfine v
    set fy [list apply {{yt y} { expr {$yt - $y} }} $yt17]
    # A <- m0_0 Y
    lassign [dict get $node m0_0 pins Y] xc yc
    set xa [expr {$xf + [dict get $finegeo xA]}]; set ya [{*}$fy [dict get $finegeo yA]]
    dcdl::jog $xc $yc $xa $ya [expr {$y17 + [dcdl::slot 17 hi]}]
    ml::label n0_0 m2 [expr {$xc - 0.05}] [expr {$yc - 0.05}] [expr {$xc + 0.05}] [expr {$yc + 0.05}]
    set lv [dcdl::fine_levels]
    set lanes {}
    set xl [expr {$xC0 + 0.4}]
    set pl {}
    foreach {n xy} [dict get $finegeo pins] { lappend pl FINE\[[string index $n 1]\] $xy }
    lappend pl OUT [list [dict get $finegeo xY] [dict get $finegeo yY]]
    foreach {n xy} $pl {
        lassign $xy x y
        if {$n eq "OUT"} { set xl [expr {$xl + 1.4}] }
        set x [expr {$xf + $x}]; set y [{*}$fy $y]
        set yl [expr {$y17 + [dict get $lv $n]}]
        ml::via $x $y m1 m2
        dcdl::m2to $x $y $yl
        # (at least 0.8 um long: met3's minimum area where the pin sits over the lane)
        set x1 [expr {min($x,$xl) - 0.165}]
        ml::hwire m3 $x1 [expr {max($x1 + 0.8, max($x,$xl) + 0.19)}] $yl 0.33
        ml::via $xl $yl m3 m4
        dict set lanes $n [list $xl $yl]
        set xl [expr {$xl + 0.7}]
    }
    # m0_0's controls: S0 on its S pin, SB0 on its upper SB contact, straight up to met4
    foreach n {S0 SB0} pin {S SBu} {
        lassign [dict get $node m0_0 pins $pin] x y
        dcdl::stack $x $y m4
        dict set lanes $n [list $x $y]
    }
    dict set T lanes $lanes
}
# node controls: met3 from the S/SB pins (met2 stubs to four levels in the node's row) to met4
# lanes S_j / SB_j in the channel
proc dcdl::tree_controls {} {
    variable T
    dict with T {}
    set node [dict get $T node]
    set lanes [dict get $T lanes]
    set res {}
    dict for {n xy} $lanes {
        set xs [expr {$n eq "OUT" ? [dcdl::outguard [lindex $xy 0]] : [list [lindex $xy 0]]}]
        foreach x $xs { lappend res [expr {$x - $xC0}] }
    }
    set cand {}
    for {set x 0.35} {$x < $Wc - 0.3} {set x [expr {$x + 0.05}]} {
        set ok 1
        foreach r [concat $res $cand] { if {abs($x - $r) < 0.7 - 1e-6} { set ok 0 } }
        if {$ok} { lappend cand [dcdl::g $x] }
    }
    set need {S1 SB1 S2 SB2 S3 SB3 S4 SB4}
    if {[llength $cand] < [llength $need]} { error "dcdl: channel too narrow for the control lanes (free: $cand, reserved: $res)" }
    set lx {}
    foreach n $need x [lrange $cand 0 [expr {[llength $need] - 1}]] { dict set lx $n [expr {$xC0 + $x}] }
    set top {}
    dict for {name nd} $node {
        if {$name eq "m0_0"} continue
        regexp {m(\d)_(\d+)} $name -> j i
        set ns [expr {$i % 2 ? "SB$j" : "S$j"}]; set nsb [expr {$i % 2 ? "S$j" : "SB$j"}]
        set right [dict get $nd side]
        set yb [dict get $nd yb]
        foreach pin {S SB} net [list $ns $nsb] {
            lassign [dict get $nd pins $pin] x y
            ml::via $x $y m1 m2
            # met3 levels in the node's row, 0.63 um apart from 0.45 um up (clear of the O track
            # of the mux row below and of the jogs in the row above): SB at 0.45 (left slot) /
            # 1.08 (right), S at 2.34 (right) / 2.97 (left); met2 stubs from the pins
            set yy [expr {$yb + ($right ? ($pin eq "S" ? 2.34 : 1.08) : ($pin eq "S" ? 2.97 : 0.45))}]
            if {$yy != $y} { ml::vwire m2 $x [expr {min($y,$yy) - 0.13}] [expr {max($y,$yy) + 0.13}] 0.32 }
            ml::via $x $yy m2 m3
            set xl [dict get $lx $net]
            ml::hwire m3 [expr {min($x,$xl) - 0.165}] [expr {max($x,$xl) + 0.165}] $yy 0.33
            ml::via $xl $yy m3 m4
            if {![dict exists $top $net] || [dict get $top $net] < $yy} { dict set top $net $yy }
        }
    }
    dict for {n x} $lx { dict set lanes $n [list $x [dict get $top $n]] }
    dict set T lanes $lanes
}

# ---------------------------------------------------------------- root region
# Below row 0: row -1 (flipped, shares row 0's VSS rail) holds the X reference chain's line_mux
# nodes (B = VDD on met1, S to VSS and SB to VDD on met2, Y -> next A on met3), its line_muxr
# nodes sit in band row 16 over col 0, its fine stage in band row 17;
# below it channel J (met3: IN, XREF, and the col 1 copies of S5..SB7), then line_ctl, then
# line_gate.  met4 lanes: controls and group enables up over the columns (via3 onto each oct's
# tracks), the tree lanes down into line_ctl, CODE / FINE / OUT / IN / XREF down to the bottom
# edge, where the ports sit on met3.
proc dcdl::build_root {} {
    variable P; variable T; variable muxgeo; variable finegeo; variable octgeo; variable tapgeo
    dict with T {}
    set tr [dict get $octgeo tracks]
    set lanes [dict get $T lanes]
    # ---- x plan of the met4 lanes
    set c1 {}; set x 1.0
    foreach n {S7 SB7 S6 SB6 S5 SB5} { dict set c1 $n $x; set x [expr {$x + 1.2}] }
    set ge {}
    set c0 {}; set x [expr {$X0 + 1.5}]
    foreach n {S7 SB7 S6 SB6 S5 SB5} { dict set c0 $n $x; set x [expr {$x + 1.2}] }

    # CODE lanes (bottom edge -> line_gate / line_ctl only) under the right slot
    set code {}; set x [expr {$X0 + 1.5 - 0.7}]
    set busy [concat [lmap n {{FINE[2]} {FINE[1]} {FINE[0]}} { lindex [dict get $lanes $n] 0 }] [dcdl::outguard [lindex [dict get $lanes OUT] 0]]]
    for {set k 0} {$k <= 7} {incr k} {
        while {[llength [lmap t $busy { expr {abs($t - $x) < 0.7 - 1e-6 ? 1 : [continue]} }]]} { set x [expr {$x - 0.05}] }
        dict set code $k [dcdl::g $x]; lappend busy $x; set x [expr {$x - 0.7}]
    }
    if {$x < $xC0} { error "dcdl: no room for the CODE lanes" }
    set xIN [expr {$X0 + 8.3}]; set xXR [expr {$X0 + 9.0}]
    set xRL [expr {$X0 + 9.7}]
    # ---- X reference chain: the line_mux nodes (levels >= nroot) in row -1 (flipped, below
    # row 0) from x X0, the root muxes in the band's row 16 from X0 + 0.92;
    # B = VDD (met1), S = VSS and SB = VDD (met2), Y -> next A on met3 at the A's height
    set HC [dict get $T HC]
    set prevY {}; set k 0; set rA {}
    for {set j 7} {$j >= 0} {incr j -1} {
        set cell [expr {$j < $P(nroot) ? "line_muxr" : "line_mux"}]
        set g [dict get $muxgeo $cell]
        set Hc [dict get $g H]
        if {$j >= $P(nroot)} {
            set x0 [expr {$X0 + $k*$Pw}]; incr k
            ml::inst $cell $x0 0 r$j v
            set fy [list apply {{y} { expr {-$y} }}]
            set yS0 0; set yD0 [expr {-$Hc}]
        } else {
            if {![info exists kb]} { set kb 0 }
            set x0 [expr {$X0 + 0.92 + $kb*$Pw}]; incr kb
            set yb [dcdl::ry 16]
            ml::inst $cell $x0 $yb r$j
            set fy [list apply {{yb y} { expr {$yb + $y} }} $yb]
            set yS0 $yb; set yD0 [expr {$yb + $Hc}]
        }
        foreach q {xA xB yA yS yL xSv xSBv xYv yYv} { set $q [dict get $g $q] }
        set yBm [{*}$fy $yA]; set yVd [{*}$fy [expr {$Hc - 0.24}]]
        ml::rect m1 [expr {$x0 + $xB - 0.115}] [expr {min($yBm,$yVd)}] [expr {$x0 + $xB + 0.115}] [expr {max($yBm,$yVd)}]
        set ys [{*}$fy $yS]
        ml::via [expr {$x0 + $xSv}] $ys m1 m2; ml::via [expr {$x0 + $xSv}] $yS0 m1 m2
        ml::vwire m2 [expr {$x0 + $xSv}] [expr {min($ys,$yS0) - 0.16}] [expr {max($ys,$yS0) + 0.16}] 0.26
        ml::via [expr {$x0 + $xSBv}] $ys m1 m2; ml::via [expr {$x0 + $xSBv}] $yD0 m1 m2
        ml::vwire m2 [expr {$x0 + $xSBv}] [expr {min($ys,$yD0) - 0.16}] [expr {max($ys,$yD0) + 0.16}] 0.26
        set xa [expr {$x0 + $xA}]; set ya [{*}$fy $yA]
        if {$prevY eq ""} {
            ml::via $xa $ya m1 m2
            set rA [list $xa $ya]
        } elseif {$j == $P(nroot) - 1} {
            # from row -1 up to the band on a met4 lane
            lassign $prevY px py pfy
            set y1 [{*}$pfy [expr {[dict get $muxgeo line_mux yA] + 0.7}]]
            ml::via $px $py m1 m2
            ml::vwire m2 $px [expr {min($py,$y1) - 0.13}] [expr {max($py,$y1) + 0.13}] 0.2
            ml::via $px $y1 m2 m3
            ml::hwire m3 [expr {min($px,$xRL) - 0.165}] [expr {max($px,$xRL) + 0.19}] $y1 0.33
            ml::via $xRL $y1 m3 m4
            set y2 [expr {$ya + 0.7}]
            ml::via $xRL $y2 m3 m4
            ml::vwire m4 $xRL [expr {$y1 - 0.165}] [expr {$y2 + 0.165}] 0.3
            ml::hwire m3 [expr {$xa - 0.165}] [expr {$xRL + 0.19}] $y2 0.33
            ml::via $xa $y2 m2 m3
            ml::via $xa $ya m1 m2
            ml::vwire m2 $xa [expr {$ya - 0.13}] [expr {$y2 + 0.13}] 0.2
            ml::label r[expr {$j + 1}] m4 [expr {$xRL - 0.05}] [expr {$y2 - 0.5}] [expr {$xRL + 0.05}] [expr {$y2 - 0.4}]
        } else {
            lassign $prevY px py
            dcdl::stack $xa $ya m3
            ml::via $px $py m1 m2
            ml::vwire m2 $px [expr {min($py,$ya) - 0.13}] [expr {max($py,$ya) + 0.13}] 0.2
            ml::via $px $ya m2 m3
            ml::hwire m3 [expr {$px - 0.165}] [expr {$xa + 0.165}] $ya 0.33
            ml::label r[expr {$j + 1}] m3 [expr {($px+$xa)/2 - 0.05}] [expr {$ya - 0.05}] [expr {($px+$xa)/2 + 0.05}] [expr {$ya + 0.05}]
        }
        set prevY [list [expr {$x0 + $xYv}] [{*}$fy $yYv] $fy]
        set lastYa $ya; set lastx0 $x0
    }
    # the reference fine stage (the same cell as OUT's, band row 17, flipped, at the right
    # edge of col 0): A <- r0's Y (met2 up into row 17, met3 at the level "ref"), F = VSS (met2
    # up to the row's VSS rail), Y -> met3 at the level XREF -> the XREF lane
    set y17 [dcdl::ry 17]; set yt17 [expr {$y17 + [dcdl::rh 17]}]
    set lv [dcdl::fine_levels]
    set xf [expr {$X0 + $Wo - [dict get $finegeo W]}]
    set xm0 [expr {$xC0 + [dict get $T m0off] + [dict get [dict get $muxgeo line_muxr] W]}]
    if {$xf < $xm0 + 0.46 - 1e-6} {
        error "dcdl: the reference fine stage ([dict get $finegeo W] um) does not fit right of m0_0 in band row 17"
    }
    ml::inst line_fine $xf $yt17 xrfine v
    set fy [list apply {{yt y} { expr {$yt - $y} }} $yt17]
    lassign $prevY px py
    set xa [expr {$xf + [dict get $finegeo xA]}]; set ya [{*}$fy [dict get $finegeo yA]]
    set yl [expr {$y17 + [dict get $lv ref]}]
    ml::via $px $py m1 m2
    dcdl::m2to $px $py $yl
    ml::via $xa $ya m1 m2
    dcdl::m2to $xa $ya $yl
    dcdl::m3h $px $xa $yl
    ml::label r0 m3 [expr {$xa - 0.3}] [expr {$yl - 0.05}] [expr {$xa - 0.2}] [expr {$yl + 0.05}]
    foreach {n xy} [dict get $finegeo pins] {
        lassign $xy x y
        set x [expr {$xf + $x}]; set y [{*}$fy $y]
        ml::via $x $y m1 m2; ml::via $x $yt17 m1 m2
        ml::vwire m2 $x [expr {$y - 0.16}] [expr {$yt17 + 0.16}] 0.26
    }
    set xrY [expr {$xf + [dict get $finegeo xY]}]; set yrY [{*}$fy [dict get $finegeo yY]]
    set yx [expr {$y17 + [dict get $lv XREF]}]
    ml::via $xrY $yrY m1 m2
    dcdl::m2to $xrY $yrY $yx
    ml::hwire m3 [expr {$xXR - 0.19}] [expr {$xrY + 0.165}] $yx 0.33
    ml::via $xXR $yx m3 m4
    ml::label XREF m3 [expr {$xrY - 0.4}] [expr {$yx - 0.05}] [expr {$xrY - 0.3}] [expr {$yx + 0.05}]
    # ---- channel J
    set yJ [expr {-$HC - 0.9}]
    set J {}
    foreach n {IN S7 SB7 S6 SB6 S5 SB5} { dict set J $n $yJ; set yJ [expr {$yJ - 0.7}] }
    set yJb [expr {$yJ + 0.7 - 0.5}]
    # IN: one met2 line from channel J up through r7's A to oct 0's A (both at X0 + xA)
    set y [dict get $J IN]
    lassign $rA xa ya
    set yo [dict get $tapgeo yC]
    ml::via $xa $yo m1 m2
    ml::vwire m2 $xa [expr {$y - 0.13}] [expr {$yo + 0.16}] 0.26
    ml::via $xa $y m2 m3
    ml::via $xIN $y m3 m4
    ml::hwire m3 [expr {$xa - 0.165}] [expr {$xIN + 0.19}] $y 0.33
    # col 1 copies of the oct controls
    foreach n {S7 SB7 S6 SB6 S5 SB5} {
        set y [dict get $J $n]
        ml::via [dict get $c1 $n] $y m3 m4; ml::via [dict get $c0 $n] $y m3 m4
        ml::hwire m3 [expr {[dict get $c1 $n] - 0.19}] [expr {[dict get $c0 $n] + 0.19}] $y 0.33
    }
    dict set T root [dict create c0 $c0 c1 $c1 ge $ge code $code xIN $xIN xXR $xXR yJb $yJb J $J yXR $yx]
    dcdl::build_root2
}
proc dcdl::build_root2 {} {
    variable P; variable T; variable octgeo; variable tapgeo; variable finegeo
    dict with T {}
    dict with root {}
    set tr [dict get $octgeo tracks]
    # ---- line_ctl and line_gate, their ports at the lanes' x
    set xco 26.5; set xgo 0.9
    set cx {}
    dict for {k x} $code { dict set cx C$k [expr {$x - $xco}] }
    foreach n {S1 SB1 S2 SB2 S3 SB3 S4 SB4 S0 SB0} { dict set cx $n [expr {[lindex [dict get $lanes $n] 0] - $xco}] }
    dict for {n x} $c0 { dict set cx $n [expr {$x - $xco}] }
    lassign [dcdl::build_ctl $cx] wc hc
    set gx {}
    for {set k 7} {$k >= 3} {incr k -1} { dict set gx G$k [expr {[dict get $code $k] - $xgo}] }
    for {set o 2} {$o < 32} {incr o} { dict set gx GE$o pin }
    # group enables straight up at their drivers' pins: col 1's between its control straps and
    # the tree column, col 0's right of the IN / XREF / reference lanes
    set c1lo [expr {[dict get $c1 SB5] + 0.7}]; set c1hi [expr {$XT - 0.35}]
    set c0lo [expr {$X0 + 9.7 + 0.7}]; set c0hi [expr {$X0 + $Wo - 0.35}]
    set forbid [list $xIN $xXR]
    dict for {k x} $code { if {$k < 3} { lappend forbid $x } }
    foreach n {{FINE[2]} {FINE[1]} {FINE[0]}} { lappend forbid [lindex [dict get $lanes $n] 0] }
    lappend forbid {*}[dcdl::outguard [lindex [dict get $lanes OUT] 0]]
    set lxs {}
    for {set x 0.5} {$x < $Wt - 0.6} {set x [expr {$x + 0.7}]} { lappend lxs [expr {$x - $xgo}] }
    set plan [dict create c1lo [expr {$c1lo - $xgo}] c0lo [expr {$c0lo - $xgo}] xint 0.0 \
        forbid [lmap x $forbid { expr {$x - $xgo} }] lxs $lxs]
    lassign [dcdl::build_gate $gx $plan] wg hg gm4
    set ge {}
    dict for {n xl} $gm4 {
        if {[regexp {^GE(\d+)$} $n -> o]} {
            set x [expr {$xgo + $xl}]
            set ok [expr {$o >= 16 ? $x >= $c1lo - 1e-6 && $x <= $c1hi : $x >= $c0lo - 1e-6 && $x <= $c0hi}]
            if {!$ok} { error "dcdl: GE$o leaves line_gate at x $x, off its column" }
            dict set ge $o $x
        }
    }
    load dcdl -silent
    set ctop [expr {$yJb - 0.5}]; set yco [expr {$ctop - ($hc - 0.6)}]
    ml::inst line_ctl $xco $yco xctl
    set gtop [expr {$yco - 0.6 - 1.0}]; set ygo [expr {$gtop - ($hg - 0.6)}]
    ml::inst line_gate $xgo $ygo xgate
    set ybot [expr {$ygo - 0.6 - 1.6}]
    # ---- lanes
    foreach n {S1 SB1 S2 SB2 S3 SB3 S4 SB4 S0 SB0} {
        lassign [dict get $lanes $n] x y
        ml::vwire m4 $x [expr {$ctop - 0.3}] [expr {$y + 0.165}] 0.3
    }
    set ports {}
    foreach n {{FINE[2]} {FINE[1]} {FINE[0]} OUT} {
        lassign [dict get $lanes $n] x y
        ml::vwire m4 $x $ybot [expr {$y + 0.165}] 0.3
        dict set ports $n $x
    }
    # oct controls: col 0 from line_ctl up, col 1 from channel J up; a via3 on each oct's track
    foreach side {0 1} {
        foreach n {S7 SB7 S6 SB6 S5 SB5} {
            set x [dict get [expr {$side ? $c1 : $c0}] $n]
            set ylo [expr {$side ? [dict get $J $n] : $ctop - 0.3}]
            set yhi $ylo
            for {set o [expr {$side ? 16 : 0}]} {$o < ($side ? 32 : 16)} {incr o} {
                lassign [dcdl::octpos $o] rp
                set port $n
                if {$n in {S5 SB5} && $o % 2} { set port [expr {$n eq "S5" ? "SB5" : "S5"}] }
                set y [expr {[dcdl::ry [dcdl::pairrow $rp]] + [dict get $tr $port]}]
                ml::via $x $y m3 m4
                set yhi [expr {max($yhi, $y)}]
            }
            ml::vwire m4 $x [expr {$ylo - 0.165}] [expr {$yhi + 0.165}] 0.3
        }
    }
    # plain labels on the control lanes (coupling capacitances survive extraction)
    foreach side {0 1} {
        dict for {n x} [expr {$side ? $c1 : $c0}] {
            set y [expr {$side ? [dict get $J $n] + 0.4 : $ctop + 0.2}]
            ml::label $n m4 [expr {$x - 0.05}] $y [expr {$x + 0.05}] [expr {$y + 0.1}]
        }
    }
    foreach n {S1 SB1 S2 SB2 S3 SB3 S4 SB4 S0 SB0} {
        set x [lindex [dict get $lanes $n] 0]
        ml::label $n m4 [expr {$x - 0.05}] [expr {$ctop + 0.2}] [expr {$x + 0.05}] [expr {$ctop + 0.3}]
    }
    # group enables: line_gate's outputs up to each oct's GE track; octs 0 and 1 run always
    dict for {o x} $ge {
        lassign [dcdl::octpos $o] rp
        set y [expr {[dcdl::ry [dcdl::pairrow $rp]] + [dict get $tr GE]}]
        ml::via $x $y m3 m4
        ml::vwire m4 $x [expr {$gtop - 0.3}] [expr {$y + 0.165}] 0.3
        ml::label GE$o m4 [expr {$x - 0.05}] [expr {$y - 0.4}] [expr {$x + 0.05}] [expr {$y - 0.3}]
    }
    foreach o {0 1} x [list [expr {$X0 + 1.6}] [expr {$X0 + 1.0}]] {
        lassign [dcdl::octpos $o] rp
        set y [expr {[dcdl::ry [dcdl::pairrow $rp]] + [dict get $tr GE]}]; set yv [dcdl::ry [expr {[dcdl::pairrow $rp] + 1}]]
        ml::via $x $y m2 m3; ml::via $x $yv m1 m2
        ml::vwire m2 $x [expr {$y - 0.16}] [expr {$yv + 0.16}] 0.26
    }
    # CODE: from the bottom edge up to line_ctl (through line_gate, where CODE[7:3] are its G inputs)
    dict for {k x} $code {
        ml::vwire m4 $x $ybot [expr {$yco - 0.3}] 0.3
        dict set ports CODE\[$k\] $x
    }
    ml::vwire m4 $xIN $ybot [expr {[dict get $J IN] + 0.165}] 0.3
    ml::vwire m4 $xXR $ybot [expr {$yXR + 0.165}] 0.3
    dict set ports IN $xIN; dict set ports XREF $xXR
    # ---- supplies: rails of row -1 and of the kit blocks across the width, met2 straps at both
    # edges (VSS left, VDD right) with a via1 on every rail of their net
    set vss {}; set vdd {}
    set HC [dict get $T HC]
    lappend vdd [expr {-$HC}]
    for {set r 0} {$r <= 34} {incr r} { if {$r % 2} { lappend vdd [dcdl::ry $r] } else { lappend vss [dcdl::ry $r] } }
    foreach s [dict get $T stripes] { lappend vss [expr {[dcdl::ry $s] - [dict get $T S]}] }
    ml::hwire m1 -0.9 [expr {$Wt + 0.9}] [expr {-$HC}] 0.48
    lappend vss $yco $ygo [expr {$ygo + $hg}]
    lappend vdd [expr {$yco + 2.72}] [expr {$ygo + 2.72}]
    foreach y [list $yco [expr {$yco + 2.72}] $ygo [expr {$ygo + 2.72}]] { ml::hwire m1 -0.9 [expr {$Wt + 0.9}] $y 0.48 }
    set vss [lsort -real [lrange $vss 0 end-1]]; set vdd [lsort -real $vdd]
    foreach y $vss { ml::via -0.6 $y m1 m2 }
    foreach y $vdd { ml::via [expr {$Wt + 0.6}] $y m1 m2 }
    ml::vwire m2 -0.6 $ybot [expr {[lindex $vss end] + 0.16}] 0.32
    ml::vwire m2 [expr {$Wt + 0.6}] $ybot [expr {[lindex $vdd end] + 0.16}] 0.32
    # n-well and implant band along the row -1 VDD rail
    ml::rect nwell -0.19 [expr {-$HC - 1.0}] [expr {$Wt + 0.19}] [expr {-$HC + 1.0}]
    property MASKHINTS_PSDM [concat $hp [ml::i -0.9] [ml::i [expr {-$HC - 0.195}]] [ml::i [expr {$Wt + 0.9}]] [ml::i [expr {-$HC + 0.195}]]]
    property MASKHINTS_NSDM $hn
    # ---- ports (pin order of the schematic): supplies on the edge straps, the rest on met3 at
    # the bottom edge
    ml::pin VDD 1 m2 [expr {$Wt + 0.44}] $ybot [expr {$Wt + 0.76}] [expr {$ybot + 0.4}] -paint 0
    ml::pin VSS 2 m2 -0.76 $ybot -0.44 [expr {$ybot + 0.4}] -paint 0
    set i 3
    foreach n {IN CODE[7] CODE[6] CODE[5] CODE[4] CODE[3] CODE[2] CODE[1] CODE[0] FINE[2] FINE[1] FINE[0] OUT XREF} {
        set x [dict get $ports $n]
        ml::via $x [expr {$ybot + 0.4}] m3 m4
        ml::rect m3 [expr {$x - 0.2}] $ybot [expr {$x + 0.2}] [expr {$ybot + 0.7}]
        ml::pin $n $i m3 [expr {$x - 0.15}] $ybot [expr {$x + 0.15}] [expr {$ybot + 0.3}] -paint 0 \
            -class [expr {$n in {OUT XREF} ? "output" : "input"}]
        incr i
    }
    property FIXED_BBOX "[ml::i -0.9] [ml::i $ybot] [ml::i [expr {$Wt + 0.9}]] [ml::i [expr {[dcdl::ry 34] + 1.2}]]"
    dict set T ybot $ybot
}
# met2 from a via1 at (x,y) (already drawn) to a met3 track at yt (via2 there)
proc dcdl::m2to {x y yt} {
    ml::vwire m2 $x [expr {min($y,$yt) - 0.13}] [expr {max($y,$yt) + 0.13}] 0.2
    ml::via $x $yt m2 m3
}

# ---------------------------------------------------------------- build
proc dcdl::build_all {} {
    variable T
    # two row heights: HC for the octs and the tree (taps, muxes), HR for the root band (root
    # muxes, fine stages)
    set HC [dcdl::up [expr {max([dcdl::tap_need], [dcdl::mux_need mx])}]]
    set HR [dcdl::up [expr {max($HC, [dcdl::mux_need mr], [dcdl::fine_need])}]]
    variable P
    if {$P(nroot) < 2 || $P(nroot) > 3} { error "dcdl: nroot $P(nroot) not drawn (2 or 3: the root band holds levels 0 and 1, stripes level 2)" }
    set T [dict create HC $HC HR $HR S [expr {$HR - $HC}] stripes [expr {$P(nroot) >= 3 ? {8 26} : {}}]]
    variable ytH; variable P; variable nb
    set nC [expr {$nb + max($P(wn_inv),$P(wn_nand),$P(wn_mx),$P(wne_mx)) + 0.13}]
    set fn 0
    dict for {k v} [dcdl::fine_devs] { if {$k ne "ft"} { set fn [expr {max($fn, [tcl::mathfunc::max {*}[lindex $v 1]])}] } }
    set nR [expr {$nb + max($P(wn_mr),$P(wne_mr),$fn) + 0.13}]
    set ytH [dict create $HC [expr {max(1.3, [dcdl::g $nC])}]]
    if {$HR != $HC} { dict set ytH $HR [expr {max(1.3, [dcdl::g $nR])}] }
    set Pw [lindex [dcdl::build_mux line_mux mx $HC] 0]
    lassign [dcdl::build_mux line_muxr mr $HR] Pr
    if {$Pr != $Pw} { error "line_muxr and line_mux differ in width" }
    dcdl::build_tap $HC $Pw
    dcdl::build_fine $HR
    dcdl::build_oct $HC
    dcdl::build_top
    dcdl::build_root
    load dcdl -silent
}
if {![info exists ::P(only)] || $::P(only) ne "none"} {
    ml::begin um
    dcdl::build_all
    ml::end
}
