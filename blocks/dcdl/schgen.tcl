# blocks/dcdl/schgen.tcl -- writes the xschem schematics and symbols of the 8-bit line from the
# sizes in params.tcl and the structure below (README.md explains it):
#   tclsh blocks/dcdl/schgen.tcl ?outdir?          (default: this folder)
# The .sch/.sym files are committed; tests/t_dcdl.tcl regenerates them into a temporary folder
# and compares, so an edit by hand or a stale file is caught.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. flow schgen.tcl]
source [file join $here params.tcl]
source [file join $here gating.tcl]
set out [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : $here}]
file mkdir $out
set KIT " VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ "
proc sym {cell pins} { global out; schgen::symbol [file join $out $cell.sym] $pins }
proc sch {cell} { global out; schgen::finish [file join $out $cell.sch] }
# ---- line_tap: inverter A -> M, NAND2 (M, EN) -> Y
schgen::begin "line_tap: one non-inverting tap of the 8-bit line, A -> M -> Y.
MP1/MN1: inverter A -> M.  MP2/MP3/MN2/MN3: NAND2 (M, EN) -> Y.
EN is VDD in every tap but the first of each 8-tap group, where it is the group enable:
a gated group holds Y = 1, so all its later taps sit high, the line's sleep level (IN parked high)."
set devs [list [list p MP1 M A VDD VDD $P(wp_inv) $P(l_tap)] [list n MN1 M A VSS VSS $P(wn_inv) $P(l_tap)] \
    [list p MP2 Y M VDD VDD $P(wp_nand) $P(l_tap)] [list p MP3 Y EN VDD VDD $P(wp_nand) $P(l_tap)] \
    [list n MN2 Y M x1 VSS $P(wn_nand) $P(l_tap)] [list n MN3 x1 EN VSS VSS $P(wn_nand) $P(l_tap)]]
if {$P(wn_dm) > 0} {
    lappend devs [list n MN4 VSS M VSS VSS $P(wn_dm) $P(l_mux)] [list p MP4 VDD M VDD VDD $P(wp_dm) $P(l_mux)]
}
schgen::busrows {VDD inout VSS inout A in EN in Y out} $devs
sch line_tap
sym line_tap {VDD inout VSS inout A in EN in Y out}

# ---- line_mux / line_muxr: two clocked inverters onto Y, data devices at the rails
foreach {cell sfx what} {line_mux mx "a node of the selector tree" line_muxr mr "a root-level node (larger)"} {
    schgen::begin "$cell: $what, inverting 2:1, Y = !A when S = 0 (SB = 1), Y = !B when S = 1.
Two clocked inverters: the data devices (MPA/MNA, MPB/MNB) at the rails, the enable devices next to Y,
so an unselected input that toggles only moves a node behind an off device (no kick on Y)."
    schgen::busrows {VDD inout VSS inout A in B in S in SB in Y out} [list \
        [list p MPA pa A VDD VDD $P(wp_$sfx) $P(l_mux)] [list p MPEA Y S pa VDD $P(wpe_$sfx) $P(l_mux)] \
        [list n MNEA Y SB na VSS $P(wne_$sfx) $P(l_mux)] [list n MNA na A VSS VSS $P(wn_$sfx) $P(l_mux)] \
        [list p MPB pb B VDD VDD $P(wp_$sfx) $P(l_mux)] [list p MPEB Y SB pb VDD $P(wpe_$sfx) $P(l_mux)] \
        [list n MNEB Y S nb VSS $P(wne_$sfx) $P(l_mux)] [list n MNB nb B VSS VSS $P(wn_$sfx) $P(l_mux)]]
    sch $cell
    sym $cell {VDD inout VSS inout A in B in S in SB in Y out}
}

# ---- line_fine: driver A -> N, binary-weighted switched gate loads on N, output N -> Y
schgen::begin "line_fine: the 3-bit fine stage (load-switched), Y = A delayed by FINE steps.
MPD/MND drive N; MPO/MNO invert N onto Y (non-inverting overall).  Bit b: MPC<b>/MNC<b> make FB<b> = !F<b>, MPT<b>/MNT<b> FT<b> = F<b> (both 2^b x the unit inverter);
2^b unit loads MNU<b>_u (gate on N, source/drain at FB<b>) and MPU<b>_u (gate on N, source/drain at FT<b>):
enabled (F<b> = 1) the nfet's S/D sit at VSS and the pfet's at VDD (an inverter's input load on N),
disabled they are swapped (no channel forms: overlap only).  The step is a gate load, like the tap's."
set devs [list [list p MPD N A VDD VDD $P(wp_fd) $P(l_fine)] [list n MND N A VSS VSS $P(wn_fd) $P(l_fine)] \
    [list p MPO Y N VDD VDD $P(wp_fo) $P(l_fine)] [list n MNO Y N VSS VSS $P(wn_fo) $P(l_fine)]]
foreach b {0 1 2} {
    # local load rails, sized with the bit weight (the units' channel charge flows through them):
    # FB = !F (the nfet units' source/drain), FT = !FB (the pfet units')
    set k [expr {1 << $b}]
    set wn [format %.2f [expr {$P(wn_fc) * $k}]]; set wp [format %.2f [expr {$P(wp_fc) * $k}]]
    lappend devs [list p MPC$b FB$b F$b VDD VDD $wp $P(l_fine)] [list n MNC$b FB$b F$b VSS VSS $wn $P(l_fine)] \
                 [list p MPT$b FT$b FB$b VDD VDD $wp $P(l_fine)] [list n MNT$b FT$b FB$b VSS VSS $wn $P(l_fine)]
    for {set u 0} {$u < $k} {incr u} {
        lappend devs [list n MNU${b}_$u FB$b N FB$b VSS $P(wn_fu) $P(l_fu)] [list p MPU${b}_$u FT$b N FT$b VDD $P(wp_fu) $P(l_fu)]
    }
}
schgen::busrows {VDD inout VSS inout A in F2 in F1 in F0 in Y out} $devs
sch line_fine
sym line_fine {VDD inout VSS inout A in F2 in F1 in F0 in Y out}

# ---- line_gate: the group enables GE2..GE31 from the Gray bits G7..G3 (kit cells)
schgen::begin "line_gate: group enables of the 8-bit line, GE_h = 1 when the coarse step n >= 8(h-1), from the
Gray bits G7..G3 = CODE\[7:3\] (the selected group and the next one run; groups 0 and 1 always do).
Recursive thermometer of a Gray word: T_m(t) = g OR T_(m-1)(t) for t <= 2^(m-1), else g AND NOT T_(m-1)(2^m - t).
Each Gray bit reaches each output by one path only: no hazard when one bit changes (a +-1 code step)."
set pins {VDD inout VSS inout G7 in G6 in G5 in G4 in G3 in}
for {set h 2} {$h < 32} {incr h} { lappend pins GE$h out }
set y -400
foreach {n d} $pins { schgen::port $n $d [expr {$d eq "out" ? 1500 : -300}] $y; incr y 40 }
set i 0
foreach c [dcdl_gating::cells] {
    lassign $c inst cell pm
    schgen::inst sky130_stdcells/$cell.sym $inst [expr {($i % 6) * 220}] [expr {($i / 6) * 120}] $pm $KIT
    incr i
}
sch line_gate
sym line_gate $pins

# ---- line_ctl: one buffered control pair per tree level (S_j = CODE[7-j], SB_j its complement)
schgen::begin "line_ctl: the selector tree's control pairs; level j (root 0 ... leaves' parents 7) takes Gray bit C(7-j).
Drive grows toward the leaves (128 nodes at level 7)."
set pins {VDD inout VSS inout C7 in C6 in C5 in C4 in C3 in C2 in C1 in C0 in}
for {set j 0} {$j < 8} {incr j} { lappend pins S$j out }
for {set j 0} {$j < 8} {incr j} { lappend pins SB$j out }
set y -400
foreach {n d} $pins { schgen::port $n $d [expr {$d eq "out" ? 700 : -300}] $y; incr y 40 }
for {set j 0} {$j < 8} {incr j} {
    set sz [expr {$j == 7 ? $P(ctl_leaf) : ($j >= 5 ? $P(ctl_mid) : $P(ctl_root))}]
    schgen::inst sky130_stdcells/buf_$sz.sym xbs$j 100 [expr {$j * 120}] [dict create A C[expr {7 - $j}] X S$j] $KIT
    schgen::inst sky130_stdcells/inv_$sz.sym xbi$j 400 [expr {$j * 120}] [dict create A C[expr {7 - $j}] Y SB$j] $KIT
}
sch line_ctl
sym line_ctl $pins

# ---- line_oct: 8 taps and the 3 lower tree levels (7 nodes) of one group
proc ctl {j i} { expr {$i % 2 ? [list SB$j S$j] : [list S$j SB$j]} }
schgen::begin "line_oct: one group of 8 taps (T0..T7, the first gated by GE) and its 3 lower selector levels:
level 7 picks T(2i) or T(2i+1), level 6 and level 5 (the root, output O) pick between their children.
An odd-indexed node takes its control pair swapped (reflected Gray order: README.md \"Selector\")."
foreach {n d x y} {VDD inout -300 -300 VSS inout -300 -260 A in -300 0 GE in -300 60 S5 in -300 200 SB5 in -300 240
                   S6 in -300 280 SB6 in -300 320 S7 in -300 360 SB7 in -300 400 Y out 2000 0 O out 2000 400} { schgen::port $n $d $x $y }
set prev A
for {set k 0} {$k < 8} {incr k} {
    schgen::inst dcdl/line_tap.sym xt$k [expr {$k * 240}] 0 [dict create VDD VDD VSS VSS A $prev EN [expr {$k ? "VDD" : "GE"}] Y [expr {$k == 7 ? "Y" : "T$k"}]]
    set prev T$k
}
proc leaf {k} { expr {$k == 7 ? "Y" : "T$k"} }
for {set i 0} {$i < 4} {incr i} {
    lassign [ctl 7 $i] s sb
    schgen::inst dcdl/line_mux.sym xm7_$i [expr {$i * 480 + 120}] 300 [dict create VDD VDD VSS VSS A [leaf [expr {2 * $i}]] B [leaf [expr {2 * $i + 1}]] S $s SB $sb Y n7_$i]
}
for {set i 0} {$i < 2} {incr i} {
    lassign [ctl 6 $i] s sb
    schgen::inst dcdl/line_mux.sym xm6_$i [expr {$i * 960 + 360}] 560 [dict create VDD VDD VSS VSS A n7_[expr {2 * $i}] B n7_[expr {2 * $i + 1}] S $s SB $sb Y n6_$i]
}
schgen::inst dcdl/line_mux.sym xm5 840 820 [dict create VDD VDD VSS VSS A n6_0 B n6_1 S S5 SB SB5 Y O]
sch line_oct
sym line_oct {VDD inout VSS inout A in GE in S5 in SB5 in S6 in SB6 in S7 in SB7 in Y out O out}

# ---- dcdl: the whole line
schgen::begin "dcdl: 8-bit digitally controlled delay line.  OUT = IN delayed by (n+1) taps + selector + fine stage,
n = gray2bin(CODE\[7:0\]) (CODE is the reflected Gray code the controller's code flops hold: a +-1 step flips one pin).
32 groups (line_oct) of 8 taps in a chain IN -> T7 -> T15 ... -> T255 -> dummy tap; each group's 3 lower selector levels
inside it, the 5 upper levels (m4_* .. m0_0) here; the root's output through line_fine (FINE\[2:0\]) to OUT.
Groups beyond the selected one + 1 are gated (line_gate).  XREF: IN through a copy of the selector path (8 nodes
with A selected, a fine stage at code 0): the detectors compare Y = !OUT against it, so the selector's constant cancels."
set pins {VDD inout VSS inout IN in CODE[7:0] in FINE[2:0] in OUT out XREF out}
set y -500
foreach {n d} $pins { schgen::port $n $d [expr {$d eq "out" ? 5000 : -400}] $y; incr y 40 }
schgen::inst dcdl/line_ctl.sym xctl 0 -800 [dict create VDD VDD VSS VSS C7 CODE\[7\] C6 CODE\[6\] C5 CODE\[5\] C4 CODE\[4\] \
    C3 CODE\[3\] C2 CODE\[2\] C1 CODE\[1\] C0 CODE\[0\] \
    S0 S0 S1 S1 S2 S2 S3 S3 S4 S4 S5 S5 S6 S6 S7 S7 SB0 SB0 SB1 SB1 SB2 SB2 SB3 SB3 SB4 SB4 SB5 SB5 SB6 SB6 SB7 SB7]
set gp [dict create VDD VDD VSS VSS G7 CODE\[7\] G6 CODE\[6\] G5 CODE\[5\] G4 CODE\[4\] G3 CODE\[3\]]
for {set h 2} {$h < 32} {incr h} { dict set gp GE$h GE$h }
schgen::inst dcdl/line_gate.sym xgate 600 -800 $gp
set prev IN
for {set o 0} {$o < 32} {incr o} {
    lassign [ctl 5 $o] s sb
    schgen::inst dcdl/line_oct.sym xo$o [expr {($o % 8) * 600}] [expr {($o / 8) * 400}] [dict create VDD VDD VSS VSS A $prev \
        GE [expr {$o < 2 ? "VDD" : "GE$o"}] S5 $s SB5 $sb S6 S6 SB6 SB6 S7 S7 SB7 SB7 Y T[expr {8 * $o + 7}] O n5_$o]
    set prev T[expr {8 * $o + 7}]
}
schgen::inst dcdl/line_tap.sym xtd 4800 1200 [dict create VDD VDD VSS VSS A T255 EN VDD Y TD]
set y 1800
for {set j 4} {$j >= 0} {incr j -1} {
    set cell [expr {$j < $P(nroot) ? "line_muxr" : "line_mux"}]
    for {set i 0} {$i < (1 << $j)} {incr i} {
        lassign [ctl $j $i] s sb
        schgen::inst dcdl/$cell.sym xm${j}_$i [expr {$i * 300 * (1 << (4 - $j)) + 150 * ((1 << (4 - $j)) - 1)}] $y \
            [dict create VDD VDD VSS VSS A n[expr {$j + 1}]_[expr {2 * $i}] B n[expr {$j + 1}]_[expr {2 * $i + 1}] S $s SB $sb Y n${j}_$i]
    }
    incr y 260
}
schgen::inst dcdl/line_fine.sym xfine 2400 $y [dict create VDD VDD VSS VSS A n0_0 F2 FINE\[2\] F1 FINE\[1\] F0 FINE\[0\] Y OUT]
set prev IN
set x 0
incr y 400
for {set j 7} {$j >= 0} {incr j -1} {
    set cell [expr {$j < $P(nroot) ? "line_muxr" : "line_mux"}]
    schgen::inst dcdl/$cell.sym xr$j $x $y [dict create VDD VDD VSS VSS A $prev B VDD S VSS SB VDD Y r$j]
    set prev r$j
    incr x 300
}
schgen::inst dcdl/line_fine.sym xrfine $x $y [dict create VDD VDD VSS VSS A r0 F2 VSS F1 VSS F0 VSS Y XREF]
sch dcdl
sym dcdl $pins
puts "schgen: wrote the dcdl schematics and symbols into $out"
