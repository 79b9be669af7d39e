# dcdl_slice layout (Magic Tcl).  Contract: sourced inside Magic with cell
# dcdl_slice loaded and editable; builds sub-cell dcdl_tap; never saves.
#
# Three sky130_fd_sc_hd-style rows (2.72 um, met1 rails):
#   row 0:           [tapvpwrvgnd_1][dcdl_tap x0..x3][dcdl_tap xd (dummy)]
#   row 1 (flipped): [tapvpwrvgnd_1][einvn_2 xe<k> + nor2_1 xg<k> above tap k, k=0..3][clkbuf_2 xo][tapvpwrvgnd_1]
#   row 2:           [tapvpwrvgnd_1][nand2_1 xn<k> above column k][inv_1 xi0][inv_1 xi1][tapvpwrvgnd_1]
# Kit cells are instanced by reference (addpath + getcell), never copied.  Drawn with the
# shared helpers of flow/maglib.tcl (ml::*: rows, rails, straps, vias, pins).
# Coordinates below are Magic internal units: 1 = 0.005 um (magscale 1 2).
#
# Routing: tap k output Y (vertical met1 strip) -> met1 wire at y 0.975..1.195
# to tap k+1 input A; tap k's isolated output Z -> met2 (the same shape for every k)
# up to its own gate xg<k>; xg<k> -> xe<k> in the column; the einvn outputs share one
# met1 line (SN) to xo; CODE[0], CODE[1] met2 at the top edge; OUT met2 at the right
# edge; IN met1 at the left edge.

if {![info exists ::P(ln)]} {set ::P(ln) 0.225}  ;# nfet gate length of the tap inverters (um)
if {![info exists ::P(lp)]} {set ::P(lp) 0.175}  ;# pfet gate length of the tap inverters (um)
if {![info exists ::P(lg)]} {set ::P(lg) 0.15}   ;# gate length of the isolation inverter and the input dummy (um)

if {![info exists ::P(notaps)]} {set ::P(notaps) {}} ;# rows drawn without their tap cells (latch-up fault)

namespace eval dcdl {
    # via pads (internal units) of this layout: met1/met2 0.32 x 0.32 on via1, met2 0.32 x 0.37
    # on via2, met1 0.32 x 0.32 on mcon; label font
    variable V1 {m1 {64 64} m2 {64 64}}
    variable V2 {m2 {64 74}}
    variable M1C {m1 {64 64}}
    variable F {FreeSans 16 0 0 0}
}

# ---------------------------------------------------------------- dcdl_tap
# Pins VDD VSS A Y Z.  Two diffusion islands:
#   island A: [rail] gA [rail] g1 [M]     gA = dummy gate on A (M7 n 0.42/Lg, M8 p 1.0/Lg, S=D=rail)
#                                         g1 = inverter 1 (M1 n 0.42/Ln, M2 p 1.0/Lp)
#   island B: [Z] gd [rail] g2 [Y]        gd = isolation inverter M -> Z (M3 n 0.42/Lg, M4 p 1.0/Lg)
#                                         g2 = inverter 2 (M5/M6 as M1/M2)
# M thus carries inverter 2 + the isolation gate, Y (through the next tap's A) carries
# inverter 1 + the dummy gate of the next tap: equal loads, also in layout, because the
# selector wiring hangs on Z.  Body ties (p+ to VSS, n+ to VDD) at the left edge make
# the cell self-contained.  Gate lengths from ::P(ln) / ::P(lp) / ::P(lg) (um); n and p
# parts of a gate column are centred on the same x, the width step is hidden in the
# poly pad / strap.
proc dcdl::build_tap {} {
    set ln [expr {int(round($::P(ln)/0.005))}]
    set lp [expr {int(round($::P(lp)/0.005))}]
    set lg [expr {int(round($::P(lg)/0.005))}]
    set lm [expr {max($ln,$lp)}]
    set s 80   ;# x offset of the devices (room for the body-tie column)
    # x plan
    set a0 [expr {$s+40}];  set c0 [expr {$a0+8}]
    set ga [expr {$a0+53}]; set gae [expr {$ga+$lg}]
    set c1 [expr {$gae+11}]
    set g1 [expr {$c1+56}]; set g1e [expr {$g1+$lm}]
    set c2 [expr {$g1e+11}]; set a1 [expr {$c2+42}]
    set b0 [expr {$a1+54}]; set c3 [expr {$b0+8}]
    set gd [expr {$b0+53}]; set gde [expr {$gd+$lg}]
    set c4 [expr {$gde+11}]
    set g2 [expr {$c4+56}]; set g2e [expr {$g2+$lm}]
    set c5 [expr {$g2e+11}]; set b1 [expr {$c5+42}]
    set W [expr {int(ceil(($b1+49)/92.0))*92}]
    # the selector column above each tap (einvn_2 + nor2_1) is 10 sites: keep the tap 10 sites wide
    if {$W < 920} {set W 920}
    set ::dcdl::tapW $W; set ::dcdl::c5 $c5; set ::dcdl::c3 $c3; set ::dcdl::s $s

    load dcdl_tap -silent
    ml::clear
    ml::rect nwell -38 261 [expr {$W+38}] 582
    ml::rect metal1 0 -48 $W 48
    ml::rect metal1 0 496 $W 592
    ml::rect locali 0 -17 $W 17
    ml::rect locali 0 527 $W 561
    for {set x 29} {$x + 34 <= $W} {incr x 92} {
        ml::rect mcon $x -17 [expr {$x+34}] 17
        ml::rect mcon $x 527 [expr {$x+34}] 561
    }
    # body ties (column 0..92)
    ml::rect psubdiff 29 64 63 169
    ml::rect psubdiffcont 29 111 63 145
    ml::rect locali 17 -17 75 162
    ml::rect nsubdiff 29 305 63 480
    ml::rect nsubdiffcont 29 329 63 363
    ml::rect nsubdiffcont 29 422 63 456
    ml::rect locali 17 294 75 561

    # gate column helper: n part (y 21..200) width ln, p part (234..523) width lp
    proc ::dcdl::gate {x lm ln lp} {
        set xn [expr {$x + ($lm-$ln)/2}]; set xp [expr {$x + ($lm-$lp)/2}]
        ml::rect poly $xn 21 [expr {$xn+$ln}] 200
        ml::rect poly $xp 234 [expr {$xp+$lp}] 523
    }
    # rail contact column at x: n side to VSS, p side to VDD
    proc ::dcdl::railcol {x} {
        ml::rect ndiffc $x 72 [expr {$x+34}] 106
        ml::rect locali $x -17 [expr {$x+34}] 122
        foreach y {315 383 451} { ml::rect pdiffc $x $y [expr {$x+34}] [expr {$y+34}] }
        ml::rect locali $x 299 [expr {$x+34}] 561
    }
    # ---- island A: [rail c0] gA [rail c1] g1 [M c2]
    ml::rect ndiff $a0 47 $a1 131
    ml::rect pdiff $a0 297 $a1 497
    ml::rect poly $ga 21 $gae 523
    dcdl::gate $g1 $lm $ln $lp
    # A: poly strap joins gA and g1, poly contact + li + met1 pad left of the island
    ml::rect poly [expr {$s+24}] 190 $g1e 244
    ml::rect polycont [expr {$s+40}] 200 [expr {$s+74}] 234
    ml::rect locali [expr {$s+24}] 200 [expr {$s+90}] 234
    ml::rect mcon [expr {$s+40}] 200 [expr {$s+74}] 234
    ml::rect metal1 [expr {$s+20}] 188 [expr {$s+90}] 246
    dcdl::railcol $c0
    dcdl::railcol $c1
    ml::rect ndiffc $c2 72 [expr {$c2+34}] 106
    foreach y {315 383 451} { ml::rect pdiffc $c2 $y [expr {$c2+34}] [expr {$y+34}] }
    ml::rect locali [expr {$c2-16}] 64 [expr {$c2+50}] 493

    # ---- island B: [Z c3] gd [rail c4] g2 [Y c5]; gd and g2 driven by M
    ml::rect ndiff $b0 47 $b1 131
    ml::rect pdiff $b0 297 $b1 497
    ml::rect poly $gd 21 $gde 523
    dcdl::gate $g2 $lm $ln $lp
    ml::rect poly $gd 190 $g2e 240
    ml::rect poly [expr {$b0-16}] 190 $gd 244
    ml::rect polycont $b0 200 [expr {$b0+34}] 234
    ml::rect locali [expr {$c2-16}] 200 [expr {$b0+50}] 234
    dcdl::railcol $c4
    # Z: n and p contacts joined by a met1 strip (the M li strap passes below it)
    ml::rect ndiffc $c3 72 [expr {$c3+34}] 106
    ml::rect locali [expr {$c3-16}] 64 [expr {$c3+50}] 166
    ml::rect mcon $c3 120 [expr {$c3+34}] 154
    foreach y {315 383 451} { ml::rect pdiffc $c3 $y [expr {$c3+34}] [expr {$y+34}] }
    ml::rect locali [expr {$c3-16}] 268 [expr {$c3+50}] 493
    foreach y {300 400} { ml::rect mcon $c3 $y [expr {$c3+34}] [expr {$y+34}] }
    ml::rect metal1 [expr {$c3-13}] 105 [expr {$c3+47}] 460
    # output Y
    ml::rect ndiffc $c5 72 [expr {$c5+34}] 106
    foreach y {315 383 451} { ml::rect pdiffc $c5 $y [expr {$c5+34}] [expr {$y+34}] }
    ml::rect locali [expr {$c5-16}] 64 [expr {$c5+50}] 493
    # Y leaves on met1 at the A-pad height only (short strip: little wire load on Y)
    ml::rect mcon $c5 200 [expr {$c5+34}] 234
    ml::rect metal1 [expr {$c5-13}] 188 [expr {$c5+47}] 246
    # plain label (not a port) on the inner node, as named in the schematic: with
    # extresist the net then keeps a plain-named node, to which Magic attaches the
    # net's coupling capacitances (a net without one loses them in the netlist)
    ml::label M locali [expr {$c2}] 300 [expr {$c2+34}] 334 $::dcdl::F

    # ports (pin order VDD VSS A Y Z)
    ml::pin VDD 1 metal1 0 496 $W 592 -class inout -use power -paint 0 -font $::dcdl::F
    ml::pin VSS 2 metal1 0 -48 $W 48 -class inout -use ground -paint 0 -font $::dcdl::F
    ml::pin A 3 metal1 [expr {$s+20}] 188 [expr {$s+90}] 246 -class input -use signal -paint 0 -font $::dcdl::F
    ml::pin Y 4 metal1 [expr {$c5-13}] 200 [expr {$c5+47}] 240 -class output -use signal -paint 0 -font $::dcdl::F
    ml::pin Z 5 metal1 [expr {$c3-13}] 200 [expr {$c3+47}] 240 -class output -use signal -paint 0 -font $::dcdl::F
    property FIXED_BBOX "0 0 $W 544"
    # p+/n+ implants of the fets carried to the right cell edge and p+ up to the
    # well edge (as kit cells do), so they merge with the neighbours' implants
    # (klayout psdm.1/psdm.2/nsdm.1 otherwise)
    property MASKHINTS_PSDM "[expr {$s+15}] 272 $W 582"
    property MASKHINTS_NSDM "[expr {$s+15}] -37 $W 156"
}

# ---------------------------------------------------------------- dcdl_slice
# Rows: row 0 (y 0..2.72) taps; row 1 (2.72..5.44, flipped: cell y -> 1088 - y) the
# four selector columns [einvn_2 (7 sites) | nor2_1 (3 sites)], each right above its tap,
# drawn and wired identically (column origin = tap origin); row 2 (5.44..8.16) the decoder.
# Per column k (x offsets from the column origin xc, y in this cell):
#   Z of tap k: via1 on the tap's Z strip (xc+zx, 420), met2 up onto the VDD rail, right
#     to xc+874 along the rail, up to the nor2 A pin (xc+874, 850)   net TB<k>
#   nor2 Y (xc+691, 646) -> einvn A (xc+590, 856): met1             net G<k>
#   EB<k>: nand2 Y in row 2 (xc+229, 1258) -> met2 down to a met2 bar at y 850 joining
#     einvn TE_B (xc+46) and nor2 B (xc+690)                        net EB<k>
#   einvn Z (n contact xc+506, 936) on the shared met1 line y 912..964 to xo's A   net SN
#     (kept 0.38 um off the row-1/2 VGND rail: less wiring capacitance on SN)
# Code lines C1 / C1B / C0 / C0B: met3 tracks at y 1100 / 1230 / 1450 / 1580 over row 2.
proc dcdl::build_slice {} {
    set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
    addpath $kit
    set L sky130_fd_sc_hd__

    dcdl::build_tap
    set W $::dcdl::tapW; set s $::dcdl::s; set c5 $::dcdl::c5
    set zx [expr {$::dcdl::c3+17}]   ;# x of the Z strip centre inside the tap
    load dcdl_slice -silent
    ml::clear
    set V1 $::dcdl::V1; set V2 $::dcdl::V2; set M1C $::dcdl::M1C; set F $::dcdl::F

    # ---- three hd rows from (0,0), row 1 flipped (shares VPWR with row 0, VGND with row 2);
    # column k (tap k and its selector) starts at site 1 + k*tw, the dummy column at 1 + 4*tw
    ml::rowset sl 0 0 3
    set tw [expr {$W/92}]
    set xt {}
    for {set k 0} {$k < 5} {incr k} { lappend xt [expr {92 + $k*$W}] }
    set xend [expr {92 + 5*$W}]
    set xdc [lindex $xt 4]   ;# dummy column origin
    set sd [expr {1 + 4*$tw}]
    # tap cells (sky130_fd_sc_hd__tapvpwrvgnd_1): rows 0..2 at site 0, rows 1 and 2 also at the
    # east end (sites sd+4 / sd+6); ::P(notaps) lists rows drawn without them (latch-up fault)
    # ---- row 0: taps
    dcdl::tapcell 0 0 tapL
    foreach k {0 1 2 3 4} n {x0 x1 x2 x3 xd} {
        ml::place sl 0 [expr {1 + $k*$tw}] dcdl_tap $n
    }
    # ---- row 1 (flipped) and row 2 (upright)
    dcdl::tapcell 1 0 tapL1
    dcdl::tapcell 2 0 tapL2
    for {set k 0} {$k < 4} {incr k} {
        set sc [expr {1 + $k*$tw}]
        ml::place sl 1 $sc ${L}einvn_2 xe$k
        ml::place sl 1 [expr {$sc + 7}] ${L}nor2_1 xg$k
        ml::place sl 2 [expr {$sc + 1}] ${L}nand2_1 xn$k
    }
    ml::place sl 1 $sd ${L}clkbuf_2 xo
    dcdl::tapcell 1 [expr {$sd + 4}] tapR1
    ml::place sl 2 $sd ${L}inv_1 xi0
    ml::place sl 2 [expr {$sd + 3}] ${L}inv_1 xi1
    dcdl::tapcell 2 [expr {$sd + 6}] tapR2
    select clear
    set ytop 1680

    # ---- rails in this cell (ports sit on own paint); row 2 n-well made continuous
    ml::rails sl 0 $xend
    ml::nwell sl 0 $xend 2
    # VSS: bottom rail to the row-1/2 VGND rail (met2 at the left edge);
    # VDD: middle rail to the row-2 VPWR rail (met2 at the right edge)
    set ys [ml::rail_strap sl VGND 40]
    set vx [expr {$xend-46}]
    ml::rail_strap sl VPWR $vx
    # ---- IN: met1 from the left edge to tap0 A pad
    set x0 [lindex $xt 0]
    ml::rect metal1 0 195 [expr {$x0+$s+60}] 239
    # ---- tap k Y -> tap k+1 A (met1, drawn in this cell)
    set yx [expr {$c5+17}]
    for {set k 0} {$k < 4} {incr k} {
        set xa [lindex $xt $k]; set xb [lindex $xt [expr {$k+1}]]
        ml::rect metal1 [expr {$xa+$yx}] 195 [expr {$xb+$s+60}] 239
    }

    # ---- selector columns, identical for k = 0..3
    for {set k 0} {$k < 4} {incr k} {
        set xc [lindex $xt $k]
        # TB<k>: tap Z strip -> nor2 A
        # (met2 kept over the Z strip itself and the VDD rail: no coupling to the tap's M / Y)
        ml::via [expr {$xc+$zx}] 420 m1 m2 -pad $V1
        ml::rect metal2 [expr {$xc+$zx-32}] 388 [expr {$xc+$zx+32}] 576
        ml::rect metal2 [expr {$xc+$zx-32}] 512 [expr {$xc+906}] 576
        ml::rect metal2 [expr {$xc+842}] 512 [expr {$xc+906}] 882
        ml::via [expr {$xc+874}] 850 li m1 -pad $M1C
        ml::via [expr {$xc+874}] 850 m1 m2 -pad $V1
        ml::label TB$k metal2 [expr {$xc+560}] 534 [expr {$xc+570}] 554 $F
        # G<k>: nor2 Y (mcon xc+674..708, 629..663) -> einvn A (mcon xc+573..607, 839..873)
        ml::rect mcon [expr {$xc+674}] 629 [expr {$xc+708}] 663
        ml::rect mcon [expr {$xc+573}] 839 [expr {$xc+607}] 873
        ml::rect metal1 [expr {$xc+567}] 623 [expr {$xc+720}] 678
        ml::rect metal1 [expr {$xc+567}] 623 [expr {$xc+613}] 879
        ml::rect metal1 [expr {$xc+561}] 833 [expr {$xc+619}] 879
        ml::label G$k metal1 [expr {$xc+630}] 640 [expr {$xc+640}] 660 $F
        # EB<k>: nand2 Y (row 2) -> einvn TE_B and nor2 B
        ml::via [expr {$xc+46}] 850 li m1 -pad $M1C;  ml::via [expr {$xc+46}] 850 m1 m2 -pad $V1
        ml::via [expr {$xc+690}] 850 li m1 -pad $M1C; ml::via [expr {$xc+690}] 850 m1 m2 -pad $V1
        ml::rect metal2 [expr {$xc+14}] 818 [expr {$xc+722}] 882
        ml::via [expr {$xc+229}] 1258 li m1 -pad $M1C; ml::via [expr {$xc+229}] 1258 m1 m2 -pad $V1
        ml::rect metal2 [expr {$xc+197}] 818 [expr {$xc+261}] 1290
        ml::label EB$k metal2 [expr {$xc+300}] 840 [expr {$xc+310}] 860 $F
        # SN: einvn Z (n-side contact) on the shared line
        ml::rect mcon [expr {$xc+489}] 919 [expr {$xc+523}] 953
        # decoder inputs: B (x xc+137) from C1/C1B, A (x xc+321) from C0/C0B
        set yb [expr {$k < 2 ? 1230 : 1100}]
        set ya [expr {($k % 2) == 0 ? 1580 : 1450}]
        ml::via [expr {$xc+137}] 1326 li m1 -pad $M1C; ml::via [expr {$xc+137}] 1326 m1 m2 -pad $V1
        ml::rect metal2 [expr {$xc+105}] [expr {$yb-37}] [expr {$xc+169}] 1358
        ml::via [expr {$xc+137}] $yb m2 m3 -pad $V2
        ml::via [expr {$xc+321}] 1326 li m1 -pad $M1C; ml::via [expr {$xc+321}] 1326 m1 m2 -pad $V1
        ml::rect metal2 [expr {$xc+289}] 1294 [expr {$xc+353}] [expr {$ya+37}]
        ml::via [expr {$xc+321}] $ya m2 m3 -pad $V2
    }
    # ---- SN: shared met1 line from column 0's einvn Z to xo's A (mcon at xdc+138, 918)
    set x0c [lindex $xt 0]
    ml::rect metal1 [expr {$x0c+477}] 912 [expr {$xdc+170}] 964
    ml::via [expr {$xdc+138}] 918 li m1 -pad $M1C
    ml::label SN metal1 [expr {$x0c+1000}] 928 [expr {$x0c+1010}] 948 $F
    # ---- OUT: xo X (mcon at xdc+322, 782) -> met2 down to the bottom (VSS) rail -> right edge
    # (kept off the dummy tap's input and off T3)
    set ox [expr {$xdc+322}]
    ml::via $ox 782 li m1 -pad $M1C; ml::via $ox 782 m1 m2 -pad $V1
    ml::rect metal2 [expr {$ox-32}] -32 [expr {$ox+32}] 814
    ml::rect metal2 [expr {$ox-32}] -32 $xend 32
    # ---- code inverters (row 2): xi0 A = CODE[0] (x xdc+89), Y = C0B (xdc+181);
    #      xi1 A = CODE[1] (xdc+365), Y = C1B (xdc+457)
    set a0 [expr {$xdc+89}];  set b0 [expr {$xdc+181}]
    set a1 [expr {$xdc+365}]; set b1 [expr {$xdc+457}]
    foreach x [list $a0 $b0 $a1 $b1] { ml::via $x 1326 li m1 -pad $M1C; ml::via $x 1326 m1 m2 -pad $V1 }
    ml::rect metal2 [expr {$a0-32}] 1294 [expr {$a0+32}] $ytop
    ml::via $a0 1450 m2 m3 -pad $V2
    ml::rect metal2 [expr {$b0-32}] 1294 [expr {$b0+32}] 1617
    ml::via $b0 1580 m2 m3 -pad $V2
    ml::rect metal2 [expr {$a1-32}] 1063 [expr {$a1+32}] $ytop
    ml::via $a1 1100 m2 m3 -pad $V2
    ml::rect metal2 [expr {$b1-32}] 1193 [expr {$b1+32}] 1358
    ml::via $b1 1230 m2 m3 -pad $V2
    # ---- met3 code tracks
    set xb0 [expr {$x0c+137-33}]; set xa0 [expr {$x0c+321-33}]
    ml::rect metal3 $xb0 1070 [expr {$a1+33}] 1130
    ml::rect metal3 $xb0 1200 [expr {$b1+33}] 1260
    ml::rect metal3 $xa0 1420 [expr {$a0+33}] 1480
    ml::rect metal3 $xa0 1550 [expr {$b0+33}] 1610
    ml::label C1B metal3 [expr {$x0c+600}] 1220 [expr {$x0c+610}] 1240 $F
    ml::label C0B metal3 [expr {$x0c+600}] 1570 [expr {$x0c+610}] 1590 $F

    # ---- plain labels (not ports) T0..T3 on the tap output nets, as in the schematic,
    # on the parent's met1 right next to tap k's Y strip (not on the subcell's Y
    # label, whose place extresist would give to the tap's port name; outside the fault site)
    for {set k 0} {$k < 4} {incr k} {
        set xl [expr {[lindex $xt $k] + $c5}]
        ml::label T$k metal1 [expr {$xl+48}] 205 [expr {$xl+56}] 229 $F
    }
    # ---- ports, in pin order VDD VSS IN CODE[1] CODE[0] OUT
    ml::pin VDD 1 metal1 0 496 $xend 592 -class inout -use power -paint 0 -font $F
    ml::pin VSS 2 metal1 0 -48 $xend 48 -class inout -use ground -paint 0 -font $F
    ml::pin IN 3 metal1 0 195 40 239 -class input -paint 0 -font $F
    ml::pin {CODE[1]} 4 metal2 [expr {$a1-32}] [expr {$ytop-40}] [expr {$a1+32}] $ytop -class input -paint 0 -font $F
    ml::pin {CODE[0]} 5 metal2 [expr {$a0-32}] [expr {$ytop-40}] [expr {$a0+32}] $ytop -class input -paint 0 -font $F
    ml::pin OUT 6 metal2 [expr {$xend-40}] -32 $xend 32 -class output -paint 0 -font $F

    # ---- fault sites (tests/t_faults.tcl)
    # fault_tap_open: the met1 piece between tap1's Y strip and tap2's A pad
    set xa [lindex $xt 1]; set xb [lindex $xt 2]
    set fx1 [expr {$xa + $c5 + 57}]; set fx2 [expr {$xb + $s + 10}]
    property fault_tap_open [format "%.3f %.3f %.3f %.3f metal1" \
        [ml::um $fx1] [ml::um 195] [ml::um $fx2] [ml::um 239]]
    # fault_vss_strap: the met2 of the VSS strap between its two via pads (x 40): erased, the
    # row-1/2 VGND rail reaches VSS through the tap cells and the substrate only
    lassign $ys y0 y1
    property fault_vss_strap [format "%.3f %.3f %.3f %.3f metal2" \
        [ml::um 8] [ml::um [expr {$y0+32}]] [ml::um 72] [ml::um [expr {$y1-32}]]]
    property FIXED_BBOX "0 -48 $xend $ytop"
    box values 0 0 $xend 1088
}
# a tap cell in row r at a site, unless ::P(notaps) names the row
proc dcdl::tapcell {r site name} {
    if {$r in $::P(notaps)} return
    ml::place sl $r $site sky130_fd_sc_hd__tapvpwrvgnd_1 $name
}

# all coordinates in internal units (0.005 um), whatever the caller's snap (flow/maglib.tcl)
ml::begin internal
dcdl::build_slice
ml::end
