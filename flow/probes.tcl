# flow/probes.tcl -- the probed-net pairing of flow/lvs.tcl (sourced, never run).
#
# A bench reads internal nets of the extracted netlist by name (v(xdut.xw.xo3.t2)); in the
# extraction those names come from layout labels, and the ordinary LVS matches internal nets by
# topology only, so a label on the wrong net passes it.  Here each probe name (the schematic's
# hierarchical path joined with '.', see zidal::probes_expand) is proved to name, in the flat
# layout netlist named exactly as flow/pex.tcl names it, the net that LVS pairs with the
# schematic net of the same name:
#   layout side:    Magic flattens <b> into <b>_flat and extracts it as flow/pex.tcl does
#                   (same commands up to its plain ext2spice; no capacitors, no extresist), so
#                   every net carries the name the post-layout benches read;
#   schematic side: the LVS netlist (<b>.lvs.spice, kit cells from sky130_fd_sc_hd.spice)
#                   flattened here to the kit's devices, a net of instance path p named "p.net";
#   both:           every probe's net renamed to the same short port name on both sides
#                   (zidal_probe_<i>: netgen's pin table cuts names at 42 characters) and made a
#                   port of the top cell, then one flat netgen comparison.  Netgen pairs nets by
#                   topology and device properties, not by name; a port whose net pairs with a port
#                   of another name is a pin mismatch in its report.  A probe is "paired" only when
#                   the flat netlists match uniquely (no symmetry resolved by pin name: that would
#                   pair by the names themselves) and its port's row in the pin table holds its
#                   own port name on both sides.
# Every way the proof cannot be made (tool missing, no report, an unparsed pin row, a probe
# absent on a side, ambiguous in case) is a status other than "paired", i.e. an LVS error.
#
# Output: <lvs>/probes.tsv, tab-separated, first line exactly "probe<TAB>status", then one line
# per probe in the order declared: "<probe><TAB>paired" or "<probe><TAB><why not>" (the why holds
# no tab or newline).  probes::read_tsv is the strict reader (sim.tcl may use probes::unpaired).
namespace eval probes {}

# SPICE text -> list of lines, '+' continuations joined, comments and blank lines dropped.
proc probes::spice_lines {text} {
    set out {}
    foreach l [split [string map {"\r" ""} $text] \n] {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} {
            if {![llength $out]} { error "continuation line with nothing before it: $l" }
            lset out end "[lindex $out end] [string range $t 1 end]"
        } else { lappend out $t }
    }
    return $out
}

# Subcircuit definitions of SPICE files: dict cell -> {pins lines}.  A cell defined twice, an
# unclosed .subckt, a nested .subckt or an element other than an X call inside one is an error.
proc probes::read_cells {files} {
    set cells {}
    foreach f $files {
        if {![file readable $f]} { error "no netlist $f" }
        set cur ""
        foreach l [probes::spice_lines [zidal::read_file $f]] {
            set w [regexp -all -inline {\S+} $l]
            set k [string tolower [lindex $w 0]]
            if {$k eq ".subckt"} {
                if {$cur ne ""} { error "$f: .subckt [lindex $w 1] inside .subckt $cur" }
                set cur [lindex $w 1]
                if {[dict exists $cells $cur]} { error "$f: cell $cur defined twice" }
                set pins [lsearch -all -inline -not [lrange $w 2 end] *=*]
                set body {}
            } elseif {$k eq ".ends"} {
                if {$cur eq ""} { error "$f: .ends without .subckt" }
                dict set cells $cur [list $pins $body]
                set cur ""
            } elseif {$cur ne ""} {
                if {[string index $k 0] ne "x"} { error "$f: element kind not handled in $cur: $l" }
                lappend body $w
            } elseif {$k ni {.end .global} && [string index $k 0] ne "."} {
                error "$f: element outside any .subckt: $l"
            }
        }
        if {$cur ne ""} { error "$f: .subckt $cur not closed" }
    }
    return $cells
}

# The cell $top of $cells flattened to kit devices (calls of cells that are not defined and whose
# name starts sky130_fd_pr__).  Returns {pins lines}: lines are "X<path> <nets...> <model> <params>",
# a net inside instance path p named "p.<net>" (top nets keep their names), paths joined with '.'.
proc probes::flatten {cells top} {
    if {![dict exists $cells $top]} { error "no .subckt $top" }
    set pins [lindex [dict get $cells $top] 0]
    set map {}
    foreach p $pins { dict set map $p $p }
    set out {}
    probes::Expand $cells $top "" $map out
    return [list $pins $out]
}
proc probes::Expand {cells cell prefix map outvar} {
    upvar 1 $outvar out
    foreach w [lindex [dict get $cells $cell] 1] {
        set name [lindex $w 0]
        set params [lsearch -all -inline [lrange $w 1 end] *=*]
        set rest [lsearch -all -inline -not [lrange $w 1 end] *=*]
        set sub [lindex $rest end]
        set nets {}
        foreach n [lrange $rest 0 end-1] {
            lappend nets [expr {[dict exists $map $n] ? [dict get $map $n] : ($prefix eq "" ? $n : "$prefix.$n")}]
        }
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        if {[dict exists $cells $sub]} {
            if {[llength $params]} { error "instance $path of $sub has parameters ([join $params { }]): not handled" }
            set sp [lindex [dict get $cells $sub] 0]
            if {[llength $sp] != [llength $nets]} { error "instance $path: [llength $nets] nets, $sub has [llength $sp] pins" }
            set m {}
            foreach p $sp n $nets { dict set m $p $n }
            probes::Expand $cells $sub $path $m out
        } elseif {[string match sky130_fd_pr__* $sub]} {
            lappend out "X$path [join $nets { }] $sub [join $params { }]"
        } else {
            error "instance $path calls $sub, defined nowhere (not a kit device)"
        }
    }
}

# An X line with its nets renamed by dict map (the instance name, model and parameters untouched).
proc probes::Rename {line map} {
    set w [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $w 0]]} { return $line }
    set rest [lsearch -all -inline -not $w *=*]
    set nets [lmap n [lrange $rest 1 end-1] { expr {[dict exists $map $n] ? [dict get $map $n] : $n} }]
    join [concat [lindex $rest 0] $nets [lindex $rest end] [lsearch -all -inline $w *=*]] " "
}

# Net names of a flat SPICE .subckt text (X lines' nets and the .subckt pins).
proc probes::nets {lines} {
    set n {}
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        switch -glob -- [string tolower [lindex $w 0]] {
            x* { foreach t [lsearch -all -inline -not [lrange $w 1 end-1] *=*] { dict set n $t 1 } }
            .subckt { foreach t [lsearch -all -inline -not [lrange $w 2 end] *=*] { dict set n $t 1 } }
        }
    }
    return [dict keys $n]
}

# The Magic script of the layout side: flow/pex.tcl's commands up to its plain ext2spice, without
# capacitance (naming does not depend on it; measured: same net names as pex/<b>.nom.spice.cnet).
proc probes::magic_script {dir lay paths block out} {
    string map [list @DIR@ [list $dir] @LAY@ [list $lay] @B@ [list $block] @PATHS@ [list $paths] @OUT@ [list $out]] {
cd @DIR@
addpath @LAY@
foreach p @PATHS@ { addpath $p }
load @B@
flatten @B@_flat
load @B@_flat
select top cell
extract path .
extract no all
extract do local
extract style ngspice()
extract all
ext2spice lvs
ext2spice -o @OUT@
puts "ZIDAL done 1"
}
}

# Pair the probes of block $block.  lay: layout folder; sch: the LVS netlist; dir: work folder.
# Returns a dict: status (dict probe -> paired|why, in the order given), flat (netgen's verdict
# on the flat comparison: "match" or why not), seconds, devices {layout schematic}.
proc probes::pair {block builddir lay sch dir probes} {
    set t0 [clock milliseconds]
    set kit [zidal::kit]
    file delete -force $dir; file mkdir $dir
    set hd [file join $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set status {}
    foreach p $probes { dict set status $p "" }
    set res [dict create status {} flat "" seconds 0 devices {0 0}]
    # --- layout side: flat extraction named as flow/pex.tcl names it ---
    set lspice [file join $dir ${block}_flat.spice]
    lassign [zidal::magic_run $dir extract [probes::magic_script $dir $lay [zidal::magic_paths $builddir $block] \
        $block $lspice]] log marks
    if {![file exists $lspice] || [lsearch -index 0 $marks done] < 0} {
        return [probes::Fail $res $probes "the flat Magic extraction failed (see $dir/extract.log)" $t0]
    }
    set ll [probes::spice_lines [zidal::read_file $lspice]]
    set i [lsearch -regexp $ll "^\\.subckt\\s+${block}_flat\\s"]
    if {$i < 0} { return [probes::Fail $res $probes "no .subckt ${block}_flat in $lspice" $t0] }
    set lpins [lsearch -all -inline -not [lrange [regexp -all -inline {\S+} [lindex $ll $i]] 2 end] *=*]
    set lnets [probes::nets $ll]
    # --- schematic side: the LVS netlist flattened to kit devices ---
    if {[catch {probes::flatten [probes::read_cells [list $hd $sch]] $block} fl]} {
        return [probes::Fail $res $probes "the schematic could not be flattened: $fl" $t0]
    }
    lassign $fl spins slines
    set snets [probes::nets [concat [list ".subckt $block [join $spins { }]"] $slines]]
    # --- each probe on both sides: exactly one net of that name, compared without case as
    # ngspice reads names (the schematic's spelling must be the probe's) ---
    set lport {}; set sport {}
    set lk {}; foreach n $lnets { dict lappend lk [string tolower $n] $n }
    set sk {}; foreach n $snets { dict lappend sk [string tolower $n] $n }
    foreach p $probes {
        set k [string tolower $p]
        set lm [expr {[dict exists $lk $k] ? [dict get $lk $k] : {}}]
        set sm [expr {[dict exists $sk $k] ? [dict get $sk $k] : {}}]
        set why {}
        if {![llength $sm]} { lappend why "absent from the schematic" } \
        elseif {[llength $sm] > 1} { lappend why "ambiguous in the schematic (nets [join $sm {, }] differ only in case)" } \
        elseif {[lindex $sm 0] ne $p} { lappend why "the schematic's net is spelled [lindex $sm 0]" }
        if {![llength $lm]} { lappend why "absent from the layout (no net of that name in the flat extraction)" } \
        elseif {[llength $lm] > 1} { lappend why "ambiguous in the layout (nets [join $lm {, }] differ only in case)" }
        if {[llength $why]} { dict set status $p [join $why {; }]; continue }
        dict set lport $p [lindex $lm 0]
        dict set sport $p [lindex $sm 0]
    }
    # --- the two flat netlists, each probe's net renamed on both sides to one short port name
    # zidal_probe_<i> (netgen's pin table cuts names at 42 characters) and made a port ---
    set la {}; set sa {}; set back {}
    set i 0
    foreach p [dict keys $lport] {
        set al zidal_probe_[incr i]
        if {[dict exists $lk $al] || [dict exists $sk $al]} {
            return [probes::Fail $res $probes "a net is already named $al" $t0 $status]
        }
        dict set la [dict get $lport $p] $al
        dict set sa [dict get $sport $p] $al
        dict set back $al $p
    }
    set lpp [lmap n $lpins { expr {[dict exists $la $n] ? [dict get $la $n] : $n} }]
    set spp [lmap n $spins { expr {[dict exists $sa $n] ? [dict get $sa $n] : $n} }]
    foreach al [dict keys $back] {
        if {$al ni $lpp} { lappend lpp $al }
        if {$al ni $spp} { lappend spp $al }
    }
    set lt {}
    foreach l $ll {
        if {[regexp -nocase "^\\.subckt\\s+${block}_flat\\s" $l]} { set l ".subckt $block [join $lpp { }]" } \
        elseif {[regexp -nocase "^\\.ends" $l]} { set l ".ends $block" } \
        else { set l [probes::Rename $l $la] }
        lappend lt $l
    }
    set st [lmap l $slines { probes::Rename $l $sa }]
    set lfile [file join $dir layout.spice]
    set sfile [file join $dir schematic.spice]
    set names [join [lmap al [dict keys $back] { string cat "* $al = " [dict get $back $al] }] \n]
    zidal::write_file $lfile "* flat layout of $block named as flow/pex.tcl names it, probes made ports:\n$names\n[join $lt \n]\n"
    zidal::write_file $sfile "* flat schematic of $block ($sch), probes made ports:\n$names\n.subckt $block [join $spp { }]\n[join $st \n]\n.ends $block\n"
    dict set res devices [list [llength [lsearch -all -regexp $lt {^[Xx]}]] [llength $slines]]
    # --- netgen (kit setup), verdict from its report ---
    set rpt [file join $dir netgen.out]
    set setup [file join $kit libs.tech netgen $::env(PDK)_setup.tcl]
    zidal::write_file [file join $dir netgen.tcl] [string map [list @L@ [list $lfile] @S@ [list $sfile] \
        @B@ $block @SETUP@ [list $setup] @RPT@ [list $rpt]] {
set l [readnet spice @L@]
set s [readnet spice @S@]
lvs "$l @B@" "$s @B@" @SETUP@ @RPT@
quit
}]
    set ::env(HOME) [file join $dir .home]; file mkdir $::env(HOME)
    lassign [zidal::run_tool [file join $dir netgen.log] netgen -batch source [file join $dir netgen.tcl] < /dev/null] code nlog
    if {![file exists $rpt]} { return [probes::Fail $res $probes "netgen wrote no report (see $dir/netgen.log)" $t0 $status] }
    lassign [probes::verdict [zidal::read_file $rpt] $block] flat rows
    dict set res flat $flat
    dict for {al p} $back {
        set hit [lsearch -all -inline -index 0 -exact $rows $al]
        set hits [lsearch -all -inline -index 1 -exact $rows $al]
        if {$flat ne "match"} {
            dict set status $p "not proven: the flat comparison does not match ($flat)"
        } elseif {[llength $hit] != 1 || [llength $hits] != 1} {
            dict set status $p "not proven: its port $al is in [llength $hit] layout and [llength $hits] schematic row(s) of netgen's pin table"
        } else {
            set b [lindex $hit 0 1]
            if {$b eq $al} {
                dict set status $p paired
            } elseif {[dict exists $back $b]} {
                dict set status $p "on another net: the layout's $p pairs with schematic net [dict get $back $b]"
            } elseif {$b eq ""} {
                dict set status $p "on another net: the layout's $p pairs with no schematic port"
            } else {
                dict set status $p "on another net: the layout's $p pairs with schematic net $b"
            }
        }
    }
    dict set res status $status
    dict set res seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $res
}
proc probes::Fail {res probes why t0 {status {}}} {
    foreach p $probes {
        if {![dict exists $status $p] || [dict get $status $p] eq ""} { dict set status $p "not proven: $why" }
    }
    dict set res status $status
    dict set res flat $why
    dict set res seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $res
}

# netgen's report of a flat comparison of cell $block -> {verdict rows}.  verdict "match" when the
# top cell's netlists match uniquely (topology and properties: netgen's "Netlists match uniquely."
# or "Circuits match uniquely."), with no device or net count and no property mismatch; pin
# mismatches are not part of it (they are what the probes are judged by).  rows: {layout-pin
# schematic-pin} of the top cell's pin table (netgen prints circuit 1, the layout, on the left;
# "(no pin)" / "(no matching pin)" read as "").  An unparsed pin row fails the verdict.
proc probes::verdict {r block} {
    set why {}
    set i [string last "\nSubcircuit summary:" $r]
    set top [expr {$i >= 0 ? [string range $r $i end] : ""}]
    if {$top eq ""} { lappend why "no subcircuit summary in the report" }
    if {![regexp {(Netlists|Circuits) match uniquely\.} $top]} { lappend why "the flat netlists do not match uniquely" }
    if {[regexp -nocase -line {property errors|mismatch.*propert} $r]} { lappend why "property errors" }
    if {[regexp -line {^\s*Number of (devices|nets):.*Mismatch} $top]} { lappend why "device or net count differs" }
    # a pairing netgen made from the port names themselves proves nothing about them
    if {[regexp {Resolving symmetries by pin name} $top]} { lappend why "netgen resolved symmetries by pin name" }
    set rows {}
    # the top cell's pin table: after its summary, headed "Circuit 1: <b> |Circuit 2: <b>"
    set i [string first "\nSubcircuit pins:" $top]
    set head [lindex [split [string range $top $i+1 end] \n] 1]
    if {$i < 0 || ![regexp "^Circuit 1: [string map {. \\.} $block]\\s*\\|Circuit 2: [string map {. \\.} $block]\\s*$" $head]} {
        lappend why "no pin table of $block in the report"
    } else {
        set in 0
        foreach l [split [string range $top $i+1 end] \n] {
            if {[regexp {^-+\|-+$} [string trim $l]]} { set in 1; continue }
            if {!$in} continue
            if {[string trim $l] eq "" || [regexp {^-+$} [string trim $l]]} break
            if {![regexp {^([^|]*)\|([^|]*)$} $l -> a b]} { lappend why "unparsed pin row: $l"; continue }
            set a [string trim $a]; set b [string trim $b]
            regsub {\s*\*\*Mismatch\*\*$} $b {} b
            foreach v {a b} { if {[set $v] in {"(no pin)" "(no matching pin)"}} { set $v "" } }
            if {[regexp {\s} $a] || [regexp {\s} $b] || ($a eq "" && $b eq "")} { lappend why "unparsed pin row: $l"; continue }
            lappend rows [list $a $b]
        }
        if {![llength $rows]} { lappend why "empty pin table" }
    }
    return [list [expr {[llength $why] ? [join $why {, }] : "match"}] $rows]
}

# probes.tsv: write, and the strict reader.
proc probes::write_tsv {file status} {
    set t "probe\tstatus\n"
    dict for {p s} $status {
        set s [string map {"\t" " " "\n" " " "\r" " "} $s]
        if {$s eq ""} { set s "not proven" }
        append t "$p\t$s\n"
    }
    zidal::write_file $file $t
}
# dict probe -> status of a probes.tsv; an error when the file is missing, its first line is not
# exactly "probe<TAB>status", a line (read as bytes: CR-LF ends are garbling) has not exactly two
# tab-separated fields, a probe (no white space) and a non-empty status, or a probe appears twice.
proc probes::read_tsv {file} {
    if {![file readable $file]} { error "no $file (LVS of the block did not pair its probes)" }
    set f [open $file rb]; set t [read $f]; close $f   ;# bytes as written: a CR is garbling
    set lines [split $t \n]
    if {[lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
    if {[lindex $lines 0] ne "probe\tstatus"} { error "$file: first line is not \"probe<TAB>status\"" }
    set d {}
    set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        set c [split $l \t]
        if {[llength $c] != 2 || [lindex $c 0] eq "" || [lindex $c 1] eq "" || [regexp {\s} [lindex $c 0]]} {
            error "$file line $n: not \"<probe><TAB><status>\": $l"
        }
        if {[dict exists $d [lindex $c 0]]} { error "$file line $n: probe [lindex $c 0] twice" }
        dict set d {*}$c
    }
    return $d
}
# The probes of a list that probes.tsv does not record as paired: a list of "<probe>: <why>".
# A missing or garbled file gives one entry naming it.
proc probes::unpaired {file probes} {
    if {[catch {probes::read_tsv $file} d]} { return [list $d] }
    set out {}
    foreach p $probes {
        if {![dict exists $d $p]} { lappend out "$p: not in $file" } \
        elseif {[dict get $d $p] ne "paired"} { lappend out "$p: [dict get $d $p]" }
    }
    return $out
}
