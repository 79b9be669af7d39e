# flow/maglib.tcl -- shared Magic layout helpers for blocks/<b>/layout.tcl (sky130A,
# sky130_fd_sc_hd rows).  flow/layout.tcl sources it inside Magic before the block's
# script; a script that runs on its own does `source flow/maglib.tcl` first.
#
# Units.  `ml::begin um` (or `ml::begin internal`) starts a drawing session: snap and
# units go to Magic's internal grid (0.005 um) and every coordinate and length handed to
# an ml:: proc is read in the unit named (um: microns, internal: 0.005 um); `ml::end`
# restores the caller's snap and units.  Microns are rounded to the grid (round(x*200)).
# Layers are Magic's names (li/locali, m1/metal1, ..., psubdiff, ...).
# Inside ml:: the Magic commands are called as ::magic::<cmd> (ml::label and ml::erase
# would otherwise shadow Magic's label and erase).
#
# Contents:
#   session    ml::begin ml::end ml::i ml::c ml::fromum ml::um ml::norm
#   paint      ml::rect ml::erase ml::setbox ml::hwire ml::vwire ml::clear
#   contacts   ml::via (any stack ptap/ntap/pdiff/ndiff/poly/li -> m1..m4), ml::lim1 (contacted
#              li+met1 strip), ml::ring (closed contacted tap ring)
#   pins       ml::label ml::pin
#   cells      ml::inst ml::ports ml::at ml::cellwidth ml::to_origin
#   hd rows    ml::rowset ml::site_x ml::row_y ml::row_flipped ml::rail_y ml::rail_net
#              ml::rails ml::nwell ml::place ml::tap_sites ml::taps ml::rail_strap
# Rows follow the sky130_fd_sc_hd grid: site 0.46 um, row 2.72 um, met1 rails 0.48 um
# centred on the row boundaries; an upright row has VGND at its bottom and VPWR at its top,
# a flipped row (cells mirrored about x, "v") the other way, so alternating rows share
# their rails.  Latch-up (Magic LU.2/LU.3): every n-diff within 15 um of a p-tap, every
# p-diff within 15 um of an n-tap in its own well; the hd cells carry no taps, so each
# row needs tap cells (sky130_fd_sc_hd__tapvpwrvgnd_1) at a pitch: ml::tap_sites.

namespace eval ml {
    variable scale 200.0   ;# internal units per caller unit (um 200.0, internal 1)
    variable saved {}      ;# {snap units} of the caller, restored by ml::end
    variable RS            ;# row sets: RS(<name>) dict
    array set RS {}
    # sky130_fd_sc_hd row grid, microns
    variable hd [dict create site 0.46 height 2.72 rail 0.48 nwell_lo 1.305 nwell_hi 2.91 \
        tap sky130_fd_sc_hd__tapvpwrvgnd_1]
    # Magic's drawn contact squares (um) and the pad each contact needs on the layer below
    # and above ({w h}, um: the minimum enclosures, the extra side of a directional rule in y
    # for the lower metal, in x for the upper one).  Contact layer per step of a stack.
    variable cut [dict create \
        ptap {psc 0.17}  ntap {nsc 0.17}  pdiff {pdc 0.17}  ndiff {ndc 0.17}  poly {pc 0.17} \
        li {mcon 0.17}   m1 {via1 0.26}   m2 {via2 0.28}    m3 {via3 0.32}]
    variable padlo [dict create \
        ptap {0.41 0.41} ntap {0.41 0.41} pdiff {0.25 0.29} ndiff {0.25 0.29} poly {0.27 0.27} \
        li {0.17 0.17}   m1 {0.26 0.32}   m2 {0.28 0.37}    m3 {0.38 0.32}]
    variable padhi [dict create \
        ptap {0.17 0.33} ntap {0.17 0.33} pdiff {0.17 0.33} ndiff {0.17 0.33} poly {0.17 0.33} \
        li {0.23 0.29}   m1 {0.32 0.26}   m2 {0.33 0.33}    m3 {0.33 0.33}]
    variable above [dict create ptap li ntap li pdiff li ndiff li poly li li m1 m1 m2 m2 m3 m3 m4]
    # minimum areas (um2) a pad in the middle of a stack grows to (li.6, met1.6, met2.6, met3.6, met4.4a)
    variable minarea [dict create li 0.0561 m1 0.083 m2 0.0676 m3 0.24 m4 0.24]
    variable paint [dict create ptap psubdiff ntap nsubdiff pdiff pdiff ndiff ndiff poly poly \
        li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4]
}

# ml::begin ?um|internal? -- start drawing: snap/units internal, caller coordinates in <unit>.
proc ml::begin {{unit um}} {
    variable scale; variable saved
    set saved [list [::magic::snap list] [::magic::units list]]
    switch -- $unit {
        um - microns { set scale 200.0 }
        internal     { set scale 1 }
        default      { error "ml::begin: unit '$unit' is neither um nor internal" }
    }
    catch {::magic::units internal}
    ::magic::snap internal
}
# ml::end -- restore the snap and units ml::begin found.
proc ml::end {} {
    variable saved
    if {[llength $saved] == 2} {
        ::magic::snap [lindex $saved 0]
        catch {::magic::units {*}[lindex $saved 1]}
    }
    set saved {}
}
# ml::i v -- a caller value (expression allowed) in internal units (integer, on the grid).
proc ml::i {v} { variable scale; return [expr {int(round([expr $v]*$scale))}] }
# ml::c n -- internal units -> caller unit (an integer when the caller works in internal).
proc ml::c {n} { variable scale; expr {$scale == 1 ? $n : $n/$scale} }
# ml::fromum v -- microns -> caller unit (on the grid: an integer when working in internal).
proc ml::fromum {v} { variable scale; expr {$scale == 1 ? int(round($v*200.0)) : $v} }
# ml::um v -- a caller value in microns (for properties and messages).
proc ml::um {v} { variable scale; expr {[ml::i $v]*0.005} }
# ml::norm layer -- the short name (li m1..m4 ptap ntap pdiff ndiff poly) of a Magic layer name.
proc ml::norm {name} {
    set map {locali li metal1 m1 metal2 m2 metal3 m3 metal4 m4 psubdiff ptap nsubdiff ntap
             pdiffusion pdiff ndiffusion ndiff polysilicon poly}
    if {[dict exists $map $name]} { return [dict get $map $name] }
    return $name
}

# ---------------------------------------------------------------- paint
# ml::rect layer x1 y1 x2 y2 -- paint a rectangle (corners in any order).
proc ml::rect {layer x1 y1 x2 y2} {
    ml::setbox $x1 $y1 $x2 $y2
    ::magic::paint $layer
}
# ml::erase layer x1 y1 x2 y2 -- erase a layer over a rectangle.
proc ml::erase {layer x1 y1 x2 y2} {
    ml::setbox $x1 $y1 $x2 $y2
    ::magic::erase $layer
}
# ml::setbox x1 y1 x2 y2 -- set Magic's box (caller unit, corners in any order).
proc ml::setbox {x1 y1 x2 y2} {
    set a [ml::i $x1]; set b [ml::i $y1]; set c [ml::i $x2]; set d [ml::i $y2]
    ::magic::box values [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]
}
# ml::hwire layer x1 x2 y w -- horizontal wire of width w centred on y.
proc ml::hwire {layer x1 x2 y w} {
    set y [expr $y]
    ml::rect $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]
}
# ml::vwire layer x y1 y2 w -- vertical wire of width w centred on x.
proc ml::vwire {layer x y1 y2 w} {
    set x [expr $x]
    ml::rect $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2
}
# ml::clear -- remove everything (paint, labels, instances) from the edit cell.
proc ml::clear {} {
    ::magic::select top cell
    ::magic::box values -100000 -100000 100000 100000
    ::magic::select area
    ::magic::delete
    ::magic::erase *
    ::magic::erase labels
    ::magic::select clear
}

# ---------------------------------------------------------------- contacts
# ml::via x y from to ?-pad {layer {w h} ...}? ?-min {layer {w h} ...}? -- contact stack
# centred at (x,y) from layer <from> (ptap ntap pdiff ndiff poly li m1 m2 m3) up to <to>
# (li m1 m2 m3 m4): each contact square (psc/nsc/pdc/ndc/pc, mcon, via1, via2, via3) with
# its pads.  A layer's pad is the bounding box of what the contacts below and above it
# need (enclosure rules); a layer in the middle of the stack also grows to its minimum
# area (met3: 0.24 um2).  -pad sets a layer's pad ({w h}, caller unit) as given; -min
# makes it at least that big.  The end layers are left at the enclosure sizes: the wires
# they land on give them their area (a lone li or met3 pad is too small).
proc ml::via {x y from to args} {
    variable cut; variable padlo; variable padhi; variable above; variable paint; variable scale
    variable minarea
    set from [ml::norm $from]; set to [ml::norm $to]
    set pads {}; set mins {}
    foreach {k v} $args {
        switch -- $k {
            -pad { foreach {l wh} $v { dict set pads [ml::norm $l] $wh } }
            -min { foreach {l wh} $v { dict set mins [ml::norm $l] $wh } }
            default { error "ml::via: unknown option $k" }
        }
    }
    # the layers of the stack, bottom up
    set ls [list $from]
    while {[lindex $ls end] ne $to} {
        set l [lindex $ls end]
        if {![dict exists $above $l]} { error "ml::via: no stack from $from up to $to" }
        lappend ls [dict get $above $l]
    }
    if {[llength $ls] < 2} { error "ml::via: $from to $to is not a stack" }
    # pad of each layer (um): union (bounding box) of the needs of the contact below and above
    set need {}
    foreach l [lrange $ls 0 end-1] {
        set u [dict get $above $l]
        foreach {ll wh} [list $l [dict get $padlo $l] $u [dict get $padhi $l]] {
            lassign $wh w h
            if {[dict exists $need $ll]} {
                lassign [dict get $need $ll] w0 h0
                set w [expr {max($w,$w0)}]; set h [expr {max($h,$h0)}]
            }
            dict set need $ll [list $w $h]
        }
    }
    # middle layers: minimum area, the longer side grown (to 0.01 um, so the centre stays on grid)
    foreach l [lrange $ls 1 end-1] {
        lassign [dict get $need $l] w h
        set a [dict get $minarea $l]
        if {$w*$h < $a - 1e-9} {
            if {$w >= $h} { set w [expr {ceil($a/$h*100.0 - 1e-6)/100.0}] } else { set h [expr {ceil($a/$w*100.0 - 1e-6)/100.0}] }
        }
        dict set need $l [list $w $h]
    }
    set x [expr $x]; set y [expr $y]
    foreach l $ls {
        if {[dict exists $pads $l]} {
            lassign [dict get $pads $l] w h
        } else {
            lassign [dict get $need $l] w h
            set w [expr {$w*200.0/$scale}]; set h [expr {$h*200.0/$scale}]
            if {[dict exists $mins $l]} {
                lassign [dict get $mins $l] mw mh
                set w [expr {max($w,$mw)}]; set h [expr {max($h,$mh)}]
            }
        }
        ml::rect [dict get $paint $l] [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}]
    }
    foreach l [lrange $ls 0 end-1] {
        lassign [dict get $cut $l] c s
        set s [expr {$s*200.0/$scale/2.0}]
        ml::rect $c [expr {$x-$s}] [expr {$y-$s}] [expr {$x+$s}] [expr {$y+$s}]
    }
    # the pad of the top layer, {w h} in the caller unit
    if {[dict exists $pads $to]} { return [dict get $pads $to] }
    lassign [dict get $need $to] w h
    set w [expr {$w*200.0/$scale}]; set h [expr {$h*200.0/$scale}]
    if {[dict exists $mins $to]} { lassign [dict get $mins $to] mw mh; set w [expr {max($w,$mw)}]; set h [expr {max($h,$mh)}] }
    list $w $h
}
# ml::lim1 h|v a1 a2 c ?pitch? ?end? -- contacted li + met1 strip along a line: horizontal
# (h: x a1..a2 at y c) or vertical (v: y a1..a2 at x c); met1 0.23 wide, li 0.17, mcons
# (0.17) from a1+end on every pitch while <= a2-end (defaults 0.40 and 0.2 um).  Laid on
# a contacted tap or ring it straps that ring to met1.
proc ml::lim1 {dir a1 a2 c {pitch {}} {end {}}} {
    variable scale
    set k [expr {200.0/$scale}]
    if {$pitch eq ""} { set pitch [expr {0.40*$k}] }
    if {$end eq ""}   { set end [expr {0.2*$k}] }
    set h [expr {0.085*$k}]
    set a1 [expr $a1]; set a2 [expr $a2]; set c [expr $c]
    if {$dir eq "h"} {
        ml::hwire m1 $a1 $a2 $c [expr {0.23*$k}]
        ml::hwire li $a1 $a2 $c [expr {0.17*$k}]
        for {set a [expr {$a1 + $end}]} {$a <= $a2 - $end} {set a [expr {$a + $pitch}]} {
            ml::rect mcon [expr {$a-$h}] [expr {$c-$h}] [expr {$a+$h}] [expr {$c+$h}]
        }
    } else {
        ml::vwire m1 $c $a1 $a2 [expr {0.23*$k}]
        ml::vwire li $c $a1 $a2 [expr {0.17*$k}]
        for {set a [expr {$a1 + $end}]} {$a <= $a2 - $end} {set a [expr {$a + $pitch}]} {
            ml::rect mcon [expr {$c-$h}] [expr {$a-$h}] [expr {$c+$h}] [expr {$a+$h}]
        }
    }
}
# ml::ring x1 y1 x2 y2 w ?diff? -- closed tap ring, outer box x1 y1 x2 y2, sides w wide:
# diff (default psubdiff; nsubdiff, mvpsubdiff, mvnsubdiff) + li + met1 on every side, and
# a line of contacts (tap contact + mcon, 0.17 wide) along each side's centre line, 0.15
# short of the ring's outer ends.  Connect it to its supply by metal (flow/supplies.py
# checks that this is done).
proc ml::ring {x1 y1 x2 y2 w {diff psubdiff}} {
    variable scale
    set k [expr {200.0/$scale}]
    set cont [dict get {psubdiff psc nsubdiff nsc mvpsubdiff mvpsc mvnsubdiff mvnsc} $diff]
    foreach v {x1 y1 x2 y2 w} { set $v [expr [set $v]] }
    set hx1 [expr {$x1 + $w}]; set hy1 [expr {$y1 + $w}]; set hx2 [expr {$x2 - $w}]; set hy2 [expr {$y2 - $w}]
    foreach {a b c d} [list $x1 $y1 $x2 $hy1  $x1 $hy2 $x2 $y2  $x1 $y1 $hx1 $y2  $hx2 $y1 $x2 $y2] {
        ml::rect $diff $a $b $c $d
        ml::rect li $a $b $c $d
        ml::rect m1 $a $b $c $d
    }
    set m [expr {$w/2.0}]; set e [expr {0.15*$k}]; set h [expr {0.085*$k}]
    foreach {a b c d} [list $x1 [expr {$y1+$m}] $x2 [expr {$y1+$m}]  $x1 [expr {$y2-$m}] $x2 [expr {$y2-$m}] \
                            [expr {$x1+$m}] $y1 [expr {$x1+$m}] $y2  [expr {$x2-$m}] $y1 [expr {$x2-$m}] $y2] {
        foreach l [list $cont mcon] {
            if {$a == $c} {
                ml::rect $l [expr {$a-$h}] [expr {$b+$e}] [expr {$a+$h}] [expr {$d-$e}]
            } else {
                ml::rect $l [expr {$a+$e}] [expr {$b-$h}] [expr {$c-$e}] [expr {$b+$h}]
            }
        }
    }
}

# ---------------------------------------------------------------- labels and pins
# ml::label name layer x1 y1 x2 y2 ?font? -- plain label (no port) on <layer>; font is
# Magic's "font size rotation xoff yoff" list (e.g. {FreeSans 16 0 0 0}), default none.
proc ml::label {name layer x1 y1 x2 y2 {font {}}} {
    ml::setbox $x1 $y1 $x2 $y2
    ::magic::label $name {*}$font c $layer
}
# ml::pin name idx layer x1 y1 x2 y2 ?-class c? ?-use u? ?-paint 0|1? ?-font f? -- port
# <idx> (the pin order) labelled <name> on <layer>, box painted first unless -paint 0.
# Class/use default from the name: VDD*/VPWR*/VPB power, VSS*/VGND*/VNB ground (both
# inout), anything else an input signal.
proc ml::pin {name idx layer x1 y1 x2 y2 args} {
    set o [dict create -class "" -use "" -paint 1 -font {}]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "ml::pin: unknown option $k" }
        dict set o $k $v
    }
    set use [dict get $o -use]
    if {$use eq ""} {
        set use [expr {[regexp {^(VDD|VPWR|VPB)} $name] ? "power" : [regexp {^(VSS|VGND|VNB)} $name] ? "ground" : "signal"}]
    }
    set class [dict get $o -class]
    if {$class eq ""} { set class [expr {$use eq "signal" ? "input" : "inout"}] }
    if {[dict get $o -paint]} { ml::rect $layer $x1 $y1 $x2 $y2 }
    ml::setbox $x1 $y1 $x2 $y2
    ::magic::label $name {*}[dict get $o -font] c $layer
    ::magic::port $name make $idx
    ::magic::port $name class $class
    ::magic::port $name use $use
}

# ---------------------------------------------------------------- cells
# ml::inst cell x y name ?orient? -- instance of <cell> by reference (a kit cell found on
# Magic's path, or a cell of this run) with its origin at (x,y); orient "" (as drawn), v
# (mirrored about x: upside down), h (mirrored about y) or 180.  Never copies the cell.
proc ml::inst {cell x y name {orient ""}} {
    set x [ml::i $x]; set y [ml::i $y]
    ::magic::box values $x $y $x $y
    ::magic::getcell $cell child 0 0 parent $x $y {*}$orient
    ::magic::identify $name
    return $name
}
# ml::ports cell -- the ports of a cell from its .mag file: dict name -> {layer x1 y1 x2 y2}
# (caller unit).  A parent script reads its children's pin boxes with it.
proc ml::ports {cell} {
    set fp [::magic::cellname list filepath $cell]
    if {[file isdirectory $fp]} { set fp [file join $fp $cell] }
    set f [open $fp.mag]; set t [read $f]; close $f
    set out {}
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)\n(?=port )} $t] {
        dict set out $name [list $layer [ml::c $x1] [ml::c $y1] [ml::c $x2] [ml::c $y2]]
    }
    return $out
}
# ml::at ports name dx dy -- a port box of ml::ports moved by (dx,dy): {layer x1 y1 x2 y2}.
proc ml::at {ports name dx dy} {
    lassign [dict get $ports $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}]]
}
# ml::cellwidth cell -- width of a cell's abutment box (FIXED_BBOX, else its bounding box),
# caller unit; the cell is read from its .mag, or looked at in memory if it has none.
proc ml::cellwidth {cell} {
    set fp [::magic::cellname list filepath $cell]
    if {$fp ne "" && $fp ne "default"} {
        if {[file isdirectory $fp]} { set fp [file join $fp $cell] }
        if {[file exists $fp.mag]} {
            set f [open $fp.mag]; set t [read $f]; close $f
            if {[regexp -line {^string FIXED_BBOX (-?\d+) -?\d+ (-?\d+) -?\d+} $t -> a b]} { return [ml::c [expr {$b-$a}]] }
        }
    }
    set here [::magic::cellname list self]
    ::magic::load $cell -silent
    set fb ""; catch {set fb [::magic::property FIXED_BBOX]}
    if {[llength $fb] != 4} { ::magic::select top cell; set fb [::magic::box values] }
    ::magic::load $here -silent
    return [ml::c [expr {[lindex $fb 2] - [lindex $fb 0]}]]
}
# ml::to_origin ?insts? -- move all paint, labels and the instances named so that the edit
# cell's bounding box starts at (0,0); returns the shift {dx dy} (caller unit).
proc ml::to_origin {{insts {}}} {
    ::magic::select top cell
    lassign [::magic::box values] bx1 by1 bx2 by2
    ::magic::select area
    foreach n $insts { ::magic::select more cell $n }
    if {$bx1 < 0} { ::magic::move e [expr {-$bx1}] } elseif {$bx1 > 0} { ::magic::move w $bx1 }
    if {$by1 < 0} { ::magic::move n [expr {-$by1}] } elseif {$by1 > 0} { ::magic::move s $by1 }
    ::magic::select clear
    list [ml::c [expr {-$bx1}]] [ml::c [expr {-$by1}]]
}

# ---------------------------------------------------------------- hd rows
# ml::rowset name x0 y0 n ?-flip {f0 f1 ...}? ?-site s? ?-height h? -- define <n> rows
# stacked from (x0,y0) (row r's bottom at y0 + r*height; site k's x at x0 + k*site).
# Default orientation alternates from upright (0 1 0 1 ...), so neighbouring rows share
# each rail; site/height default to the hd grid (0.46 / 2.72 um).
proc ml::rowset {name x0 y0 n args} {
    variable RS; variable hd; variable scale
    set k [expr {200.0/$scale}]
    set flips {}
    for {set r 0} {$r < $n} {incr r} { lappend flips [expr {$r % 2}] }
    set o [dict create -flip $flips -site [expr {[dict get $hd site]*$k}] -height [expr {[dict get $hd height]*$k}]]
    foreach {a v} $args {
        if {![dict exists $o $a]} { error "ml::rowset: unknown option $a" }
        dict set o $a $v
    }
    if {[llength [dict get $o -flip]] != $n} { error "ml::rowset $name: -flip needs $n entries" }
    set RS($name) [dict create x0 [expr $x0] y0 [expr $y0] n $n flips [dict get $o -flip] \
        site [dict get $o -site] height [dict get $o -height]]
    return $name
}
proc ml::rs {name key} { variable RS; dict get $RS($name) $key }
# ml::site_x name site -- x of a site's left edge.
proc ml::site_x {name site} { expr {[ml::rs $name x0] + $site*[ml::rs $name site]} }
# ml::row_y name r -- y of row r's bottom edge.
proc ml::row_y {name r} {
    if {$r < 0 || $r >= [ml::rs $name n]} { error "ml::row_y: no row $r in $name" }
    expr {[ml::rs $name y0] + $r*[ml::rs $name height]}
}
# ml::row_flipped name r -- 1 if row r is flipped (VPWR at its bottom).
proc ml::row_flipped {name r} { lindex [ml::rs $name flips] $r }
# ml::rail_y name k -- y of rail (row boundary) k, 0 = bottom of row 0 .. n = top of row n-1.
proc ml::rail_y {name k} { expr {[ml::rs $name y0] + $k*[ml::rs $name height]} }
# ml::rail_net name k -- VGND or VPWR for rail k; an error where the two rows meeting there
# disagree (two upright rows in a row cannot share a rail).
proc ml::rail_net {name k} {
    set n [ml::rs $name n]
    set nets {}
    if {$k > 0}  { lappend nets [expr {[ml::row_flipped $name [expr {$k-1}]] ? "VGND" : "VPWR"}] }
    if {$k < $n} { lappend nets [expr {[ml::row_flipped $name $k] ? "VPWR" : "VGND"}] }
    if {[llength [lsort -unique $nets]] != 1} { error "ml::rail_net: rows [expr {$k-1}] and $k of $name put VPWR and VGND on rail $k" }
    lindex $nets 0
}
# ml::rails name x1 x2 ?-width w? ?-layer l? ?-from k? ?-to k? -- paint the rails of the
# row set from x1 to x2 (met1, 0.48 um, centred on each row boundary, rails -from..-to,
# default all); returns {k y net} per rail.
proc ml::rails {name x1 x2 args} {
    variable hd; variable scale
    set o [dict create -width [expr {[dict get $hd rail]*200.0/$scale}] -layer m1 -from 0 -to [ml::rs $name n]]
    foreach {a v} $args {
        if {![dict exists $o $a]} { error "ml::rails: unknown option $a" }
        dict set o $a $v
    }
    set out {}
    for {set k [dict get $o -from]} {$k <= [dict get $o -to]} {incr k} {
        set y [ml::rail_y $name $k]
        ml::hwire [dict get $o -layer] $x1 $x2 $y [dict get $o -width]
        lappend out [list $k $y [ml::rail_net $name $k]]
    }
    return $out
}
# ml::nwell name x1 x2 ?rows? -- n-well band of the hd cells (1.305..2.91 um above an
# upright row's bottom, mirrored in a flipped row) from x1 to x2 over the rows given
# (default all): one continuous well per row, as the cells' own wells leave gaps.
proc ml::nwell {name x1 x2 {rows {}}} {
    variable hd; variable scale
    set k [expr {200.0/$scale}]
    if {$rows eq ""} { for {set r 0} {$r < [ml::rs $name n]} {incr r} { lappend rows $r } }
    set lo [expr {[dict get $hd nwell_lo]*$k}]; set hi [expr {[dict get $hd nwell_hi]*$k}]
    foreach r $rows {
        set yb [ml::row_y $name $r]
        if {[ml::row_flipped $name $r]} {
            set yt [expr {$yb + [ml::rs $name height]}]
            ml::rect nwell $x1 [expr {$yt-$hi}] $x2 [expr {$yt-$lo}]
        } else {
            ml::rect nwell $x1 [expr {$yb+$lo}] $x2 [expr {$yb+$hi}]
        }
    }
}
# ml::place name r site cell inst ?-flipx 0|1? -- place <cell> (by reference) in row r with
# its left edge on <site>: upright rows as drawn, flipped rows mirrored about x; -flipx 1
# also mirrors it about y (it still occupies the sites from <site> on).  Returns inst.
proc ml::place {name r site cell inst args} {
    set o [dict create -flipx 0]
    foreach {a v} $args {
        if {![dict exists $o $a]} { error "ml::place: unknown option $a" }
        dict set o $a $v
    }
    set x [ml::site_x $name $site]
    set f [ml::row_flipped $name $r]
    set y [expr {$f ? [ml::row_y $name $r] + [ml::rs $name height] : [ml::row_y $name $r]}]
    set orient [expr {$f ? "v" : ""}]
    if {[dict get $o -flipx]} {
        set x [expr {$x + [ml::cellwidth $cell]}]
        set orient [expr {$f ? "180" : "h"}]
    }
    ml::inst $cell $x $y $inst $orient
}
# ml::tap_sites name first last ?pitch? -- sites for tap cells from <first> to <last> (both
# included), at most <pitch> um apart (microns whatever the unit; default 14 um, so no
# diffusion is more than ~7.5 um from a tap: Magic's LU reach, measured, is 14.915 um from
# the tap's contact, tests/cases/lutap).
proc ml::tap_sites {name first last {pitch 14.0}} {
    variable scale
    set p [expr {max(1, int(floor($pitch*200.0/$scale/[ml::rs $name site])))}]
    set out {}
    for {set s $first} {$s < $last} {incr s $p} { lappend out $s }
    lappend out $last
    return $out
}
# ml::taps name r sites ?prefix? ?cell? -- a tap cell (default tapvpwrvgnd_1) at each site of
# row r, named <prefix><r>_<site> (default prefix "tap"); returns the instance names.
proc ml::taps {name r sites {prefix tap} {cell {}}} {
    variable hd
    if {$cell eq ""} { set cell [dict get $hd tap] }
    set out {}
    foreach s $sites { lappend out [ml::place $name $r $s $cell $prefix${r}_$s] }
    return $out
}
# ml::rail_strap name net x ?-layer m2? ?-width w? ?-pad {w h}? ?-from k? ?-to k? -- strap the
# rails of one net (VGND or VPWR) together at x: a via stack met1 -> <layer> on each of
# those rails (rails -from..-to, default all) and a <layer> bar from the lowest to the
# highest (width w, default the pad width; its ends are the end pads' edges).  The pads
# are at least {w h} (default 0.32 x 0.32 um) on every layer of the stack.  Returns the
# rails' y.
proc ml::rail_strap {name net x args} {
    variable scale
    set k [expr {200.0/$scale}]
    set o [dict create -layer m2 -width "" -pad [list [expr {0.32*$k}] [expr {0.32*$k}]] -from 0 -to [ml::rs $name n]]
    foreach {a v} $args {
        if {![dict exists $o $a]} { error "ml::rail_strap: unknown option $a" }
        dict set o $a $v
    }
    set lay [ml::norm [dict get $o -layer]]
    set ys {}
    for {set r [dict get $o -from]} {$r <= [dict get $o -to]} {incr r} {
        if {[ml::rail_net $name $r] eq $net} { lappend ys [ml::rail_y $name $r] }
    }
    if {[llength $ys] < 2} { error "ml::rail_strap: fewer than two $net rails to strap in $name" }
    set x [expr $x]
    set mins {}
    foreach l {m1 m2 m3 m4} { lappend mins $l [dict get $o -pad]; if {$l eq $lay} break }
    foreach y $ys { lassign [ml::via $x $y m1 $lay -min $mins] pw ph }
    set w [dict get $o -width]; if {$w eq ""} { set w $pw }
    ml::rect [dict get {m1 metal1 m2 metal2 m3 metal3 m4 metal4} $lay] [expr {$x-$w/2.0}] [expr {[lindex $ys 0]-$ph/2.0}] \
        [expr {$x+$w/2.0}] [expr {[lindex $ys end]+$ph/2.0}]
    return $ys
}

# ================================================================ transistor-level cells (h5)
# ml::cc_* -- drawing a transistor-level cell on a row of height H (any height, not only the hd
# 2.72 um): met1 rails (0.48 um) and li rails (0.17 um, mcons every 0.46 um) centred on y 0
# (VSS) and y H (VDD), n devices above the VSS rail, p devices below the VDD rail, an n-well
# from y nwy up to H + 0.19 um; body-tie columns (ml::cc_ties, p-tap to VSS, n-tap to VDD) are
# placed by the parent where its rows have room (latch-up: within 15 um of every device).
# Coordinates and lengths in the caller unit (ml::begin um or internal).
# ml::k -- caller units per micron.
proc ml::k {} { variable scale; expr {200.0/$scale} }
# ml::cc_rails W H -- the cell's met1 and li rails from x 0 to W.
proc ml::cc_rails {W H} {
    set k [ml::k]
    foreach y [list 0 $H] {
        ml::hwire m1 0 $W $y [expr {0.48*$k}]
        ml::hwire li 0 $W $y [expr {0.17*$k}]
        for {set x [expr {0.145*$k}]} {$x + 0.17*$k <= $W - 0.1*$k} {set x [expr {$x + 0.46*$k}]} {
            ml::rect mcon $x [expr {$y-0.085*$k}] [expr {$x+0.17*$k}] [expr {$y+0.085*$k}]
        }
    }
}
# ml::cc_ties H nwy ?x? ?y0? ?flip? -- body ties at x (default 0.145 um; 0.17 um wide) in a row
# of height H whose VSS rail is at y0 (default 0; flip 1: the row is mirrored, VSS at y0 + H):
# a p-tap from 0.32 um up to 0.845 um (or nwy - 0.46 um if lower) with li to the VSS rail, an
# n-tap from nwy + 0.22 um up to H - 0.32 um with li to the VDD rail; contacts every 0.34 um.
proc ml::cc_ties {H nwy {x {}} {y0 0} {flip 0}} {
    set k [ml::k]
    if {$x eq ""} { set x [expr {0.145*$k}] }
    set x2 [expr {$x + 0.17*$k}]
    # y in the row's own (upright) frame -> the caller's
    set Y [list apply {{y0 H flip y} { expr {$flip ? $y0 + $H - $y : $y0 + $y} }} $y0 $H $flip]
    set p1 [expr {0.32*$k}]; set p2 [expr {min(0.845*$k, $nwy - 0.46*$k)}]
    set n1 [expr {$nwy + 0.22*$k}]; set n2 [expr {$H - 0.32*$k}]
    ml::rect psubdiff $x [{*}$Y $p1] $x2 [{*}$Y $p2]
    set n [expr {max(1, int(floor(($p2 - $p1 - 0.24*$k + 0.17*$k)/(0.34*$k) + 1e-6)))}]
    set c0 [expr {round((($p1 + $p2)/2.0 - ($n-1)*0.17*$k)*200.0/$k)*$k/200.0}]
    for {set i 0} {$i < $n} {incr i} {
        set c [expr {$c0 + $i*0.34*$k}]
        ml::rect psc $x [{*}$Y [expr {$c-0.085*$k}]] $x2 [{*}$Y [expr {$c+0.085*$k}]]
    }
    ml::rect li [expr {$x-0.06*$k}] [{*}$Y [expr {-0.085*$k}]] [expr {$x2+0.06*$k}] [{*}$Y [expr {$c+0.165*$k}]]
    ml::rect nsubdiff $x [{*}$Y $n1] $x2 [{*}$Y $n2]
    set n [expr {max(1, int(floor(($n2 - $n1 - 0.24*$k + 0.17*$k)/(0.34*$k) + 1e-6)))}]
    set c0 [expr {round((($n1 + $n2)/2.0 - ($n-1)*0.17*$k)*200.0/$k)*$k/200.0}]
    for {set i 0} {$i < $n} {incr i} {
        set c [expr {$c0 + $i*0.34*$k}]
        ml::rect nsc $x [{*}$Y [expr {$c-0.085*$k}]] $x2 [{*}$Y [expr {$c+0.085*$k}]]
    }
    ml::rect li [expr {$x-0.06*$k}] [{*}$Y [expr {$c0-0.165*$k}]] [expr {$x2+0.06*$k}] [{*}$Y [expr {$H+0.085*$k}]]
}
# ml::cc_cuts layer x y1 y2 -- a column of 0.17 um contact cuts (<layer>: ndc pdc psc nsc ...)
# with its left edge at x, as many as fit in y1..y2 at a 0.34 um pitch, centred; returns the
# cuts' centre y values.
proc ml::cc_cuts {layer x y1 y2} {
    set k [ml::k]
    set n [expr {max(1, int(floor(($y2 - $y1 + 0.17*$k)/(0.34*$k) + 1e-6)))}]
    set y0 [expr {($y1 + $y2)/2.0 - ($n-1)*0.17*$k}]
    set y0 [expr {round($y0*200.0/$k)*$k/200.0}]   ;# on the grid: equal spacing after rounding
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set yc [expr {$y0 + $i*0.34*$k}]
        ml::rect $layer $x [expr {$yc-0.085*$k}] [expr {$x+0.17*$k}] [expr {$yc+0.085*$k}]
        lappend out $yc
    }
    return $out
}
# ml::cc_col diff x y1 y2 ?rail_y? -- contact column on a diffusion (ndiff|pdiff) spanning
# y1..y2 (the device width): cuts with left edge x, 0.06/0.10 um inside the diffusion's ends, li
# 0.17 um wide over them (0.08 um past the end cuts); with rail_y the li runs on to that rail.
# Returns {li_y1 li_y2 cut_centres}.
proc ml::cc_col {diff x y1 y2 {rail {}}} {
    set k [ml::k]
    set cut [dict get {ndiff ndc pdiff pdc} $diff]
    # cuts 0.06 um inside a diffusion end at a rail (li runs on to the rail), 0.10 um inside
    # elsewhere: the li (0.08 um past the end cuts) then keeps 0.17 um off the rails' li
    set e1 [expr {($rail ne "" && $rail <= min($y1,$y2)) ? 0.06 : 0.10}]
    set e2 [expr {($rail ne "" && $rail >= max($y1,$y2)) ? 0.06 : 0.10}]
    set cs [ml::cc_cuts $cut $x [expr {min($y1,$y2)+$e1*$k}] [expr {max($y1,$y2)-$e2*$k}]]
    set l1 [expr {[lindex $cs 0]-0.165*$k}]; set l2 [expr {[lindex $cs end]+0.165*$k}]
    if {$rail ne ""} { set l1 [expr {min($l1,$rail)}]; set l2 [expr {max($l2,$rail)}] }
    ml::rect li $x $l1 [expr {$x+0.17*$k}] $l2
    return [list $l1 $l2 $cs]
}
# ml::cc_pad x y ?top? -- poly contact centred on (x,y): poly 0.27 x 0.33, li 0.17 x 0.33
# (both vertical); top m1 adds an mcon and a met1 pad 0.23 x 0.29.
proc ml::cc_pad {x y {top li}} {
    set k [ml::k]
    ml::rect poly [expr {$x-0.135*$k}] [expr {$y-0.165*$k}] [expr {$x+0.135*$k}] [expr {$y+0.165*$k}]
    ml::rect pc [expr {$x-0.085*$k}] [expr {$y-0.085*$k}] [expr {$x+0.085*$k}] [expr {$y+0.085*$k}]
    ml::rect li [expr {$x-0.085*$k}] [expr {$y-0.165*$k}] [expr {$x+0.085*$k}] [expr {$y+0.165*$k}]
    if {$top eq "m1"} { ml::cc_mcon $x $y }
}
# ml::cc_mcon x y -- an mcon centred on (x,y) with its met1 pad (0.23 wide, 0.29 tall) and li
# 0.17 x 0.17 under it.
proc ml::cc_mcon {x y} {
    set k [ml::k]
    ml::rect li [expr {$x-0.085*$k}] [expr {$y-0.085*$k}] [expr {$x+0.085*$k}] [expr {$y+0.085*$k}]
    ml::rect mcon [expr {$x-0.085*$k}] [expr {$y-0.085*$k}] [expr {$x+0.085*$k}] [expr {$y+0.085*$k}]
    ml::rect m1 [expr {$x-0.115*$k}] [expr {$y-0.145*$k}] [expr {$x+0.115*$k}] [expr {$y+0.145*$k}]
}

# ml::chan terms y0 ?pitch? ?gap? -- a horizontal routing channel: one met3 track per net
# (left-edge packing: nets whose x spans are apart share a track), tracks at y0 + i*pitch
# (default 0.70 um) going up.  terms: a list of {net x y kind ?dy?}: kind li or m1 = a pin on
# that layer at (x,y), joined by a met2 stub (mcon/via1 at the pin, the via1 dy away from a li
# pin, via2 at the track); m2 = the end
# of a met2 wire at (x,y) (stub and via2 only); m4 = a via3 at x on the track (a met4 line the
# caller draws from there).  Every terminal needs its own x column for the stub (the caller's
# placement: pins of kit cells are >= 0.46 um apart).  Returns a dict net -> track y.
proc ml::chan {terms y0 {pitch {}} {gap {}}} {
    set k [ml::k]
    if {$pitch eq ""} { set pitch [expr {0.70*$k}] }
    if {$gap eq ""} { set gap [expr {0.40*$k}] }
    set span {}
    foreach t $terms {
        lassign $t net x
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            dict set span $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else { dict set span $net [list $x $x] }
    }
    set order [lsort -real -index 1 [lmap n [dict keys $span] { list $n [lindex [dict get $span $n] 0] }]]
    set ends {}; set ty {}
    foreach o $order {
        set n [lindex $o 0]; lassign [dict get $span $n] a b
        set i 0
        while {$i < [llength $ends] && [lindex $ends $i] > $a - 0.33*$k - $gap} { incr i }
        if {$i == [llength $ends]} { lappend ends $b } else { lset ends $i $b }
        dict set ty $n [expr {$y0 + $i*$pitch}]
    }
    foreach t $terms {
        lassign $t net x y kind dy
        set yt [dict get $ty $net]
        if {$dy eq ""} { set dy 0 }
        switch -- $kind {
            li {
                # mcon on the pin (met1 0.29 x 0.23), via1 dy away (clear of a rail above or below)
                set h [expr {0.085*$k}]
                ml::rect mcon [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
                ml::rect m1 [expr {$x-0.145*$k}] [expr {$y-0.115*$k}] [expr {$x+0.145*$k}] [expr {$y+0.115*$k}]
                set y [expr {$y + $dy}]
                ml::via $x $y m1 m2
            }
            m1 { ml::via $x $y m1 m2 }
            m2 {}
            m4 { ml::via $x $yt m3 m4; continue }
            default { error "ml::chan: unknown terminal kind $kind" }
        }
        ml::vwire m2 $x [expr {min($y,$yt) - 0.13*$k}] [expr {max($y,$yt) + 0.13*$k}] [expr {0.2*$k}]
        ml::via $x $yt m2 m3
    }
    dict for {n s} $span {
        lassign $s a b
        set c [expr {($a + $b)/2.0}]
        set a [expr {min($a - 0.19*$k, $c - 0.4*$k)}]; set b [expr {max($b + 0.19*$k, $c + 0.4*$k)}]
        ml::hwire m3 $a $b [dict get $ty $n] [expr {0.33*$k}]
    }
    return $ty
}
# ml::pinxy inst cell pin dx dy ?flip? ?H? -- centre of a kit cell's pin (ml::ports) for an
# instance with origin (dx,dy) (upright; flip 1: mirrored about x in a row of height H whose
# bottom is dy).  Returns {x y layer}.
proc ml::pinxy {cell pin dx dy {flip 0} {H 0}} {
    variable pinc
    if {![info exists pinc($cell)]} {
        # every label of each port (a kit pin may carry several): keep the one nearest the
        # row's middle (1.36 um), where a via clears the rails
        set fp [::magic::cellname list filepath $cell]
        if {[file isdirectory $fp]} { set fp [file join $fp $cell] }
        set f [open $fp.mag]; set t [read $f]; close $f
        set d {}
        foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line \
                {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)\n(?=port )} $t] {
            set box [list $layer [ml::c $x1] [ml::c $y1] [ml::c $x2] [ml::c $y2]]
            if {[dict exists $d $name]} {
                set o [dict get $d $name]
                if {abs(($y1+$y2)/2.0 - 272) >= abs(([ml::i [lindex $o 2]]+[ml::i [lindex $o 4]])/2.0 - 272)} continue
            }
            dict set d $name $box
        }
        set pinc($cell) $d
    }
    lassign [dict get $pinc($cell) $pin] layer x1 y1 x2 y2
    set x [expr {$dx + ($x1+$x2)/2.0}]; set yc [expr {($y1+$y2)/2.0}]
    set y [expr {$flip ? $dy + $H - $yc : $dy + $yc}]
    return [list $x $y [ml::norm $layer]]
}
