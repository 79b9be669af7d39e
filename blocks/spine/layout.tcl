# blocks/spine/layout.tcl -- layout of cell `spine`: the level shifter (west) driving the
# delay-line slice (east).  Sourced inside Magic with cell spine loaded; never saves.
# The children are the blocks' own layouts (flow/layout.tcl puts their folders on the
# path); their pin boxes are read from their .mag files, so a child that moves a pin is
# followed here without an edit.
#   gap between the children: two met1 risers (VSS low, VDD high) and the clock hop
#     CLK_OUT (met2) -> via1 -> met1 -> slice IN;
#   VDDH: met3 strap from the shifter's west pin over the shifter to a pad beside VDD's
#     met3 pad (the rails_short fault site bridges the two, property fault_rails_short).
# Parameter (::P): gap (um, between the children, default 6).
if {![info exists ::P(gap)]} {set ::P(gap) 6.0}

# internal units (0.005 um) throughout, with the shared helpers of flow/maglib.tcl
ml::begin internal
# via pads (internal units): via1 met1/met2 0.32 x 0.43; via2 met2 0.35 x 0.43
set V1 {m1 {64 86} m2 {64 86}}
set V2 {m2 {70 86}}

# ---- children (getcell ... child 0 0 parent x y: the child's origin lands at x,y)
ml::inst lvlshift 0 0 xls
set lsb [box values]
set lsp [ml::ports lvlshift]
getcell dcdl_slice child 0 0 parent 0 0
set dlb0 [box values]                          ;# slice bbox about its own origin
delete
set dlp [ml::ports dcdl_slice]
lassign $lsb lx1 ly1 lx2 ly2
# slice placed east of the gap, its IN at the height of the shifter's CLK_OUT
lassign [dict get $lsp CLK_OUT] - cx1 cy1 cx2 cy2
lassign [dict get $dlp IN] - ix1 iy1 ix2 iy2
set yclk [expr {($cy1+$cy2)/2}]
set dx [expr {$lx2 + [ml::fromum $::P(gap)] - [lindex $dlb0 0]}]
set dy [expr {$yclk - ($iy1+$iy2)/2}]
ml::inst dcdl_slice $dx $dy xdl
select clear
# ---- clock: CLK_OUT (met2) east into the gap, via1, met1 on to the slice's IN
set xv [expr {$lx2 + [ml::fromum 1.0]}]
ml::rect metal2 $cx1 [expr {$yclk-30}] $xv [expr {$yclk+30}]
ml::via $xv $yclk m1 m2 -pad $V1
lassign [ml::at $dlp IN $dx $dy] - ax1 ay1 ax2 ay2
ml::rect metal1 $xv [expr {$yclk-30}] [expr {$ax1+20}] [expr {$yclk+30}]

# ---- supplies: risers in the gap (met1, 0.6 um), joined to the children's rails
set xs [expr {$lx2 + [ml::fromum 2.4]}]           ;# VSS riser
set xd [expr {$lx2 + [ml::fromum 4.0]}]           ;# VDD riser
lassign [dict get $lsp VSS] - a1 b1 a2 b2
lassign [ml::at $dlp VSS $dx $dy] - c1 d1 c2 d2
ml::rect metal1 $a1 $b1 [expr {$xs+60}] $b2                     ;# shifter VSS east
ml::rect metal1 [expr {$xs-60}] [expr {min($b1,$d1)}] [expr {$xs+60}] [expr {max($b2,$d2)}]
ml::rect metal1 [expr {$xs-60}] $d1 [expr {$c1+20}] $d2          ;# onto the slice's VSS rail
# a substrate tap on the VSS riser: the parent's own VSS port then sits on the net that
# touches the substrate (else Magic names that net VSUBS and leaves the VSS label apart)
set yt [expr {(min($b1,$d1)+max($b2,$d2))/2}]
ml::rect psubdiff [expr {$xs-60}] [expr {$yt-60}] [expr {$xs+60}] [expr {$yt+60}]
ml::rect psubdiffcont [expr {$xs-17}] [expr {$yt-17}] [expr {$xs+17}] [expr {$yt+17}]
ml::rect locali [expr {$xs-45}] [expr {$yt-45}] [expr {$xs+45}] [expr {$yt+45}]
ml::rect viali [expr {$xs-17}] [expr {$yt-17}] [expr {$xs+17}] [expr {$yt+17}]
lassign [dict get $lsp VDD] - a1 b1 a2 b2
lassign [ml::at $dlp VDD $dx $dy] - c1 d1 c2 d2
set vtop [expr {max($b2,$d2)}]
ml::rect metal1 $a1 $b1 [expr {$xd+60}] $b2
ml::rect metal1 [expr {$xd-60}] [expr {min($b1,$d1)}] [expr {$xd+60}] $vtop
ml::rect metal1 [expr {$xd-60}] $d1 [expr {$c1+20}] $d2

# ---- VDDH strap on met3 over the shifter, ending beside a VDD met3 pad at the riser top
lassign [dict get $lsp VDDH] - h1 k1 h2 k2
set yh [expr {max($ly2, $vtop) + [ml::fromum 1.0]}]    ;# strap height, above both children
set xh [expr {$h1 + 60}]
ml::via $xh [expr {($k1+$k2)/2}] m2 m3 -pad $V2
ml::rect metal3 [expr {$xh-60}] [expr {($k1+$k2)/2}] [expr {$xh+60}] [expr {$yh+60}]
set xe [expr {$xd - [ml::fromum 1.2]}]                  ;# strap end, 1.2 um west of the VDD riser
ml::rect metal3 [expr {$xh-60}] [expr {$yh-60}] $xe [expr {$yh+60}]
# VDD riser continued to the strap height, up to met3
ml::rect metal1 [expr {$xd-60}] $vtop [expr {$xd+60}] [expr {$yh+60}]
ml::via $xd $yh m1 m3 -pad {m1 {64 86} m2 {70 86}}
ml::rect metal3 [expr {$xd-60}] [expr {$yh-60}] [expr {$xd+60}] [expr {$yh+60}]
property fault_rails_short "[expr {$xe*0.005}] [expr {($yh-60)*0.005}] [expr {($xd-60)*0.005}] [expr {($yh+60)*0.005}] metal3"

# ---- pins, in the order VDDH VDD VSS CLK_IN EN CODE[1] CODE[0] CLK_OUT
ml::pin VDDH 1 metal3 [expr {$xh-60}] [expr {$yh-60}] [expr {$xh+60}] [expr {$yh+60}]
ml::pin VDD 2 metal1 [expr {$xd-60}] [expr {$vtop-120}] [expr {$xd+60}] $vtop
ml::pin VSS 3 metal1 [expr {$xs-60}] [expr {$yt+100}] [expr {$xs+60}] [expr {$yt+220}]
set i 4
foreach {name cell cls} {CLK_IN ls input EN ls input CODE[1] dl input CODE[0] dl input CLK_OUT dl output} {
    if {$cell eq "ls"} { lassign [dict get $lsp $name] layer x1 y1 x2 y2 } \
    else { lassign [ml::at $dlp [expr {$name eq "CLK_OUT" ? "OUT" : $name}] $dx $dy] layer x1 y1 x2 y2 }
    ml::pin $name $i $layer $x1 $y1 $x2 $y2 -class $cls -use signal
    incr i
}
ml::end
