# Schematics a designer can read: every transistor-level schematic in blocks/ (one that
# instances sky130_fd_pr devices) shows its topology with wires, not as a grid of devices
# with a net label on every terminal.  Pure text check of the .sch files (no xschem run):
#   1. wired: at least 90 % of the device terminals (pin positions from the kit symbols,
#      rotated/flipped as placed) lie on a wire;
#   2. a non-pin net carries at most 2 labels (lab_pin/lab_wire/...): one to name it, one
#      more only for a genuinely long run; pins are named by their ipin/opin/iopin;
#   3. labels in all (pin nets included) <= devices: a drawn circuit needs at most one name
#      per internal net, and a circuit has fewer internal nets than devices, while a grid
#      carries one label per terminal (3-4 per device).
# The rule must pass on blocks/ and fail on the old grid schematics kept as fixtures in
# tests/fixtures/schematic_old/ (lvlshift.sch, dcdl_tap.sch as of commit 66d509d).

namespace eval tschem {
    variable min_wired 0.90
    variable max_labels_per_net 2
    variable label_syms {lab_pin.sym lab_wire.sym lab_generic.sym vdd.sym gnd.sym}
    variable pin_syms {ipin.sym opin.sym iopin.sym}
}
# the records of an xschem file: the file is one Tcl list of tokens (xschem escapes
# unbalanced braces inside fields), each record a tag and a fixed number of fields
proc tschem::records {text} {
    set toks [lrange $text 0 end]
    set recs {}
    set i 0
    while {$i < [llength $toks]} {
        set tag [lindex $toks $i]
        switch -- $tag {
            v - G - K - V - S - E - F { set k 1 }
            T { set k 8 }
            L - B { set k 6 }
            A { set k 7 }
            N { set k 5 }
            C { set k 6 }
            P { set k [expr {3 + 2 * [lindex $toks [expr {$i + 2}]]}] }
            default { error "unknown xschem record '$tag'" }
        }
        lappend recs [lrange $toks $i [expr {$i + $k}]]
        incr i [expr {$k + 1}]
    }
    return $recs
}
proc tschem::attr {attrs key} {
    if {[regexp "(?:^|\\s)$key=(\"\[^\"\]*\"|\\S+)" $attrs -> v]} { return [string trim $v \"] }
    return ""
}
proc tschem::base {sym} { file tail $sym }
# a symbol's pins {name x y} (centres of the layer-5 pin boxes)
proc tschem::sympins {sym} {
    variable cache
    if {[info exists cache($sym)]} { return $cache($sym) }
    set f ""
    foreach d [list [file join [zidal::kit] libs.tech xschem] [file join $zidal::root blocks]] {
        if {[file readable [file join $d $sym]]} { set f [file join $d $sym]; break }
    }
    if {$f eq ""} { error "symbol $sym not found in the kit or blocks/" }
    set pins {}
    foreach r [tschem::records [zidal::read_file $f]] {
        if {[lindex $r 0] eq "B" && [lindex $r 1] == 5} {
            lassign $r - - x1 y1 x2 y2 a
            lappend pins [list [tschem::attr $a name] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    set cache($sym) $pins
}
# xschem's placement of a symbol point: flip about the origin's x, then rotate by rot*90
proc tschem::place {x0 y0 rot flip px py} {
    if {$flip} { set px [expr {-$px}] }
    switch -- [expr {$rot % 4}] {
        0 { set rx $px; set ry $py }
        1 { set rx [expr {-$py}]; set ry $px }
        2 { set rx [expr {-$px}]; set ry [expr {-$py}] }
        3 { set rx $py; set ry [expr {-$px}] }
    }
    list [expr {$x0 + $rx}] [expr {$y0 + $ry}]
}
proc tschem::on_wire {x y wires} {
    foreach w $wires {
        lassign $w x1 y1 x2 y2
        set cross [expr {($x2 - $x1) * ($y - $y1) - ($y2 - $y1) * ($x - $x1)}]
        if {abs($cross) > 1e-3 * (abs($x2 - $x1) + abs($y2 - $y1) + 1)} continue
        if {$x < min($x1, $x2) - 1e-3 || $x > max($x1, $x2) + 1e-3} continue
        if {$y < min($y1, $y2) - 1e-3 || $y > max($y1, $y2) + 1e-3} continue
        return 1
    }
    return 0
}
# figures of one schematic: dict devices terms wired wires labels pinnets perNet
proc tschem::measure {file} {
    variable label_syms; variable pin_syms
    set wires {}; set devs {}; set labels {}; set pinnets {}
    foreach r [tschem::records [zidal::read_file $file]] {
        switch -- [lindex $r 0] {
            N { lappend wires [lrange $r 1 4] }
            C {
                lassign $r - sym x y rot flip a
                set b [tschem::base $sym]
                if {[string match sky130_fd_pr/* $sym]} { lappend devs [list $sym $x $y $rot $flip] }
                if {$b in $label_syms} { lappend labels [tschem::attr $a lab] }
                if {$b in $pin_syms} { lappend pinnets [tschem::attr $a lab] }
            }
        }
    }
    set terms 0; set wired 0
    foreach d $devs {
        lassign $d sym x y rot flip
        foreach p [tschem::sympins $sym] {
            lassign $p - px py
            incr terms
            incr wired [tschem::on_wire {*}[tschem::place $x $y $rot $flip $px $py] $wires]
        }
    }
    set perNet {}
    foreach l $labels { if {$l ni $pinnets} { dict incr perNet $l } }
    dict create devices [llength $devs] terms $terms wired $wired wires [llength $wires] \
        labels [llength $labels] pinnets $pinnets perNet $perNet
}
# {ok why} of the readability rule for one schematic's figures
proc tschem::verdict {m} {
    variable min_wired; variable max_labels_per_net
    dict with m {}
    set why {}
    if {$terms == 0 || $wired < $min_wired * $terms} {
        lappend why "$wired of $terms device terminals on a wire (< [expr {round($min_wired * 100)}] %)"
    }
    set many {}
    dict for {net k} $perNet { if {$k > $max_labels_per_net} { lappend many "$net x$k" } }
    if {$many ne ""} { lappend why "non-pin nets named by more than $max_labels_per_net labels: [join [lrange $many 0 3] {, }][expr {[llength $many] > 4 ? ", ..." : ""}]" }
    if {$labels > $devices} { lappend why "$labels labels for $devices devices" }
    list [expr {$why eq ""}] [join $why "; "]
}
proc tschem::summary {f m} {
    dict with m {}
    return "[file tail $f]: $devices devices, $wires wires, $wired/$terms terminals wired, $labels labels"
}
proc tschem::transistor_level {f} {
    foreach r [tschem::records [zidal::read_file $f]] {
        if {[lindex $r 0] eq "C" && [string match sky130_fd_pr/* [lindex $r 1]]} { return 1 }
    }
    return 0
}

set ::tests(schematic.readable) {
    set bad {}; set seen {}
    foreach f [t::files $zidal::root/blocks/*/*.sch] {
        if {![tschem::transistor_level $f]} continue
        set m [tschem::measure $f]
        lassign [tschem::verdict $m] ok why
        lappend seen [tschem::summary $f $m]
        if {!$ok} { lappend bad "[file tail $f]: $why" }
    }
    list [expr {$seen ne "" && $bad eq ""}] \
        [expr {$bad eq "" ? [join $seen {; }] : [join $bad {; }]}]
}
# the rule is worth something only if it rejects the grids it was written against
set ::tests(schematic.rule_rejects_old_grids) {
    set missed {}; set seen {}
    foreach f [t::files $zidal::root/tests/fixtures/schematic_old/*.sch] {
        if {![tschem::transistor_level $f]} { error "fixture [file tail $f] has no sky130_fd_pr device" }
        set m [tschem::measure $f]
        lassign [tschem::verdict $m] ok why
        if {$ok} { lappend missed "[tschem::summary $f $m] passes" } else { lappend seen "[file tail $f] rejected: $why" }
    }
    list [expr {[llength $seen] >= 2 && $missed eq ""}] \
        [expr {$missed eq "" ? [join $seen {; }] : [join $missed {; }]}]
}
