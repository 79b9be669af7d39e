# flow/schgen.tcl -- write xschem schematics and symbols from Tcl, for blocks whose schematic is
# too regular to draw by hand (a 256-tap line).  The generator of such a block (blocks/<b>/schgen.tcl)
# is committed with the .sch/.sym it writes; a test regenerates them and compares.
#   schgen::begin <text>                       start a schematic (a descriptive text block at the top)
#   schgen::port <name> <dir> <x> <y>          a pin of the cell (dir in|out|inout) with its label
#   schgen::inst <symref> <name> <x> <y> <pinnets> ?attrs?
#                                              an instance (rotation 0); every pin gets a lab_pin
#                                              with the net of <pinnets> (dict pin -> net)
#   schgen::fet <n|p> <name> <x> <y> <d> <g> <s> <b> <W> <L>   a 01v8 transistor with the kit's attributes
#   schgen::wire <x1> <y1> <x2> <y2>           a wire segment (the topology a reader should see)
#   schgen::text <text> <x> <y> ?size?         a comment
#   schgen::finish <file>                      write the schematic
#   schgen::symbol <file> <pins>               a box symbol; pins = {name dir ...} in pin order
source [file join [file dirname [info script]] common.tcl]
namespace eval schgen {
    variable lines {}
    variable nlab 0
    variable pincache
    array set pincache {}
}

# where a symbol reference resolves: the project's blocks/ folder first, then the kit's xschem library
proc schgen::sym_file {ref} {
    set p [file join $zidal::root blocks $ref]
    if {[file readable $p]} { return $p }
    set kit [file join $::env(PDK_ROOT) [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}] libs.tech xschem $ref]
    if {[file readable $kit]} { return $kit }
    zidal::die "schgen: symbol $ref not found (blocks/ or the kit's xschem library)"
}

# pin name -> {x y} (the centre of the pin box), in symbol coordinates
proc schgen::pins {ref} {
    variable pincache
    if {[info exists pincache($ref)]} { return $pincache($ref) }
    set d [dict create]
    foreach line [split [zidal::read_file [schgen::sym_file $ref]] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}} $line -> x1 y1 x2 y2 attr]
            && [regexp {name=([^ ]+)} $attr -> n]} {
            dict set d $n [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    set pincache($ref) $d
    return $d
}

proc schgen::begin {text} {
    variable lines; variable nlab
    set nlab 0
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    if {$text ne ""} { lappend lines "T {$text} -300 -600 0 0 0.3 0.3 {}" }
}
proc schgen::fmt {v} { if {$v == int($v)} { return [expr {int($v)}] } else { return $v } }
proc schgen::label {x y net right} {
    variable lines; variable nlab
    incr nlab
    lappend lines "C {lab_pin.sym} [schgen::fmt $x] [schgen::fmt $y] 0 [expr {$right ? 1 : 0}] {name=l$nlab sig_type=std_logic lab=$net}"
}
proc schgen::port {name dir x y} {
    variable lines
    set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
    set n [llength $lines]
    lappend lines "C {$sym} $x $y 0 0 {name=p$n lab=$name}"
    schgen::label $x $y $name [expr {$dir ne "out" ? 1 : 0}]
}
proc schgen::inst {ref name x y pinnets {attrs ""}} {
    variable lines
    set pins [schgen::pins $ref]
    dict for {p n} $pinnets {
        if {![dict exists $pins $p]} { zidal::die "schgen: $ref has no pin $p (instance $name)" }
    }
    dict for {p xy} $pins {
        if {![dict exists $pinnets $p]} { zidal::die "schgen: instance $name ($ref): pin $p not connected" }
    }
    lappend lines "C {$ref} $x $y 0 0 {name=$name$attrs}"
    dict for {p xy} $pins {
        lassign $xy px py
        schgen::label [expr {$x + $px}] [expr {$y + $py}] [dict get $pinnets $p] [expr {$px > 0}]
    }
}
# a transistor with the attributes the kit's symbols expect (as in blocks/dcdl_slice/dcdl_tap.sch)
proc schgen::fet {type name x y d g s b W L} {
    set model [dict get {n nfet_01v8 p pfet_01v8} $type]
    set attrs "\nL=$L\nW=$W\nnf=1\nmult=1\nad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\nas=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\nnrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=$model\nspiceprefix=X\n"
    schgen::inst sky130_fd_pr/$model.sym $name $x $y [dict create D $d G $g S $s B $b] $attrs
}
proc schgen::wire {x1 y1 x2 y2} { variable lines; lappend lines "N $x1 $y1 $x2 $y2 {}" }
proc schgen::text {t x y {size 0.25}} { variable lines; lappend lines "T {$t} $x $y 0 0 $size $size {}" }
proc schgen::finish {file} {
    variable lines
    zidal::write_file $file "[join $lines \n]\n"
}

# a box symbol: inputs and inouts on the left, outputs on the right, 20 units apart, in pin order
proc schgen::symbol {file pins} {
    set l [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" "V {}" "S {}" "E {}"]
    set left {}; set right {}
    foreach {n dir} $pins { if {$dir eq "out"} { lappend right $n $dir } else { lappend left $n $dir } }
    set h [expr {max([llength $left], [llength $right]) / 2 * 20}]
    lappend l "L 4 -40 -20 40 -20 {}" "L 4 40 -20 40 $h {}" "L 4 40 $h -40 $h {}" "L 4 -40 $h -40 -20 {}"
    set i 0; set yl 0; set yr 0
    foreach {n dir} $pins {
        incr i
        if {$dir eq "out"} {
            lappend l "L 7 40 $yr 60 $yr {}" "B 5 57.5 [expr {$yr - 2.5}] 62.5 [expr {$yr + 2.5}] {name=$n dir=$dir pinnumber=$i}" \
                "T {$n} 35 [expr {$yr - 6}] 0 1 0.15 0.15 {}"
            incr yr 20
        } else {
            lappend l "L 7 -60 $yl -40 $yl {}" "B 5 -62.5 [expr {$yl - 2.5}] -57.5 [expr {$yl + 2.5}] {name=$n dir=$dir pinnumber=$i}" \
                "T {$n} -35 [expr {$yl - 6}] 0 0 0.15 0.15 {}"
            incr yl 20
        }
    }
    lappend l "T {@symname} -40 [expr {$h + 5}] 0 0 0.2 0.2 {}" "T {@name} -40 -35 0 0 0.2 0.2 {}"
    zidal::write_file $file "[join $l \n]\n"
}

# A wired transistor schematic without labels: every net is a horizontal bus line above the devices
# (the supplies first), every device terminal goes up to its net's line on a wire of its own.
#   schgen::busrows <ports> <devices>
#     ports: {name dir ...} in pin order (their pins sit at the left end of their line)
#     devices: {{type name D G S B W L} ...}, type n|p, placed left to right
# Reading it: follow a device's four wires up to the nets it touches; series stacks are the
# unnamed lines (the internal nodes).
proc schgen::busrows {ports devices} {
    variable lines
    set nets {}
    foreach {n d} $ports { lappend nets $n }
    foreach dv $devices {
        lassign $dv type name D G S B
        foreach n [list $D $G $S $B] { if {$n ni $nets} { lappend nets $n } }
    }
    # row y of each net: the first net highest
    set rows {}; set i 0
    foreach n $nets { dict set rows $n [expr {-120 - 20 * ([llength $nets] - $i)}]; incr i }
    set xs {}
    set x 0
    foreach dv $devices {
        lassign $dv type name D G S B W L
        schgen::fetonly $type $name $x 0 $W $L
        # pin points: G (x-20, 0); the symbol's top terminal (x+20, -30), bottom (x+20, 30), B (x+20, 0)
        set top [expr {$type eq "n" ? $D : $S}]
        set bot [expr {$type eq "n" ? $S : $D}]
        foreach {net px py tx} [list $G [expr {$x - 20}] 0 [expr {$x - 20}] \
                                     $top [expr {$x + 20}] -30 [expr {$x + 20}] \
                                     $bot [expr {$x + 20}] 30 [expr {$x + 40}] \
                                     $B [expr {$x + 20}] 0 [expr {$x + 60}]] {
            set ry [dict get $rows $net]
            if {$tx != $px} { schgen::wire $px $py $tx $py }
            schgen::wire $tx $py $tx $ry
            dict lappend xs $net $tx
        }
        incr x 140
    }
    foreach n $nets {
        set ry [dict get $rows $n]
        set l [lsort -real [expr {[dict exists $xs $n] ? [dict get $xs $n] : {}}]]
        set x0 -200
        set x1 [expr {[llength $l] ? [lindex $l end] : -100}]
        # the row runs from the pin end to the last terminal's wire, broken at every terminal's wire
        # (each wire end lies on a row end: xschem joins ends, not crossings)
        set pts [concat [list $x0] $l]
        for {set k 0} {$k < [llength $pts] - 1} {incr k} {
            schgen::wire [lindex $pts $k] $ry [lindex $pts [expr {$k + 1}]] $ry
        }
    }
    foreach {n d} $ports { schgen::portonly $n $d -200 [dict get $rows $n] }
}
# a transistor with the kit's attributes, no labels (its pins are wired by the caller)
proc schgen::fetonly {type name x y W L} {
    variable lines
    set model [dict get {n nfet_01v8 p pfet_01v8} $type]
    lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name\nL=$L\nW=$W\nnf=1\nmult=1\nad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\nas=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\nnrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=$model\nspiceprefix=X\n}"
}
# a pin symbol without a label (the wire it sits on carries the name)
proc schgen::portonly {name dir x y} {
    variable lines
    set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
    lappend lines "C {$sym} $x $y 0 0 {name=p[llength $lines] lab=$name}"
}
