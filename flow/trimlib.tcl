# flow/trimlib.tcl -- one section of the kit's model library, trimmed to what a deck uses.
#   tclsh flow/trimlib.tcl <deck.spice> <out.lib.spice>     (by hand: writes <out>, prints the
#       .lib line that loads it in place of the deck's kit line)
#   sourced (flow/sim.tcl): trimlib::deck <deck text> <deck dir> <out.lib.spice>
#       -> {deck text with its kit .lib line pointing at <out>, one-line summary}
# The deck's line `.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice <section>` names the
# section (tt, ss_mm, ...).  The section's .include tree is read from the kit, in order, and
# written flattened into <out> as section <section>, keeping
#   - every statement outside a definition (.param, .option, ...) as it stands: the corner and
#     Monte Carlo switches (MC_MM_SWITCH=1 in the *_mm sections) and every global random draw
#     stay where they were, so mismatch and setseed/mc_source runs are unchanged;
#   - only the .subckt/.model definitions the deck reaches (its instances, through its own
#     subcircuits and the kit's), and of a kit FET's binned cards (<base>.<n>, copied into
#     every instance by ngspice) only the bins whose L/W range holds a geometry the deck
#     instances (ngspice's rule, lmin<=L<=lmax and wmin<=W/nf<=wmax within 1 nm, widened here:
#     a kept spare bin costs memory, never a different result).
# A device the section does not define, or a geometry no bin holds, is an error naming it.
# The output lives in the run folder and is never committed; the deck keeps the kit line.
source [file join [file dirname [info script]] common.tcl]

namespace eval trimlib {
    variable tol 2e-9   ;# metres: ngspice counts a bound in within 1e-9
}

# SPICE statements of a text: comment and blank lines dropped, "+" lines joined to their
# statement (ngspice does the same).  Each statement keeps its original lines.
proc trimlib::stmts {text} {
    set out {}; set cur ""
    foreach line [split $text \n] {
        set t [string trimleft $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} {
            if {$cur ne ""} { append cur \n $line }
            continue
        }
        if {$cur ne ""} { lappend out $cur }
        set cur [string trimright $line]
    }
    if {$cur ne ""} { lappend out $cur }
    return $out
}
# a statement as one lower-case line without "+", inline comments and blanks around "="
proc trimlib::flat {s} {
    set s [string tolower [regsub -all {\n\s*\+} $s " "]]
    regsub {\s[;$].*$} $s "" s
    regsub -all {\s*=\s*} $s = s
    return [string trim $s]
}
# word i of a flattened statement (blank-separated; a statement is not a Tcl list)
proc trimlib::word {f i} {
    if {$i == 0} { regexp {^\s*(\S*)} $f -> w; return $w }
    if {$i == 1} { regexp {^\s*\S*\s*(\S*)} $f -> w; return $w }
    lindex [regexp -all -inline {\S+} $f] $i
}
# tokens of an element line before its first parameter (name=value)
proc trimlib::head {f} {
    set toks {}
    foreach t [regexp -all -inline {\S+} $f] {
        if {[string first = $t] >= 0 || $t eq "params:"} break
        lappend toks $t
    }
    return $toks
}
# name=value pairs of a flattened line
proc trimlib::params {f} {
    set d {}
    foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} $f] { dict set d $k $v }
    return $d
}
# a SPICE number (0.42, 420000u, 1e+06u, {0.15}); "" if it is an expression
proc trimlib::num {v} {
    set v [string trim $v "{}'\""]
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$} $v -> x s]} { return "" }
    set mul [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 mil 25.4e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $s]]
    return [expr {double($x) * $mul}]
}
proc trimlib::resolve {dir path} {
    set path [string trim $path "\"'"]
    return [file normalize [file join $dir $path]]
}

# ---- the kit section: every item in order --------------------------------------------------
# items: list of dicts {kind keep|subckt|model, name, text, file; a subckt also body and fbody:
# its statements as written and flattened}
proc trimlib::kit_items {file} {
    if {![file readable $file]} { error "kit file $file not found" }
    set items {}
    set dir [file dirname $file]
    set depth 0; set cur {}
    foreach s [trimlib::stmts [zidal::read_file $file]] {
        set f [trimlib::flat $s]
        set kw [trimlib::word $f 0]
        if {$depth > 0} {
            dict append cur text \n $s
            dict lappend cur body $s
            dict lappend cur fbody $f
            if {$kw eq ".subckt"} { incr depth }
            if {$kw eq ".ends"} {
                incr depth -1
                if {$depth == 0} { lappend items $cur; set cur {} }
            }
            continue
        }
        switch -- $kw {
            .include - .inc {
                lappend items {*}[trimlib::kit_items [trimlib::resolve $dir [lindex [regexp -inline {^\S+\s+(.*)$} [string trim $s]] 1]]]
            }
            .subckt { set depth 1; set cur [dict create kind subckt name [trimlib::word $f 1] text $s file $file body {} fbody {}] }
            .model  { lappend items [dict create kind model name [trimlib::word $f 1] text $s file $file] }
            .lib - .endl - .if - .elseif - .else - .endif {
                error "$file: '$kw' inside a library section is not handled by flow/trimlib.tcl"
            }
            default { lappend items [dict create kind keep name "" text $s file $file] }
        }
    }
    if {$depth > 0} { error "$file: .subckt [dict get $cur name] has no .ends" }
    return $items
}
# the body of a kit section of the combined library, as items
proc trimlib::section {lib sec} {
    set text [zidal::read_file $lib]
    set body {}; set in 0
    foreach s [trimlib::stmts $text] {
        set f [trimlib::flat $s]
        if {!$in && [trimlib::word $f 0] eq ".lib" && [trimlib::word $f 1] eq [string tolower $sec]} { set in 1; continue }
        if {$in && [trimlib::word $f 0] eq ".endl"} { set in 0; break }
        if {$in} { lappend body $s }
    }
    if {$body eq ""} { error "no section '$sec' in $lib" }
    set items {}
    foreach s $body {
        set f [trimlib::flat $s]
        if {[trimlib::word $f 0] in {.include .inc}} {
            lappend items {*}[trimlib::kit_items [trimlib::resolve [file dirname $lib] [lindex [regexp -inline {^\S+\s+(.*)$} [string trim $s]] 1]]]
        } else {
            lappend items [dict create kind keep name "" text $s file $lib]
        }
    }
    return $items
}

# ---- the deck: its subcircuits and instances (the kit .lib line left out) -----------------
# returns dict: subckts {name -> list of flattened body statements}, top {flattened statements},
# scale values seen (.option scale)
proc trimlib::deck_read {text dir lib {acc {}}} {
    if {$acc eq ""} { set acc [dict create subckts {} top {} scale {}] }
    set stack {}; set inctl 0
    foreach s [trimlib::stmts $text] {
        set f [trimlib::flat $s]
        set kw [trimlib::word $f 0]
        if {$kw eq ".control"} { set inctl 1; continue }
        if {$inctl} { if {$kw eq ".endc"} { set inctl 0 }; continue }
        if {$kw in {.option .options} && [regexp {\mscale=(\S+)} $f -> sc]} { dict lappend acc scale [trimlib::num $sc] }
        switch -- $kw {
            .include - .inc {
                set p [trimlib::resolve $dir [lindex [regexp -inline {^\S+\s+(.*)$} [string trim $s]] 1]]
                if {![file readable $p]} { error "trimlib: the deck includes $p: not found" }
                set acc [trimlib::deck_read [zidal::read_file $p] [file dirname $p] $lib $acc]
                continue
            }
            .lib {
                if {[file normalize [string trim [lindex [regexp -all -inline {\S+} [string trim $s]] 1] "\"'"]] eq $lib} continue
                error "trimlib: deck line '[string trim $s]': only the kit's combined library is handled"
            }
            .subckt { lappend stack [trimlib::word $f 1]; set body([trimlib::word $f 1]) {}; continue }
            .ends {
                if {$stack ne ""} { dict set acc subckts [lindex $stack end] $body([lindex $stack end]) }
                set stack [lrange $stack 0 end-1]; continue
            }
            .end continue
        }
        if {$stack ne ""} { lappend body([lindex $stack end]) $f } else { dict lappend acc top $f }
    }
    return $acc
}

# ---- trim -------------------------------------------------------------------------------
# Writes the trimmed section to $out; returns {summary-line notes}.  Errors (unknown device,
# no bin) are raised as "trimlib: ..." messages naming the device.
proc trimlib::trim {decktext deckdir lib sec out} {
    variable tol
    set items [trimlib::section $lib $sec]
    # kit index: name -> item indices (subckts and models); binned model bases
    set def {}; set scale 1.0
    set i 0
    foreach it $items {
        set k [dict get $it kind]
        if {$k in {subckt model}} { dict lappend def [dict get $it name] $i }
        if {$k eq "model" && [regexp {^(.*)\.\d+$} [dict get $it name] -> base]} { dict lappend def $base $i }
        if {$k eq "keep"} {
            set f [trimlib::flat [dict get $it text]]
            if {[trimlib::word $f 0] in {.option .options} && [regexp {\mscale=(\S+)} $f -> sc]} { set scale [trimlib::num $sc] }
        }
        incr i
    }
    set d [trimlib::deck_read $decktext $deckdir $lib]
    foreach sc [dict get $d scale] { if {$sc ne ""} { set scale $sc } }
    set dsub [dict get $d subckts]
    set dmod {}   ;# the deck's own .model names
    foreach f [concat [dict get $d top] {*}[dict values $dsub]] { if {[trimlib::word $f 0] eq ".model"} { dict set dmod [trimlib::word $f 1] 1 } }

    # walk the deck from its top level: kit names reached and the geometries they are used at
    set need {}; set geo {}
    set todo [list "" ]; set done {}
    while {$todo ne ""} {
        set sc [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {[dict exists $done $sc]} continue
        dict set done $sc 1
        set body [expr {$sc eq "" ? [dict get $d top] : [dict get $dsub $sc]}]
        foreach f $body {
            set c [string index $f 0]
            if {$c eq "." || ![string is alpha $c]} continue
            # a plain R, C or L with its value (most of an extraction): names no model
            if {$c in {r c l} && [regexp {^\S+\s+\S+\s+\S+\s+[-+.0-9]} $f]} continue
            set h [trimlib::head $f]
            set at "instance [lindex $h 0][expr {$sc eq "" ? "" : " in subckt $sc"}]"
            # the device an element names: X its subckt (last token before the parameters),
            # M its model (6th token), D its model (4th); anything else may name a kit model
            switch -- $c {
                x { set dev [lindex $h end] }
                m { set dev [lindex $h 5] }
                d { set dev [lindex $h 3] }
                default { set dev "" }
            }
            if {$dev ne "" && ![dict exists $dsub $dev] && ![dict exists $dmod $dev] && ![dict exists $def $dev]} {
                error "trimlib: device '$dev' ($at) is not defined by the deck nor by section $sec of $lib"
            }
            foreach t [lrange $h 1 end] {
                if {[dict exists $dsub $t] && $c eq "x" && $t eq $dev} { lappend todo $t }
                if {[dict exists $def $t] && ![dict exists $dsub $t] && ![dict exists $dmod $t]} {
                    dict set need $t 1
                    if {$c eq "x" && $t eq $dev} {
                        set p [trimlib::params $f]
                        set g {}
                        foreach k {l w nf} { lappend g [expr {[dict exists $p $k] ? [dict get $p $k] : ""}] }
                        dict lappend geo $t [list $g $at]
                    } else { dict lappend geo $t * }   ;# no geometry known: every bin
                }
            }
        }
    }
    # the kit definitions those reach, to a fixed point (a kit subckt naming another kit item)
    set todo [dict keys $need]
    while {$todo ne ""} {
        set n [lindex $todo 0]; set todo [lrange $todo 1 end]
        foreach i [dict get $def $n] {
            set it [lindex $items $i]
            if {[dict get $it kind] ne "subckt"} continue
            set local {}   ;# its own models (and their bin bases)
            foreach f [dict get $it fbody] {
                if {[trimlib::word $f 0] ne ".model"} continue
                set m [trimlib::word $f 1]
                dict set local $m 1
                if {[regexp {^(.*)\.\d+$} $m -> b]} { dict set local $b 1 }
            }
            foreach f [dict get $it fbody] {
                if {![string is alpha [string index $f 0]]} continue
                foreach t [lrange [trimlib::head $f] 1 end] {
                    if {[dict exists $def $t] && ![dict exists $local $t] && ![dict exists $need $t]} {
                        dict set need $t 1; dict lappend geo $t *; lappend todo $t
                    }
                }
            }
        }
    }

    # write: every keep statement, every needed definition; inside a needed FET subckt whose
    # one M line bins on its own l/w/nf, only the bins its instances' geometries fall in
    set o "* Section $sec of $lib,\n* trimmed by flow/trimlib.tcl to the devices and bins the deck uses (generated at run time, never committed).\n"
    set notes {}
    set lines {}; set lastfile ""
    set nbin 0; set nall 0
    foreach it $items {
        set k [dict get $it kind]
        set name [dict get $it name]
        if {$k eq "model"} {
            set base $name; regexp {^(.*)\.\d+$} $name -> base
            if {![dict exists $need $name] && ![dict exists $need $base]} continue
        } elseif {$k eq "subckt" && ![dict exists $need $name]} continue
        if {[dict get $it file] ne $lastfile} { set lastfile [dict get $it file]; lappend lines "* from $lastfile" }
        if {$k ne "subckt"} { lappend lines [dict get $it text]; continue }
        lassign [trimlib::binfilter $it [dict get $geo $name] $scale] kept total text why
        if {$why ne ""} { error "trimlib: device '$name' $why" }
        if {$total > 0} {
            incr nbin $kept; incr nall $total
            lappend notes "$name: $kept of $total bins"
        }
        lappend lines $text
    }
    append o "* devices: [expr {$notes eq "" ? "none binned" : [join $notes {; }]}]\n"
    append o ".lib $sec\n[join $lines \n]\n.endl $sec\n"
    zidal::write_file $out $o
    return [list "section $sec trimmed: [llength [dict keys $need]] kit definitions, $nbin of $nall bins" $notes]
}

# one needed subckt, its binned cards filtered by the geometries {l w nf} (or "*": all bins);
# returns {kept total text why} (why: a geometry no bin holds)
proc trimlib::binfilter {it geos scale} {
    variable tol
    set body [dict get $it body]
    set fbody [dict get $it fbody]
    # the bases of its binned cards, and whether every element using one bins on {l}/{w}/{nf}
    set cards {}
    foreach s $body f $fbody {
        if {[trimlib::word $f 0] eq ".model" && [regexp {^(.*)\.\d+$} [trimlib::word $f 1] -> base]} {
            set r {}
            foreach k {lmin lmax wmin wmax} { lappend r [expr {[regexp "\\m$k=(\\S+)" $f -> v] ? [trimlib::num $v] : ""}] }
            dict lappend cards $base [list $s $r]
        }
    }
    if {$cards eq ""} { return [list 0 0 [dict get $it text] ""] }
    set plain 1
    foreach f $fbody {
        if {[string index $f 0] ne "m"} continue
        set p [trimlib::params $f]
        if {[dict exists $cards [lindex [trimlib::head $f] 5]] &&
            !([dict exists $p l] && [dict get $p l] eq "{l}" && [dict exists $p w] && [dict get $p w] eq "{w}" &&
              (![dict exists $p nf] || [dict get $p nf] eq "{nf}"))} { set plain 0 }
    }
    # the subckt's own defaults for l, w, nf (its .param line)
    set dflt {l 1 w 1 nf 1}
    foreach f $fbody {
        if {[trimlib::word $f 0] eq ".param"} { foreach k {l w nf} { set p [trimlib::params $f]; if {[dict exists $p $k]} { dict set dflt $k [dict get $p $k] } } }
    }
    set sizes {}
    foreach ga $geos {
        if {$ga eq "*"} { set plain 0; break }
        lassign $ga g at
        if {[dict exists $sizes $g]} continue
        lassign $g l w nf
        foreach k {l w nf} { if {[set $k] eq ""} { set $k [dict get $dflt $k] } }
        set L [trimlib::num $l]; set W [trimlib::num $w]; set NF [trimlib::num $nf]
        if {$L eq "" || $W eq "" || $NF eq "" || $NF <= 0} { set plain 0; break }
        dict set sizes $g [list [expr {$L*$scale}] [expr {$W*$scale}] [expr {$W/$NF*$scale}] "L=$l W=$w nf=$nf ($at)"]
    }
    set keep {}; set total 0
    dict for {base cs} $cards {
        incr total [llength $cs]
        foreach c $cs { if {!$plain} { dict set keep [lindex $c 0] 1 } }
        if {!$plain} continue
        foreach sz [dict values $sizes] {
            lassign $sz L W Wf label
            set hit 0
            foreach c $cs {
                lassign [lindex $c 1] lmin lmax wmin wmax
                if {$lmin eq "" || $lmax eq "" || $wmin eq "" || $wmax eq ""} { dict set keep [lindex $c 0] 1; set hit 1; continue }
                if {$L >= $lmin - $tol && $L <= $lmax + $tol &&
                    (($W >= $wmin - $tol && $W <= $wmax + $tol) || ($Wf >= $wmin - $tol && $Wf <= $wmax + $tol))} {
                    dict set keep [lindex $c 0] 1; set hit 1
                }
            }
            if {!$hit} { return [list 0 $total "" "at $label: no bin of its model $base in the kit holds that size"] }
        }
    }
    # rebuild the subckt from its statements, leaving out the cards not kept
    set out [list [lindex [trimlib::stmts [dict get $it text]] 0]]
    foreach s $body f $fbody {
        if {[trimlib::word $f 0] eq ".model" && [regexp {^(.*)\.\d+$} [trimlib::word $f 1] -> base] && [dict exists $cards $base] &&
            ![dict exists $keep $s]} continue
        lappend out $s
    }
    return [list [dict size $keep] $total [join $out \n] ""]
}

# The deck text with its kit .lib line turned to the trimmed library written to $out.
# Returns {decktext summary}; a deck without the kit line is returned as it is.
proc trimlib::deck {text deckdir out} {
    set kit [zidal::pdk_check]
    set lib [file join $kit libs.tech combined sky130.lib.spice]
    if {![regexp -line -nocase {^\s*\.lib\s+(\S+)\s+(\S+)\s*$} $text line path sec]} { return [list $text "no .lib line: deck unchanged"] }
    if {[file normalize [string trim $path "\"'"]] ne $lib} {
        error "trimlib: the deck's library $path is not the kit's $lib (PDK_ROOT/PDK)"
    }
    lassign [trimlib::trim $text $deckdir $lib $sec $out] summary
    set new "* models: section $sec of $lib, trimmed to the devices and bins used (flow/trimlib.tcl);\n* the full library line: [string trim $line]\n.lib $out $sec"
    set i [string first $line $text]
    return [list [string replace $text $i [expr {$i + [string length $line] - 1}] $new] $summary]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv deck out
    if {$deck eq "" || $out eq ""} { zidal::die "usage: tclsh flow/trimlib.tcl <deck.spice> <out.lib.spice>" }
    if {![file readable $deck]} { zidal::die "no deck $deck" }
    if {[catch {trimlib::deck [zidal::read_file $deck] [file dirname [file normalize $deck]] [file normalize $out]} res]} {
        puts "FAIL trimlib [file tail $deck]: [regsub {^trimlib: } $res {}]"
        exit 1
    }
    regexp -line {^\.lib \S+ \S+$} [lindex $res 0] use
    puts "OK   trimlib [file tail $deck]: [lindex $res 1]; the deck line to use: $use"
}
