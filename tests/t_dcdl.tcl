# The 8-bit line's schematic (blocks/dcdl): generated from blocks/dcdl/schgen.tcl + params.tcl, and
# its logic read back from the netlist xschem writes:
#   dcdl.schematic_fresh    the committed .sch/.sym are what the generator writes now
#   dcdl.selects_gray       for every CODE (Gray) the selector tree connects OUT to tap gray2bin(CODE),
#                           X_REF to IN through as many nodes as OUT, and the group enables run the
#                           selected group and the next one (no more: the current budget)
#   dcdl.enables_hazard_free every Gray bit reaches every group enable by one path only
#   dcdl.selects_gray_catches a netlist with two leaves swapped, and one with a stray enable, fail
namespace eval tdl {}

# the netlist of the schematic: the build's (make all) or a fresh one in the test build
proc tdl::netlist {} {
    set n [file join $::build dcdl netlist dcdl.spice]
    if {[file readable $n]} { return $n }
    set bd [file join $::tbuild dcdl_sch]
    lassign [t::sh tclsh flow/netlist.tcl blocks/dcdl $bd] rc out
    if {$rc} { error "netlist: $out" }
    return [file join $bd netlist dcdl.spice]
}
# flatten: a list of {cell inst {pin net ...}} for the leaf cells (line_tap/mux/muxr/fine, kit cells)
proc tdl::flatten {file} {
    set text [string map [list "\n+" " "] [zidal::read_file $file]]
    set subs {}; set cur ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set cur $name; dict set subs $cur [dict create pins [lsearch -all -inline -not -regexp $pins {=}] insts {}]; continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set cur ""; continue }
        if {$cur ne "" && [regexp -nocase {^(x\S+)\s+(.*)$} $line -> inst rest]} {
            set toks [lsearch -all -inline -not -regexp $rest {=}]
            dict with subs $cur { lappend insts [list $inst [lrange $toks 0 end-1] [lindex $toks end]] }
        }
    }
    set flat {}
    proc walk {subs cell map path} {
        upvar flat flat
        foreach i [dict get $subs $cell insts] {
            lassign $i inst nets c
            set mapped [lmap n $nets { expr {[dict exists $map $n] ? [dict get $map $n] : "$path$n"} }]
            if {$c in {line_tap line_mux line_muxr line_fine} || [string match sky130_fd_sc_hd__* $c]} {
                set pins [expr {[dict exists $subs $c] ? [dict get $subs $c pins] : [tdl::kitpins $c]}]
                set pm {}
                foreach p $pins n $mapped { dict set pm $p $n }
                lappend flat [list $c $path$inst $pm]
            } elseif {[dict exists $subs $c]} {
                set m {}
                foreach p [dict get $subs $c pins] n $mapped { dict set m $p $n }
                walk $subs $c $m "$path$inst."
            }
        }
    }
    set m {}
    foreach p [dict get $subs dcdl pins] { dict set m $p $p }
    walk $subs dcdl $m ""
    return $flat
}
proc tdl::kitpins {c} {
    set t [zidal::read_file [file join $::env(PDK_ROOT) $::env(PDK) libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    regexp -line "^\\.subckt $c (.*)$" $t -> p
    return $p
}
# the kit cells' logic (the ones the line uses)
proc tdl::eval_kit {c pm val} {
    set v [lmap p {A B B_N} { expr {[dict exists $pm $p] && [dict exists $val [dict get $pm $p]] ? [dict get $val [dict get $pm $p]] : ""} }]
    lassign $v a b bn
    switch -glob -- $c {
        *__buf_* { return [list X $a] }
        *__inv_* { return [list Y [expr {$a eq "" ? "" : !$a}]] }
        *__or2_* { return [list X [expr {$a eq "" || $b eq "" ? "" : ($a || $b)}]] }
        *__nor2b_* { return [list Y [expr {$a eq "" || $bn eq "" ? "" : !($a || !$bn)}]] }
    }
    error "kit cell $c has no logic model here"
}
# net values for one Gray code: CODE pins, the rails, then the kit cells until nothing changes
proc tdl::values {flat g} {
    set val [dict create VDD 1 VSS 0]
    for {set b 0} {$b < 8} {incr b} { dict set val CODE\[$b\] [expr {($g >> $b) & 1}] }
    for {set pass 0} {$pass < 20} {incr pass} {
        set changed 0
        foreach e $flat {
            lassign $e c inst pm
            if {![string match sky130_fd_sc_hd__* $c]} continue
            lassign [tdl::eval_kit $c $pm $val] op v
            if {$v eq ""} continue
            set n [dict get $pm $op]
            if {![dict exists $val $n] || [dict get $val $n] != $v} { dict set val $n $v; set changed 1 }
        }
        if {!$changed} break
    }
    return $val
}
proc tdl::gray2bin {g} { set b 0; while {$g} { set b [expr {$b ^ $g}]; set g [expr {$g >> 1}] }; return $b }
# {ok msg} of the selection and gating rules on a flattened netlist
proc tdl::check {flat} {
    # drivers: net -> element; the tap chain order from IN
    set drv {}; set tapA {}
    foreach e $flat {
        lassign $e c inst pm
        switch -- $c {
            line_tap { dict set drv [dict get $pm Y] $e; dict set tapA [dict get $pm A] $e }
            line_mux - line_muxr - line_fine { dict set drv [dict get $pm Y] $e }
        }
    }
    set idx {}; set n IN; set k 0
    while {[dict exists $tapA $n]} {
        set e [dict get $tapA $n]
        dict set idx [dict get [lindex $e 2] Y] $k
        set n [dict get [lindex $e 2] Y]; incr k
    }
    if {$k != 257} { return [list 0 "the tap chain from IN has $k taps (want 256 + the dummy)"] }
    set bad {}
    for {set g 0} {$g < 256} {incr g} {
        set val [tdl::values $flat $g]
        set want [tdl::gray2bin $g]
        foreach {start stop} {OUT tap XREF IN} {
            set n [dict get [lindex [dict get $drv $start] 2] A]
            set depth 0
            while {[dict exists $drv $n] && [lindex [dict get $drv $n] 0] in {line_mux line_muxr}} {
                set pm [lindex [dict get $drv $n] 2]
                set s [dict get $val [dict get $pm S]]; set sb [dict get $val [dict get $pm SB]]
                if {$s == $sb} { lappend bad "code $g: node [lindex [dict get $drv $n] 1] has S = SB"; break }
                set n [dict get $pm [expr {$s ? "B" : "A"}]]
                incr depth
            }
            if {$depth != 8} { lappend bad "code $g: $start passes $depth selector nodes (want 8)" }
            if {$stop eq "tap"} {
                if {![dict exists $idx $n] || [dict get $idx $n] != $want} {
                    lappend bad "code $g: OUT reaches [expr {[dict exists $idx $n] ? "tap [dict get $idx $n]" : $n}], want tap $want"
                }
            } elseif {$n ne "IN"} { lappend bad "code $g: XREF reaches $n, not IN" }
        }
        # enables: the first tap of group h runs iff (n >> 3) >= h - 1
        foreach e $flat {
            lassign $e c inst pm
            if {$c ne "line_tap" || [dict get $pm EN] eq "VDD"} continue
            set h [expr {[dict get $idx [dict get $pm Y]] / 8}]
            set v [dict get $val [dict get $pm EN]]
            if {$v != ((($want >> 3) >= $h - 1) ? 1 : 0)} { lappend bad "code $g: group $h enable $v" }
        }
        if {[llength $bad] > 4} break
    }
    if {$bad ne ""} { return [list 0 [join [lrange $bad 0 3] "; "]] }
    return [list 1 "256 codes: OUT at tap gray2bin(CODE), 8 nodes on both paths, enables = selected group + 1"]
}

set ::tests(dcdl.schematic_fresh) {
    set tmp [file join $::tbuild dcdl_schgen]
    file delete -force $tmp
    lassign [t::sh tclsh blocks/dcdl/schgen.tcl $tmp] rc out
    if {$rc} { error $out }
    set diff {}
    foreach f [t::files $tmp/*] {
        set c [file join $zidal::root blocks dcdl [file tail $f]]
        if {![file exists $c] || [zidal::read_file $c] ne [zidal::read_file $f]} { lappend diff [file tail $f] }
    }
    foreach f [concat [t::files blocks/dcdl/*.sch] [t::files blocks/dcdl/*.sym]] {
        if {![file exists [file join $tmp [file tail $f]]]} { lappend diff "[file tail $f] (not generated)" }
    }
    list [expr {$diff eq ""}] [expr {$diff eq "" ? "[llength [t::files $tmp/*]] files as generated" : "differ: [join $diff {, }]"}]
}
set ::tests(dcdl.selects_gray) { tdl::check [tdl::flatten [tdl::netlist]] }
set ::tests(dcdl.enables_hazard_free) {
    set flat [tdl::flatten [tdl::netlist]]
    # paths from each input to each enable through the kit cells (a DAG)
    set fanin {}
    foreach e $flat {
        lassign $e c inst pm
        if {![string match sky130_fd_sc_hd__* $c]} continue
        set o [expr {[dict exists $pm X] ? [dict get $pm X] : [dict get $pm Y]}]
        foreach p {A B B_N} { if {[dict exists $pm $p]} { dict lappend fanin $o [dict get $pm $p] } }
    }
    proc npaths {fanin net src} {
        if {$net eq $src} { return 1 }
        if {![dict exists $fanin $net]} { return 0 }
        set s 0
        foreach i [dict get $fanin $net] { incr s [npaths $fanin $i $src] }
        return $s
    }
    set bad {}; set n 0
    foreach e $flat {
        lassign $e c inst pm
        if {$c ne "line_tap" || [dict get $pm EN] eq "VDD"} continue
        incr n
        foreach b {3 4 5 6 7} {
            set p [npaths $fanin [dict get $pm EN] CODE\[$b\]]
            if {$p > 1} { lappend bad "[dict get $pm EN]: $p paths from CODE\[$b\]" }
        }
    }
    list [expr {$n == 30 && $bad eq ""}] [expr {$bad eq "" ? "$n group enables, one path from each Gray bit" : [join [lrange $bad 0 3] {; }]}]
}
set ::tests(dcdl.selects_gray_catches) {
    set flat [tdl::flatten [tdl::netlist]]
    # two leaves of one level-7 node swapped
    set i [lsearch -index 1 $flat xo3.xm7_1]
    set e [lindex $flat $i]; set pm [lindex $e 2]
    set a [dict get $pm A]; dict set pm A [dict get $pm B]; dict set pm B $a
    lassign [tdl::check [lreplace $flat $i $i [lreplace $e 2 2 $pm]]] ok1 m1
    # a group enable taken from the wrong group
    set j [lsearch -index 1 $flat xo5.xt0]
    set e [lindex $flat $j]; set pm [lindex $e 2]
    dict set pm EN GE4
    lassign [tdl::check [lreplace $flat $j $j [lreplace $e 2 2 $pm]]] ok2 m2
    list [expr {!$ok1 && !$ok2}] "leaves swapped: [expr {$ok1 ? {NOT caught} : $m1}] | wrong enable: [expr {$ok2 ? {NOT caught} : $m2}]"
}

# Issue 13: no bench is left out of a build any more, so the DEFER header and the FULL switch are
# gone everywhere.  git grep (tracked and new files) over Makefile, flow/, blocks/ and tests/ (this
# file excepted) must find no bench directive '* DEFER:', no FULL variable or switch (FULL ?=, full=,
# $(FULL)), no list of left-out benches of that kind or its reader (deferred.tsv, zidal::bench_defer,
# check::deferred; removing an older build's deferred.tsv is allowed) and no code line naming defer;
# words in prose (*.md, comment lines) are printed, not counted.  Planted lines first: each kind
# must be found, prose and this file must not.
# tdl::defer_scan: git grep -n output -> {found prose}; an unparsed line is an error
proc tdl::defer_scan {out} {
    set found {}; set prose {}
    foreach line [split [string trim $out] \n] {
        if {$line eq ""} continue
        if {![regexp {^([^:]+):(\d+):(.*)$} $line -> f n t]} { error "unparsed git grep line: $line" }
        if {$f eq "tests/t_dcdl.tcl"} continue
        set what ""
        # prose docs, and the removal of an older build's list
        if {[string match *.md $f] || [regexp {^\s*file delete [^;]*deferred\.tsv\]?\s*(;#.*)?$} $t]} { lappend prose "$f:$n"; continue }
        if {[regexp {^\s*\*\s*DEFER\s*:} $t]} { set what "bench directive" } \
        elseif {[regexp {DEFER\s*:} $t]} { set what "names the DEFER header" } \
        elseif {[regexp -nocase {\mfull\s*[?:+]?=|\$[({]full[)}]} $t]} { set what "FULL variable or switch" } \
        elseif {[regexp -nocase {deferred\.tsv|bench_defer|check::deferred} $t]} { set what "deferred list or its reader" } \
        elseif {![regexp {^\s*(#|\*|//)} $t]} { set what "code" }
        if {$what eq ""} { lappend prose "$f:$n"; continue }
        lappend found "$f:$n ($what): [string range [string trim $t] 0 80]"
    }
    list $found $prose
}
set ::tests(flow.no_defer) {
    set bad {}
    foreach {line want} {
        "blocks/x/bench/b.spice:3:* DEFER: hours"                1
        "Makefile:9:FULL     ?= 0"                               1
        "Makefile:30:\t@\$(TCLSH) flow/plan.tcl \$(BUILD) \$(FULL)" 1
        "flow/args.tcl:4:  full=1"                               1
        "flow/check.tcl:7:    check::deferred \$build"           1
        "flow/plan.tcl:5:set deferred {}"                        1
        "flow/x.tcl:3:set d [zidal::read_tsv [file join \$b deferred.tsv]]" 1
        "flow/plan.tcl:124:file delete [file join \$build deferred.tsv]" 0
        "flow/plan.tcl:5:# the bench was deferred once"          0
        "blocks/dcdl/README.md:52:was deferred (`* DEFER:`, `make FULL=1`)" 0
        "tests/t_dcdl.tcl:1:* DEFER: x"                          0
    } {
        lassign [tdl::defer_scan $line] found
        if {([llength $found] > 0) != $want} { lappend bad "planted '$line': [expr {$want ? "not found" : "counted"}]" }
    }
    lassign [t::sh git -C $zidal::root grep --untracked -n -i -E {defer|full *[?:+]?=|\$[({]full[)}]} \
                 -- Makefile flow blocks tests] rc out
    if {$rc > 1 || ($rc == 1 && [string trim $out] ne "")} { error "git grep failed (rc $rc): $out" }
    lassign [tdl::defer_scan $out] found prose
    list [expr {$found eq "" && $bad eq ""}] "[join $bad {; }][llength $found] found[expr {$found eq "" ? "" : ":\n    [join $found "\n    "]"}][expr {$prose eq "" ? "" : "\n  prose, not counted: [join $prose {, }]"}]"
}
