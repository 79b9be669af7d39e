# blocks/lvlshift/layout.tcl -- layout of cell `lvlshift` (3.3 V -> 1.8 V clock receiver).
# Sourced inside Magic (sky130A tech) with cell lvlshift loaded and edit-able; never saves.
# Devices are kit generator cells (magic::gencell, guard 1); routing li/met1/met2 only,
# drawn with the shared helpers of flow/maglib.tcl (ml::*).
#
# Floorplan (x to the east, y up; drawn with y=0 at the bottom of the well-A pfet diffusions,
# then the finished cell is moved so that its bounding box starts at (0,0)):
#   west edge : pins VDDH, CLK_IN, EN (met2);   EN inverter (01v8) outside the p+ ring
#   HV region : closed, contacted p+ substrate ring (VSS) around
#                 well A (VDDH): MUP2 MUP1 MNPB | MNPA (HV pfets; equal-W neighbours share ring sides)
#                 well B (VDD) : MDP                    (HV pfet), ::P(hv_gap) east of well A
#                 HV nfets     : MUN2 MUN1 MNNB MNNA | MDN MDC  (below the pfets, own rings)
#               channel between pfet and nfet rows: met2 tracks, met1 verticals
#   east edge : 01v8 buffers MB1/MB2 outside the ring (gate pads facing); pins CLK_OUT (met2),
#               VDD, VSS (met1); VDD also runs along the top edge (met1) to the EN inverter
#               -> the east edge faces the delay line.
# Parameters (::P): hv_gap (um, well A to well B n-well spacing, default 2.5),
#                   guard_ring (1 = draw the p+ substrate ring, 0 = leave it out).
if {![info exists ::P(hv_gap)]}     {set ::P(hv_gap) 2.5}
if {![info exists ::P(guard_ring)]} {set ::P(guard_ring) 1}

namespace eval lsl {
    variable geo
    array set geo {}
}
# microns on the internal grid (flow/maglib.tcl); ml::end restores the caller's snap/units
ml::begin um

# Place one kit device.  kind: hp/hn (HV pfet/nfet), lp/ln (01v8 pfet/nfet); side: gate
# contact on top (t) or bottom (b); the diffusion bottom (anchor db) or top (anchor dt)
# is put at y.  The ring offsets are the generator's (measured from its output, see README).
proc lsl::dev {name kind w l cx y anchor side} {
    variable geo
    set cell [dict get {hp sky130_fd_pr__pfet_g5v0d10v5 hn sky130_fd_pr__nfet_g5v0d10v5
                        lp sky130_fd_pr__pfet_01v8 ln sky130_fd_pr__nfet_01v8} $kind]
    if {$side eq "t"} { set tc 1; set bc 0 } else { set tc 0; set bc 1 }
    if {$anchor eq "db"} { set db $y; set dt [expr {$y + $w}] } else { set dt $y; set db [expr {$y - $w}] }
    # ring centre line distance from the diffusion: contact side / plain side
    set off [dict get {hp {1.015 0.655} hn {0.965 0.655} lp {0.835 0.475} ln {0.785 0.475}} $kind]
    lassign $off oc op
    if {$tc} { set rt [expr {$dt + $oc}]; set rb [expr {$db - $op}] } else { set rt [expr {$dt + $op}]; set rb [expr {$db - $oc}] }
    set rx [expr {$l/2.0 + ([string index $kind 0] eq "h" ? 0.815 : 0.715)}]
    set cy [expr {($rt + $rb)/2.0}]
    box values 0 0 0 0
    magic::gencell sky130::$cell $name w $w l $l nf 1 m 1 guard 1 topc $tc botc $bc
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {[ml::i $cx] - ($x1 + $x2)/2}]
    set dy [expr {[ml::i $cy] - ($y1 + $y2)/2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    # gate pad (met1) box
    if {[string index $kind 0] eq "h"} { set px [expr {$l/2.0 - 0.02}] } else { set px 0.145 }
    set pp [expr {[string index $kind 1] eq "p" ? 0.205 : 0.16}]
    if {$tc} {
        set py1 [expr {$dt + $pp}]; set py2 [expr {$py1 + 0.23}]
    } else {
        set py2 [expr {$db - $pp}]; set py1 [expr {$py2 - 0.23}]
    }
    set geo($name) [dict create cx $cx db $db dt $dt rt $rt rb $rb \
        rl [expr {$cx - $rx}] rr [expr {$cx + $rx}] \
        sl [expr {$cx - $l/2.0 - 0.145}] sr [expr {$cx + $l/2.0 + 0.145}] \
        px1 [expr {$cx - $px}] px2 [expr {$cx + $px}] py1 $py1 py2 $py2]
}
proc lsl::g {name key} { variable geo; return [dict get $geo($name) $key] }
# li tie from a source strip (side l|r) to the ring on the same side, at height y
proc lsl::tie {name side y} {
    if {$side eq "l"} { set xs [g $name sl]; set xr [g $name rl] } else { set xs [g $name sr]; set xr [g $name rr] }
    ml::hwire li $xs $xr $y 0.17
}
# met1 jumper from a drain strip (side) horizontally to x, at height y (0.23 high)
proc lsl::jump {name side x y} {
    if {$side eq "l"} { set xs [g $name sl] } else { set xs [g $name sr] }
    ml::hwire m1 $xs $x $y 0.23
}
# gate pad -> met1 horizontal to x (at pad height)
proc lsl::padto {name x} {
    ml::rect m1 [g $name px1] [g $name py1] $x [g $name py2]
    set xm [expr {$x < [g $name cx] ? $x - 0.13 : $x + 0.13}]
    ml::rect m1 $x [g $name py1] $xm [g $name py2]
}
# vertical met1 corridor (0.26 wide) at x from y1 to y2
proc lsl::cor {x y1 y2} { ml::vwire m1 $x $y1 $y2 0.26 }
namespace eval lsl {
    # device widths (um), must match lvlshift.sch
    array set W {MUP 0.42 MNPB 0.42 MNPA 12.5 MDP 8.0 MUN 1.0 MNNA 5.0 MNNB 5.0 MDN 2.0 MDC 2.0
                 MEIP 0.84 MEIN 0.42 MB1P 1.95 MB1N 1.25 MB2P 3.2 MB2N 1.35}
    # buffer channel lengths (um), must match lvlshift.sch: MB2P at 0.18 um, not 0.15, because
    # the kit's pfet_01v8 L=0.15 bin leaks ~100x more (0.24 uA at ff 100 C with EN=0, where
    # MB2P is off with Vds = -VDD); at 0.18 um it is 2 nA.
    array set LB {MB1P 0.15 MB1N 0.15 MB2P 0.18 MB2N 0.15}
    set LH 0.5     ;# HV channel length
    set GAP 0.9    ;# ring-to-ring distance where neighbouring guard rings are not shared
    # ---------------- channel tracks (met2, y centres) ----------------
    set T1 -0.55 ;# X
    set T2 -1.15 ;# ENH (west) / Y (east)
    set T3 -1.75 ;# ENHB
    set T4 -2.35 ;# CLK_IN
    set T5 -2.95 ;# EN
    set T6 -3.55 ;# ENB
    set TW 0.30
    set YN -3.9  ;# HV nfet diffusion tops
    proc mid {a b} { expr {([g $a rr] + [g $b rl])/2.0} }

    # ---------------- well A (VDDH): HV pfets, diffusion bottoms at y=0, gate contact on top
    # MUP2|MUP1|MNPB share their ring sides (equal W); MNPA is GAP away.
    dev MUP2 hp $W(MUP) 1.0 0.0  0 db t
    dev MUP1 hp $W(MUP) 1.0 2.63 0 db t
    dev MNPB hp $W(MNPB) $LH 5.01 0 db t
    dev MNPA hp $W(MNPA) $LH [expr {5.01 + 2.13 + $GAP}] 0 db b
    set R0 [g MUP2 rl]; set R1 [g MUP2 rr]; set R2 [g MUP1 rr]; set R3 [mid MNPB MNPA]; set R4 [g MNPA rr]
    set wellA [list [expr {$R0 - 0.475}] [expr {[g MUP2 rb] - 0.475}] [expr {$R4 + 0.475}] [expr {[g MNPA rt] + 0.475}]]
    # ---------------- well B (VDD): MDP, ::P(hv_gap) east of well A, gate contact at the bottom
    set xB [expr {[lindex $wellA 2] + $::P(hv_gap) + 0.475 + 1.065}]
    dev MDP hp $W(MDP) $LH $xB 0.2 db b
    set wellB [list [expr {[g MDP rl] - 0.475}] [expr {[g MDP rb] - 0.475}] [expr {[g MDP rr] + 0.475}] [expr {[g MDP rt] + 0.475}]]
    # ---------------- HV nfets, diffusion tops at YN (own rings, hvntm.2 needs the gap)
    set c -0.5
    set NP [expr {2.13 + $GAP}]
    dev MUN2 hn $W(MUN)  $LH $c                  $YN dt b
    dev MUN1 hn $W(MUN)  $LH [expr {$c + $NP}]   $YN dt b
    dev MNNB hn $W(MNNB) $LH [expr {$c + 2*$NP}] $YN dt t
    dev MNNA hn $W(MNNA) $LH [expr {$c + 3*$NP}] $YN dt b
    dev MDN  hn $W(MDN)  $LH $xB                 $YN dt t
    dev MDC  hn $W(MDC)  $LH [expr {$xB + $NP}]  $YN dt t
    set Q0 [g MUN2 rl]; set Q1 [mid MUN2 MUN1]; set Q2 [mid MUN1 MNNB]; set Q4 [g MNNA rr]
    set QB0 [g MDN rl]; set RB1 [g MDP rr]; set QB2 [g MDC rr]

    # ---------------- well A wiring: sources to the VDDH ring (li), drains/gates to corridors
    tie MUP2 r 0.21; tie MUP1 r 0.21; tie MNPB l 0.21; tie MNPA r 1.0
    jump MUP2 l $R0 0.21         ;# MUP2 D = ENH  -> corridor R0
    jump MUP1 l $R1 0.21         ;# MUP1 D = ENHB -> corridor R1
    jump MNPB r [g MNPA sl] 0.21 ;# MNPB D = MNPA D = X (corridor R3)
    padto MUP2 $R1               ;# MUP2 G = ENHB
    padto MUP1 $R2               ;# MUP1 G = ENH
    padto MNPB $R2               ;# MNPB G = ENH
    # MNPA G = CLK_IN: gate pad at the bottom, straight down to T4; MNPA S strip up to the rail
    cor [g MNPA cx] [expr {$T4-0.16}] [g MNPA py2]; ml::via [g MNPA cx] $T4 m1 m2
    ml::vwire m1 [g MNPA sr] [g MNPA dt] [g MNPA rt] 0.23
    cor $R0 [expr {$T2-0.16}] 0.325;        ml::via $R0 $T2 m1 m2
    cor $R1 [expr {$T3-0.16}] [g MUP2 py2]; ml::via $R1 $T3 m1 m2
    cor $R2 [expr {$T2-0.16}] [g MUP1 py2]; ml::via $R2 $T2 m1 m2
    cor $R3 [expr {$T1-0.16}] 0.325;        ml::via $R3 $T1 m1 m2
    ml::lim1 h [expr {$R0 + 0.2}] [expr {[g MNPA rl] + 0.115}] [g MUP2 rt]
    ml::vwire m1 [g MNPA rl] [g MUP2 rt] [g MNPA rt] 0.23
    ml::lim1 h [expr {[g MNPA rl] - 0.115}] [expr {$R4 - 0.2}] [g MNPA rt]
    # ---------------- down-converter MDP/MDN/MDC
    tie MDP l 3.0                                 ;# MDP S = VDD (well-B ring)
    ml::vwire m1 [g MDP sl] [g MDP dt] [g MDP rt] 0.23   ;# ... and in met1 to the VDD rail
    jump MDP r $RB1 0.5                           ;# MDP D = Y -> corridor RB1
    cor $RB1 [expr {$T2-0.16}] 0.615; ml::via $RB1 $T2 m1 m2
    cor $xB [g MDN py1] [g MDP py2]; ml::via $xB $T1 m1 m2  ;# X: MDP gate pad straight down to MDN gate pad
    jump MDN l $QB0 [expr {$YN - 0.5}]            ;# MDN D = Y -> corridor QB0
    cor $QB0 [expr {$YN - 0.615}] [expr {$T2+0.16}]; ml::via $QB0 $T2 m1 m2
    jump MDN r [g MDC sl] [expr {$YN - 1.0}]      ;# DM
    tie MDC r [expr {$YN - 1.0}]
    padto MDC $QB2                                ;# MDC G = VDD: up to the well-B ring
    cor $QB2 [g MDC py1] 3.145
    ml::vwire m1 [g MDC sr] [g MDC rb] [g MDC db] 0.23   ;# MDC S to the VSS rail
    ml::hwire m1 $RB1 [expr {$QB2 + 0.13}] 3.0 0.29
    ml::via $RB1 3.0 li m1
    ml::lim1 h [expr {[g MDP rl] + 0.2}] [expr {$RB1 - 0.2}] [g MDP rt]
    # ---------------- HV nfet wiring
    tie MUN2 l [expr {$YN - 0.5}]; tie MUN1 l [expr {$YN - 0.5}]; tie MNNB l [expr {$YN - 1.1}]
    jump MNNB r [g MNNA sl] [expr {$YN - 1.1}]    ;# MID
    ml::vwire m1 [g MNNB sl] [g MNNB rb] [g MNNB db] 0.23 ;# MNNB S to the VSS rail
    padto MUN2 $Q0; padto MUN1 $Q1; padto MNNB $Q2; padto MNNA $Q4
    cor $Q0 [g MUN2 py1] [expr {$T6+0.16}]; ml::via $Q0 $T6 m1 m2     ;# ENB
    cor $Q1 [g MUN1 py1] [expr {$T5+0.16}]; ml::via $Q1 $T5 m1 m2     ;# EN
    cor $Q2 [g MNNB py1] [expr {$T2+0.16}]; ml::via $Q2 $T2 m1 m2     ;# ENH
    cor $Q4 [g MNNA py1] [expr {$T4+0.16}]; ml::via $Q4 $T4 m1 m2     ;# CLK_IN
    ml::vwire m1 [g MUN2 sr] [g MUN2 db] [expr {$T2+0.16}] 0.26; ml::via [g MUN2 sr] $T2 m1 m2  ;# ENH
    ml::vwire m1 [g MUN1 sr] [g MUN1 db] [expr {$T3+0.16}] 0.26; ml::via [g MUN1 sr] $T3 m1 m2  ;# ENHB
    ml::vwire m1 [g MNNA sr] [g MNNA db] [expr {$T1+0.16}] 0.26; ml::via [g MNNA sr] $T1 m1 m2  ;# X
    # VSS rails on the HV nfet bottom rings (dropped to the p+ ring below)
    ml::lim1 h [expr {$Q0 + 0.2}] [expr {$Q2 - 0.3}] [g MUN2 rb]
    ml::lim1 h [expr {[g MNNB rl] + 0.2}] [expr {[g MNNB rr] - 0.2}] [g MNNB rb]
    ml::lim1 h [expr {[g MNNA rl] + 0.2}] [expr {$Q4 - 0.2}] [g MNNA rb]
    ml::lim1 h [expr {$QB0 + 0.2}] [expr {$QB2 - 0.2}] [g MDN rb]
    # channel tracks (met2)
    ml::hwire m2 [expr {$R3 - 0.16}] [expr {$xB + 0.16}] $T1 $TW                ;# X
    ml::hwire m2 [expr {$R0 - 0.16}] [expr {$R2 + 0.16}] $T2 $TW                ;# ENH
    ml::hwire m2 [expr {$R1 - 0.16}] [expr {[g MUN1 sr] + 0.16}] $T3 $TW        ;# ENHB

    # ---------------- p+ substrate ring around the HV region ----------------
    set hx1 [expr {min([lindex $wellA 0] - 0.8, $Q0 - 0.475 - 0.8)}]
    set hx2 [expr {max([lindex $wellB 2] + 0.8, $QB2 + 0.475 + 0.8)}]
    set hy2 [expr {max([lindex $wellA 3], [lindex $wellB 3]) + 0.8}]
    set hy1 [expr {min([g MNNA rb], [g MDN rb], [g MDC rb]) - 0.475 - 0.8}]
    set RW 0.47
    set ring [list [expr {$hx1 - $RW}] [expr {$hy1 - $RW}] [expr {$hx2 + $RW}] [expr {$hy2 + $RW}]]
    lassign $ring ox1 oy1 ox2 oy2
    if {$::P(guard_ring)} {
        ml::ring $ox1 $oy1 $ox2 $oy2 $RW psubdiff
        foreach {x yb} [list [expr {$Q0 + 0.5}] [g MUN2 rb] [expr {$Q4 - 0.5}] [g MNNA rb] [g MNNB cx] [g MNNB rb] \
                             $xB [g MDN rb] [g MDC cx] [g MDC rb]] {
            ml::vwire m1 $x [expr {$hy1 - 0.1}] $yb 0.23
        }
    }

    # ---------------- EN inverter (01v8), west of the ring ----------------
    set xi [expr {$ox1 - 2.3}]
    dev MEIP lp $W(MEIP) 0.15 $xi -2.2 db t
    dev MEIN ln $W(MEIN) 0.15 $xi -4.3 dt b
    tie MEIP l -1.7; tie MEIN l -4.5
    ml::vwire m1 [g MEIP sr] [g MEIN dt] [g MEIP db] 0.23     ;# ENB (drains)
    ml::via [g MEIP sr] $T6 m1 m2
    padto MEIP [g MEIP rl]; padto MEIN [g MEIN rl]
    cor [g MEIP rl] [g MEIN py1] [g MEIP py2]          ;# EN
    ml::via [g MEIP rl] $T5 m1 m2
    ml::hwire m2 [expr {[g MEIP sr] - 0.16}] [expr {$Q0 + 0.16}] $T6 $TW
    ml::lim1 h [expr {[g MEIP rl] + 0.2}] [expr {[g MEIP rr] - 0.2}] [g MEIP rt]
    ml::lim1 h [expr {[g MEIN rl] + 0.2}] [expr {[g MEIN rr] - 0.2}] [g MEIN rb]
    ml::hwire m1 [expr {[g MEIN rr] - 0.3}] $ox1 [g MEIN rb] 0.23   ;# VSS to the p+ ring

    # ---------------- buffers (01v8), east of the ring: gate pads face each other ----------------
    set xb1 [expr {$ox2 + 1.4}]
    set xb2 [expr {$xb1 + 1.58 + $GAP}]
    # pfet tops and nfet bottoms aligned; >= 2.2 um between the diffusions of each column
    # (rings, n-well edge).  The MB1P diffusion bottom sits 1.85 um above the Y track T2 (the
    # gap of inverter 1 was centred on T2 with MB1N = 1.1 um); MB1N grows upwards into the
    # gap, so the buffer rails and the east-edge VSS pin stay where they were.
    set span [expr {max($W(MB1P) + $W(MB1N), $W(MB2P) + $W(MB2N)) + 2.2}]
    set yPT [expr {$T2 + 1.85 + $W(MB1P)}]
    set yNB [expr {$yPT - $span}]
    dev MB1P lp $W(MB1P) $LB(MB1P) $xb1 $yPT dt b
    dev MB2P lp $W(MB2P) $LB(MB2P) $xb2 $yPT dt b
    dev MB1N ln $W(MB1N) $LB(MB1N) $xb1 $yNB db t
    dev MB2N ln $W(MB2N) $LB(MB2N) $xb2 $yNB db t
    # one n-well for both buffer pfets (their generator wells would be 0.37 um apart)
    ml::rect nwell [g MB1P rr] [expr {max([g MB1P rb], [g MB2P rb]) - 0.265}] [g MB2P rl] [expr {min([g MB1P rt], [g MB2P rt]) + 0.265}]
    set ZC [mid MB1P MB2P]
    # CLK_OUT corridor on the right ring side of the 0.15 um column (MB2N): with MB2P at
    # L = 0.18 its ring is 0.015 um wider on each side; keeping OC here keeps the east edge
    # (and the VDD, VSS, CLK_OUT pins) where they were.
    set OC [g MB2N rr]
    set yPj [expr {$yPT - 0.4}]; set yNj [expr {$yNB + 0.3}]
    tie MB1P l $yPj; tie MB2P l $yPj; tie MB1N l $yNj; tie MB2N l $yNj
    foreach d {MB1P MB2P} { ml::vwire m1 [g $d sl] [g $d dt] [g $d rt] 0.23 }   ;# sources to the rails in met1
    foreach d {MB1N MB2N} { ml::vwire m1 [g $d sl] [g $d rb] [g $d db] 0.23 }
    set yPd [expr {$yPT - 0.9}]; set yNd [expr {$yNB + 0.4}]
    jump MB1P r $ZC $yPd; jump MB1N r $ZC $yNd
    jump MB2P r $OC $yPd; jump MB2N r $OC $yNd
    cor $xb1 [g MB1N py1] [g MB1P py2]; ml::via $xb1 $T2 m1 m2   ;# Y: gate pads of inverter 1
    cor $xb2 [g MB2N py1] [g MB2P py2]                  ;# Z: gate pads of inverter 2
    cor $ZC [expr {$yNd - 0.115}] [expr {$yPd + 0.115}]
    ml::hwire m1 $ZC $xb2 [expr {([g MB2P db] + [g MB2N dt])/2.0}] 0.23
    cor $OC [expr {$yNd - 0.115}] [expr {$yPd + 0.115}]
    ml::hwire m2 [expr {$QB0 - 0.16}] [expr {$xb1 + 0.16}] $T2 $TW   ;# Y track
    # rails: VDD on the pfet top rings, VSS on the nfet bottom rings
    set xe [expr {$OC + 1.2}]
    ml::lim1 h [expr {[g MB1P rl] + 0.2}] [expr {$OC - 0.2}] [g MB2P rt]
    ml::lim1 h [expr {[g MB1N rl] + 0.2}] [expr {$OC - 0.2}] [g MB2N rb]
    ml::hwire m1 [expr {$OC - 0.2}] $xe [g MB2P rt] 0.23
    ml::hwire m1 [expr {$OC - 0.2}] $xe [g MB2N rb] 0.23
    # buffer VSS to the p+ ring: the ring's only metal path to the VSS pin (everything west of
    # the buffers reaches VSS through the ring); fault site fault_ring_strap (its middle part)
    set ySS [g MB2N rb]
    ml::hwire m1 $ox2 [expr {[g MB1N rl] + 0.2}] $ySS 0.23
    set strap [list [expr {$ox2 + 0.05}] [expr {$ySS - 0.115}] [expr {[g MB1N rl] - 0.2}] [expr {$ySS + 0.115}]]
    # ---------------- VDD: top line (met1) above the ring, joining west and east ----------------
    set yv [expr {$oy2 + 0.8}]
    set xw [expr {[g MEIP rl] - 0.6}]
    ml::hwire m1 $xw $xe $yv 0.4
    ml::vwire m1 $xw [g MEIP rt] [expr {$yv + 0.2}] 0.4
    ml::hwire m1 $xw [expr {[g MEIP rl] + 0.3}] [g MEIP rt] 0.23
    ml::vwire m1 [expr {$xe - 0.2}] [g MB2P rt] [expr {$yv + 0.2}] 0.4
    # well B ring -> VDD line (met2 over the p+ ring)
    ml::via $xB [g MDP rt] m1 m2; ml::via $xB $yv m1 m2
    ml::vwire m2 $xB [g MDP rt] $yv 0.3
    # ---------------- pins ----------------
    set xp [expr {$xw - 0.6}]
    set yh [g MUP2 rt]
    ml::hwire m2 $xp [expr {$R0 + 0.6}] $yh 0.4       ;# VDDH to the well-A rail
    ml::via [expr {$R0 + 0.45}] $yh m1 m2
    ml::hwire m2 $xp [expr {$Q4 + 0.16}] $T4 $TW      ;# CLK_IN
    ml::hwire m2 $xp [expr {$Q1 + 0.16}] $T5 $TW      ;# EN
    ml::via $OC $T1 m1 m2
    ml::hwire m2 [expr {$OC - 0.16}] $xe $T1 $TW      ;# CLK_OUT
    ml::pin VDDH    1 m2 $xp [expr {$yh - 0.2}] [expr {$xp + 0.4}] [expr {$yh + 0.2}]
    ml::pin VDD     2 m1 [expr {$xe - 0.4}] [expr {$yv - 0.2}] $xe [expr {$yv + 0.2}]
    ml::pin VSS     3 m1 [expr {$xe - 0.4}] [expr {[g MB2N rb] - 0.2}] $xe [expr {[g MB2N rb] + 0.2}]
    ml::pin CLK_IN  4 m2 $xp [expr {$T4 - 0.15}] [expr {$xp + 0.4}] [expr {$T4 + 0.15}]
    ml::pin EN      5 m2 $xp [expr {$T5 - 0.15}] [expr {$xp + 0.4}] [expr {$T5 + 0.15}]
    ml::pin CLK_OUT 6 m2 [expr {$xe - 0.4}] [expr {$T1 - 0.15}] $xe [expr {$T1 + 0.15}] -class output

    # move the cell so that its bounding box starts at (0,0)
    lassign [ml::to_origin [array names geo]] sx sy
    proc shifted {r sx sy} {
        lassign $r a b c d
        set o {}
        foreach v [list [expr {$a+$sx}] [expr {$b+$sy}] [expr {$c+$sx}] [expr {$d+$sy}]] {
            lappend o [format %.3f [expr {abs($v) < 1e-6 ? 0.0 : $v}]]
        }
        return [join $o { }]
    }
    # published geometry for checkers (microns, after the move)
    property hv_well_a  "[shifted $wellA $sx $sy] nwell VDDH"
    property hv_well_b  "[shifted $wellB $sx $sy] nwell VDD"
    if {$::P(guard_ring)} {
        property pplus_ring "[shifted $ring $sx $sy] psubdiff width $RW"
        # fault site (tests/t_faults.tcl): erasing it leaves the ring, the HV nfets and the EN
        # inverter joined to VSS through the substrate only (flow/supplies.py must say so)
        property fault_ring_strap "[shifted $strap $sx $sy] metal1"
    }
}
ml::end
