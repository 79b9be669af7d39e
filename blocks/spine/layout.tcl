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

namespace eval sp {}
set sp::oldsnap [snap list]
snap internal
proc sp::u {x} { return [expr {int(round($x*200.0))}] }
proc sp::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# port boxes of a child cell from its .mag: dict name -> {layer x1 y1 x2 y2} (internal units)
proc sp::ports {cell} {
    set fp [cellname list filepath $cell]
    if {[file isdirectory $fp]} { set fp [file join $fp $cell] }
    set f [open $fp.mag]; set t [read $f]; close $f
    set out {}
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)\n(?=port )} $t] {
        dict set out $name [list $layer $x1 $y1 $x2 $y2]
    }
    return $out
}
# a child port box moved by (dx,dy)
proc sp::at {ports name dx dy} {
    lassign [dict get $ports $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]]
}
# via stacks (centred at x,y), sized for the sky130 enclosure rules
proc sp::via1 {x y} {
    rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    rect metal1 [expr {$x-32}] [expr {$y-43}] [expr {$x+32}] [expr {$y+43}]
    rect metal2 [expr {$x-32}] [expr {$y-43}] [expr {$x+32}] [expr {$y+43}]
}
proc sp::via2 {x y} {
    rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
    rect metal2 [expr {$x-35}] [expr {$y-43}] [expr {$x+35}] [expr {$y+43}]
    rect metal3 [expr {$x-33}] [expr {$y-33}] [expr {$x+33}] [expr {$y+33}]
}
proc sp::pin {name idx layer x1 y1 x2 y2 class use} {
    rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
    port $name class $class
    port $name use $use
}

# ---- children (getcell ... child 0 0 parent x y: the child's origin lands at x,y)
getcell lvlshift child 0 0 parent 0 0
identify xls
set lsb [box values]
set lsp [sp::ports lvlshift]
getcell dcdl_slice child 0 0 parent 0 0
set dlb0 [box values]                          ;# slice bbox about its own origin
delete
set dlp [sp::ports dcdl_slice]
lassign $lsb lx1 ly1 lx2 ly2
# slice placed east of the gap, its IN at the height of the shifter's CLK_OUT
lassign [dict get $lsp CLK_OUT] - cx1 cy1 cx2 cy2
lassign [dict get $dlp IN] - ix1 iy1 ix2 iy2
set yclk [expr {($cy1+$cy2)/2}]
set dx [expr {$lx2 + [sp::u $::P(gap)] - [lindex $dlb0 0]}]
set dy [expr {$yclk - ($iy1+$iy2)/2}]
getcell dcdl_slice child 0 0 parent $dx $dy
identify xdl
select clear
# ---- clock: CLK_OUT (met2) east into the gap, via1, met1 on to the slice's IN
set xv [expr {$lx2 + [sp::u 1.0]}]
sp::rect metal2 $cx1 [expr {$yclk-30}] $xv [expr {$yclk+30}]
sp::via1 $xv $yclk
lassign [sp::at $dlp IN $dx $dy] - ax1 ay1 ax2 ay2
sp::rect metal1 $xv [expr {$yclk-30}] [expr {$ax1+20}] [expr {$yclk+30}]

# ---- supplies: risers in the gap (met1, 0.6 um), joined to the children's rails
set xs [expr {$lx2 + [sp::u 2.4]}]           ;# VSS riser
set xd [expr {$lx2 + [sp::u 4.0]}]           ;# VDD riser
lassign [dict get $lsp VSS] - a1 b1 a2 b2
lassign [sp::at $dlp VSS $dx $dy] - c1 d1 c2 d2
sp::rect metal1 $a1 $b1 [expr {$xs+60}] $b2                     ;# shifter VSS east
sp::rect metal1 [expr {$xs-60}] [expr {min($b1,$d1)}] [expr {$xs+60}] [expr {max($b2,$d2)}]
sp::rect metal1 [expr {$xs-60}] $d1 [expr {$c1+20}] $d2          ;# onto the slice's VSS rail
# a substrate tap on the VSS riser: the parent's own VSS port then sits on the net that
# touches the substrate (else Magic names that net VSUBS and leaves the VSS label apart)
set yt [expr {(min($b1,$d1)+max($b2,$d2))/2}]
sp::rect psubdiff [expr {$xs-60}] [expr {$yt-60}] [expr {$xs+60}] [expr {$yt+60}]
sp::rect psubdiffcont [expr {$xs-17}] [expr {$yt-17}] [expr {$xs+17}] [expr {$yt+17}]
sp::rect locali [expr {$xs-45}] [expr {$yt-45}] [expr {$xs+45}] [expr {$yt+45}]
sp::rect viali [expr {$xs-17}] [expr {$yt-17}] [expr {$xs+17}] [expr {$yt+17}]
lassign [dict get $lsp VDD] - a1 b1 a2 b2
lassign [sp::at $dlp VDD $dx $dy] - c1 d1 c2 d2
set vtop [expr {max($b2,$d2)}]
sp::rect metal1 $a1 $b1 [expr {$xd+60}] $b2
sp::rect metal1 [expr {$xd-60}] [expr {min($b1,$d1)}] [expr {$xd+60}] $vtop
sp::rect metal1 [expr {$xd-60}] $d1 [expr {$c1+20}] $d2

# ---- VDDH strap on met3 over the shifter, ending beside a VDD met3 pad at the riser top
lassign [dict get $lsp VDDH] - h1 k1 h2 k2
set yh [expr {max($ly2, $vtop) + [sp::u 1.0]}]    ;# strap height, above both children
set xh [expr {$h1 + 60}]
sp::via2 $xh [expr {($k1+$k2)/2}]
sp::rect metal3 [expr {$xh-60}] [expr {($k1+$k2)/2}] [expr {$xh+60}] [expr {$yh+60}]
set xe [expr {$xd - [sp::u 1.2]}]                  ;# strap end, 1.2 um west of the VDD riser
sp::rect metal3 [expr {$xh-60}] [expr {$yh-60}] $xe [expr {$yh+60}]
# VDD riser continued to the strap height, up to met3
sp::rect metal1 [expr {$xd-60}] $vtop [expr {$xd+60}] [expr {$yh+60}]
sp::via1 $xd $yh
sp::via2 $xd $yh
sp::rect metal3 [expr {$xd-60}] [expr {$yh-60}] [expr {$xd+60}] [expr {$yh+60}]
property fault_rails_short "[expr {$xe*0.005}] [expr {($yh-60)*0.005}] [expr {($xd-60)*0.005}] [expr {($yh+60)*0.005}] metal3"

# ---- pins, in the order VDDH VDD VSS CLK_IN EN CODE[1] CODE[0] CLK_OUT
sp::pin VDDH 1 metal3 [expr {$xh-60}] [expr {$yh-60}] [expr {$xh+60}] [expr {$yh+60}] inout power
sp::pin VDD 2 metal1 [expr {$xd-60}] [expr {$vtop-120}] [expr {$xd+60}] $vtop inout power
sp::pin VSS 3 metal1 [expr {$xs-60}] [expr {$yt+100}] [expr {$xs+60}] [expr {$yt+220}] inout ground
set i 4
foreach {name cell cls} {CLK_IN ls input EN ls input CODE[1] dl input CODE[0] dl input CLK_OUT dl output} {
    if {$cell eq "ls"} { lassign [dict get $lsp $name] layer x1 y1 x2 y2 } \
    else { lassign [sp::at $dlp [expr {$name eq "CLK_OUT" ? "OUT" : $name}] $dx $dy] layer x1 y1 x2 y2 }
    sp::pin $name $i $layer $x1 $y1 $x2 $y2 $cls signal
    incr i
}
snap [lindex $sp::oldsnap 0]
