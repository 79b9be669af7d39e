# flow/common.tcl -- shared helpers for every flow script (sourced, never run).
# One place for: project root, kit check, table reading, run folders, tool calls.
namespace eval zidal {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Stop at once, naming the kit, when PDK_ROOT/PDK do not point at an installed kit.
proc zidal::pdk_check {} {
    global env
    set pdk [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        zidal::die "PDK_ROOT is not set: kit '$pdk' cannot be found (set PDK_ROOT to the folder holding $pdk)"
    }
    set dir [file join $env(PDK_ROOT) $pdk]
    if {![file isdirectory [file join $dir libs.tech]]} {
        zidal::die "kit '$pdk' not found: no $dir/libs.tech (PDK=$pdk, PDK_ROOT=$env(PDK_ROOT))"
    }
    set env(PDK) $pdk
    return $dir
}
proc zidal::kit {} { return [zidal::pdk_check] }

proc zidal::die {msg} {
    puts stderr "ERROR: $msg"
    exit 2
}

# Read a tab-separated table with a header line; '#' lines and blank lines are skipped.
# Returns a list of dicts keyed by the header names.
proc zidal::read_tsv {file} {
    if {![file readable $file]} { zidal::die "table $file not found" }
    set f [open $file]; set rows {}; set hdr {}
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        set cells [split $line "\t"]
        if {$hdr eq ""} { set hdr $cells; continue }
        if {[llength $cells] > [llength $hdr]} {
            close $f; zidal::die "$file: row has more cells than the header: $line"
        }
        set d {}
        foreach h $hdr c $cells { dict set d $h [string trim $c] }
        lappend rows $d
    }
    close $f
    return $rows
}

proc zidal::spec_file {}    { return [file join $zidal::root spec spec.tsv] }
proc zidal::corner_file {}  { return [file join $zidal::root spec corners.tsv] }
proc zidal::unmet_file {}   { return [file join $zidal::root spec unmet.tsv] }

# Corners of a set ("short" = CI form, "long" = make long) or named explicitly.
# An unknown corner name is an error that lists the known ones.
proc zidal::corners {{names ""} {set short}} {
    set all [zidal::read_tsv [zidal::corner_file]]
    if {$names eq ""} {
        set out {}
        foreach c $all {
            if {$set eq "long" || [dict get $c set] eq $set} { lappend out $c }
        }
        return $out
    }
    set out {}
    foreach n $names {
        set hit {}
        foreach c $all { if {[dict get $c name] eq $n} { set hit $c } }
        if {$hit eq ""} {
            set known {}; foreach c $all { lappend known [dict get $c name] }
            zidal::die "unknown corner '$n' (known: [join $known {, }])"
        }
        lappend out $hit
    }
    return $out
}

# A bench header directive ("* KEY: value") of a bench template or deck text, or the default.
# The one reader of the headers (PINS, CORNERS, MC) for sim, plan, mc and the tests.
proc zidal::directive {text key {default ""}} {
    if {[regexp -line "^\\*\\s*$key:\\s*(.*)$" $text -> v]} { return [string trim $v] }
    return $default
}
# Is a bench template a Monte Carlo bench ("* MC: 1")?
proc zidal::bench_mc {tmpl} { expr {[zidal::directive [zidal::read_file $tmpl] MC 0] eq "1"} }
# The parts a bench's simulation is split into ("* PARTS: a b ...", run in parallel, one run
# folder each, gathered into the bench's run folder by flow/gather.tcl), or "" for one run.
proc zidal::bench_parts {tmpl} {
    set p [zidal::directive [zidal::read_file $tmpl] PARTS]
    foreach x $p {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $x]} { error "$tmpl: part name '$x' (want a letter, then letters, digits, _)" }
    }
    if {[llength [lsort -unique $p]] != [llength $p]} { error "$tmpl: a part named twice in '* PARTS: $p'" }
    return $p
}
# The probe of a bench: a short deck bench/<pb>.probe.sp run first (flow/sim.tcl phase=probe, into
# runs/<pb>/<corner>/<view>/probe/), whose table the bench's stimulus script (bench/<bench>.stim.tcl)
# turns into the deck's @STIM@ placeholders.  <pb> is the bench itself when it has such a deck, or the
# bench its "* PROBE: <pb>" line names (one probe run serves every bench of a corner and view).
# Returns <pb>, or "" for a bench without one.
proc zidal::bench_probe {tmpl} {
    set pb [zidal::directive [zidal::read_file $tmpl] PROBE]
    if {$pb eq "" && [file exists [file rootname $tmpl].probe.sp]} { set pb [file rootname [file tail $tmpl]] }
    if {$pb ne "" && ![file exists [file join [file dirname $tmpl] $pb.probe.sp]]} {
        error "$tmpl: no probe deck [file join [file dirname $tmpl] $pb.probe.sp]"
    }
    return $pb
}
# The views a bench runs on at a corner of a set: every view the block has (sch, and pex with a
# layout), unless its "* VIEWS: <views> <why>" line narrows the CI form (set short): each word a view
# (sch, pex) run at every corner of the bench, or view@c1,c2 run at those corners only; the long set
# and make mc always run every view.  Returns {views why} for the corner.
proc zidal::bench_views {tmpl haslayout set {corner ""}} {
    set all [expr {$haslayout ? {sch pex} : {sch}}]
    set d [zidal::directive [zidal::read_file $tmpl] VIEWS]
    if {$d eq "" || $set eq "long"} { return [list $all ""] }
    set v {}; set why $d; set n 0
    foreach w $d {
        if {![regexp {^(sch|pex)(?:@([a-z0-9_,]+))?$} $w -> view cs]} break
        if {$view ni $all} { error "$tmpl: view $view: block has no such view" }
        if {$cs eq "" || $corner eq "" || $corner in [split $cs ,]} { if {$view ni $v} { lappend v $view } }
        set why [string trimleft [string range $why [string length $w] end]]
        incr n
    }
    if {$n == 0 || $why eq ""} { error "$tmpl: '* VIEWS: $d' (want the views, then why)" }
    return [list $v $why]
}
# The max step a bench runs at: "* STEP: <value> <why>" (its first word), else the flow's 5p.
proc zidal::bench_step {tmpl} {
    set s [lindex [zidal::directive [zidal::read_file $tmpl] STEP 5p] 0]
    if {![regexp {^[0-9.]+(e-?[0-9]+)?[pfn]?$} $s]} { error "$tmpl: '* STEP: $s' is not a time" }
    return $s
}

# Corners a bench template runs at: its "* CORNERS:" line, "short" (or no line) meaning
# the corner set asked for.
proc zidal::bench_corners {tmpl {set short}} {
    set cs [zidal::directive [zidal::read_file $tmpl] CORNERS short]
    set rows [expr {$cs eq "short" ? [zidal::corners "" $set] : [zidal::corners $cs]}]
    return [lmap c $rows {dict get $c name}]
}

# Mean and sample standard deviation (n-1) of a list of numbers: the one Monte Carlo statistic of
# the flow (flow/mcstat.tcl, flow/behmeasure.tcl, flow/mc.tcl).
proc zidal::meansd {vals} {
    set n [llength $vals]
    set mu [expr {[tcl::mathop::+ {*}$vals] / double($n)}]
    set ss 0.0; foreach x $vals { set ss [expr {$ss + ($x - $mu)**2}] }
    list $mu [expr {$n > 1 ? sqrt($ss / ($n - 1)) : 0.0}]
}

# Write a file atomically: a reader never sees it half-written.
proc zidal::write_file {file text} {
    file mkdir [file dirname $file]
    set tmp $file.tmp[pid]
    set f [open $tmp w]; puts -nonewline $f $text; close $f
    file rename -force $tmp $file
}
proc zidal::read_file {file} {
    set f [open $file]; set t [read $f]; close $f; return $t
}

# Results are written as "key<TAB>value" lines (result.tsv) that checkers read.
proc zidal::write_result {file dict} {
    set t "key\tvalue\n"
    dict for {k v} $dict { append t "$k\t$v\n" }
    zidal::write_file $file $t
}
proc zidal::read_result {file} {
    set d {}
    foreach r [zidal::read_tsv $file] { dict set d [dict get $r key] [dict get $r value] }
    return $d
}

# Run a tool, output to a log; returns the log text.  The exit code is recorded
# but never taken as a verdict on its own (callers parse the log / reports).
proc zidal::run_tool {log args} {
    file mkdir [file dirname $log]
    set rc [catch {exec {*}$args >& $log} msg opts]
    set text [expr {[file exists $log] ? [zidal::read_file $log] : ""}]
    return [list $rc $text]
}

proc zidal::magic_cmd {} {
    set kit [zidal::kit]
    return [list magic -dnull -noconsole -rcfile [file join $kit libs.tech magic $::env(PDK).magicrc]]
}

proc zidal::ok {step block {msg ""}}   { puts "OK   $step $block $msg" }
proc zidal::fail {step block msg} {
    puts "FAIL $step $block: $msg"
    exit 1
}

# ---- step helpers shared by the sign-off scripts (flow/<step>.tcl) ----

# Parse "<blockdir> <builddir> ?key=value ...?" for step $step.  Returns a dict:
# block (last component of blockdir), blockdir, builddir, stepdir, params (dict).
# A bad command line is a FAIL of the step (exit 1), not a Tcl trace.
proc zidal::step_args {step argv} {
    if {[llength $argv] < 2} {
        puts "FAIL $step ?: usage: tclsh flow/$step.tcl <blockdir> <builddir> ?key=value ...?"
        exit 1
    }
    set bdir [file normalize [lindex $argv 0]]
    set block [file tail $bdir]
    set build [file normalize [lindex $argv 1]]
    if {![file isdirectory $bdir]} { zidal::fail $step $block "no block folder $bdir" }
    set params {}
    foreach kv [lrange $argv 2 end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $kv -> k v]} {
            zidal::fail $step $block "argument '$kv' is not key=value"
        }
        dict set params $k $v
    }
    zidal::pdk_check
    return [dict create block $block blockdir $bdir builddir $build \
                stepdir [file join $build $step] params $params]
}

# Magic search path for a block: the layout folders of the blocks it uses
# (blocks/<b>/uses; <builddir>/../<child>/layout, so a parent can getcell a child) and
# the kit's sky130_fd_sc_hd mag folder.  Nothing else: a stray sibling folder never
# supplies a cell.
proc zidal::magic_paths {builddir block} {
    set paths {}
    set uses [file join $zidal::root blocks $block uses]
    if {[file readable $uses]} {
        foreach c [string trim [zidal::read_file $uses]] {
            lappend paths [file normalize [file join $builddir .. $c layout]]
        }
    }
    lappend paths [file join [zidal::kit] libs.ref sky130_fd_sc_hd mag]
    return $paths
}

# Run a generated Magic Tcl script (text) in folder $dir, no console, stdin empty.
# The script reports through stdout lines "ZIDAL <key> <value>"; returns
# {log-text marks-dict-list} where marks is a list of {key value} pairs.
# Magic runs repeatable: its extraction orders nets, and extresist splits them, by hash tables
# keyed on heap addresses, so the same layout extracted twice gave netlists with different R
# networks (the 8-bit line: select-line settling 0.25 ns apart, code delays up to 10 ps at ss),
# depending on the paths, the environment and which other Magic run held a file lock.
# It therefore runs with address randomization off (setarch -R), in $dir, on the script's name
# alone, with a fixed environment (the kit's variables, HOME .home, a fixed PATH): its heap then
# holds the same strings at the same places whatever the path of the clone (a script that names
# files by relative paths, as flow/pex.tcl does, extracts the same netlist from any folder).
proc zidal::magic_run {dir name text} {
    file mkdir $dir
    file mkdir [file join $dir .home]   ;# empty private HOME: no ~/.magicrc etc.
    # no file locks: a cell another Magic run has locked is opened read-only, and that other path
    # through Magic's code leaves another heap (three extractions of one layout run in parallel)
    zidal::write_file [file join $dir $name.tcl] "locking disable\n$text\nquit -noprompt\n"
    set here [pwd]
    cd $dir
    set rc [catch {zidal::run_tool $name.log env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=.home \
                       PDK_ROOT=$::env(PDK_ROOT) PDK=$::env(PDK) \
                       setarch [exec uname -m] -R {*}[zidal::magic_cmd] $name.tcl < /dev/null} res]
    cd $here
    if {$rc} { error "magic run in $dir: $res" }
    lassign $res rc log
    set marks {}
    foreach line [split $log \n] {
        if {[regexp {^ZIDAL (\S+) (.*)$} $line -> k v]} { lappend marks [list $k $v] }
    }
    return [list $log $marks]
}

# ---- what a run simulated (tests/t_signoff.tcl) ----

# The fingerprint of a netlist file: element counts by first letter (net_R resistors, net_C
# capacitors, net_M MOS written as M lines, net_X subcircuit calls: the kit's devices and cells)
# of its lines, continuation lines (+) joined, and net_sum, the CRC-32 of its bytes ("crc32:<hex>",
# never read as a number).  One
# function for every record: the extraction's (flow/pex.tcl, pex/<rc>/result.tsv), the schematic
# netlist's (flow/netlist.tcl, netlist/result.tsv) and the netlist each run's DUT wrapper included
# (flow/sim.tcl, run.info).
proc zidal::netrecord {file} {
    set f [open $file rb]; set data [read $f]; close $f
    set n [dict create R 0 C 0 M 0 X 0]
    foreach l [split [string map {"\n+" " "} $data] \n] {
        set c [string toupper [string index $l 0]]
        if {[dict exists $n $c]} { dict incr n $c }
    }
    set out {}
    dict for {k v} $n { dict set out net_$k $v }
    dict set out net_sum [format crc32:%08x [zlib crc32 $data]]
    return $out
}

# The record a run of <build>/<block> at <corner> on <view> must match: the file holding it
# (pex: the extraction of the corner's RC style; sch: the netlist step's result).
proc zidal::netref {build block corner view} {
    switch -- $view {
        pex { file join $build $block pex [dict get [lindex [zidal::corners $corner] 0] rc] result.tsv }
        sch { file join $build $block netlist result.tsv }
        default { return "" }
    }
}

# Is the netlist a run included (its run.info net_* keys, written by flow/sim.tcl) the one its view
# stands for?  Returns "" when it is, else why not.  Every key of the reference record must be in
# the run's with the same value.
proc zidal::netlist_mismatch {build block corner view runinfo} {
    set ref [zidal::netref $build $block $corner $view]
    if {$ref eq ""} { return "" }
    if {![file readable $runinfo]} { return "no $runinfo: not a flow/sim.tcl run" }
    set got [zidal::read_result $runinfo]
    if {![dict exists $got net_sum]} { return "$runinfo records no netlist counts (a run older than the record: simulate it again)" }
    if {![file readable $ref]} { return "no reference record $ref for the $view view" }
    set want [zidal::read_result $ref]
    set keys [lsearch -all -inline -glob [dict keys $want] net_*]
    if {"net_sum" ni $keys} { return "$ref records no netlist counts (run its step again)" }
    set diff {}
    foreach k $keys {
        set g none
        if {[dict exists $got $k]} { set g [dict get $got $k] }
        if {$g ne [dict get $want $k]} { lappend diff "[string range $k 4 end] [dict get $want $k] -> $g" }
    }
    if {$diff eq ""} { return "" }
    set what [expr {$view eq "pex" ? "the extracted netlist" : "the schematic netlist"}]
    set inc ?
    if {[dict exists $got netlist]} { set inc [dict get $got netlist] }
    return "the run included $inc, not $what recorded in $ref ([join $diff {, }])"
}

# The max step of every transient analysis of a bench deck (a `tran` line of .control or a .tran
# card; `meas tran` is not one): a list of {line maxstep}, maxstep "" when the line gives none.
# flow/sim.tcl refuses a bench whose max step is not the flow's @STEP@.
proc zidal::tran_steps {text} {
    set out {}
    foreach l [split [string map {"\n+" " "} $text] \n] {
        if {![regexp -nocase {^\s*\.?tran\s+(.*)$} $l -> rest]} continue
        set w [regexp -all -inline {\S+} [lindex [split $rest ";"] 0]]
        set w [lsearch -all -inline -not -nocase $w uic]
        lappend out [list [string trim $l] [lindex $w 3]]
    }
    return $out
}

# ---- probed nets (issue 13: flow/lvs.tcl pairs them, flow/probes.tcl) ----

# The probe names of a "* PROBES:" value: words separated by white space, each a net path joined
# with '.' in the schematic's case; an integer range {a:b} or {a:b:step} (a <= b, step >= 1, no
# leading zeros) expands to a, a+step, ... <= b, several in one word expand to their cartesian
# product (the leftmost varies slowest): xo{0:1}.T{0:1} -> xo0.T0 xo0.T1 xo1.T0 xo1.T1.  A repeated
# name is kept once, in its first place.  A brace that is not part of such a range is an error.
proc zidal::probes_expand {words} {
    set out {}
    foreach w [regexp -all -inline {\S+} $words] {
        set names [list ""]
        set rest $w
        while {$rest ne ""} {
            if {[regexp {^([^{}]+)(.*)$} $rest -> lit rest]} {
                set names [lmap n $names { string cat $n $lit }]
                continue
            }
            if {![regexp {^\{(0|[1-9][0-9]*):(0|[1-9][0-9]*)(?::([1-9][0-9]*))?\}(.*)$} $rest -> a b s rest]} {
                error "malformed probe range in '$w' (want {a:b} or {a:b:step}, integers without leading zeros)"
            }
            if {$s eq ""} { set s 1 }
            if {$a > $b} { error "empty probe range in '$w': $a > $b" }
            if {($b - $a) / $s + 1 > 100000 / [llength $names]} { error "probe range in '$w' expands to more than 100000 names" }
            set vals {}
            for {set i $a} {$i <= $b} {incr i $s} { lappend vals $i }
            set names [concat {*}[lmap n $names { lmap v $vals { string cat $n $v } }]]
        }
        foreach n $names { if {$n ni $out} { lappend out $n } }
    }
    return $out
}
# The expanded probes of a bench template's "* PROBES:" line ("" when it has none); two PROBES
# lines (the reader would take only the first) or a malformed range are an error.
proc zidal::bench_probes {tmpl} {
    set t [zidal::read_file $tmpl]
    if {[regexp -all -line {^\*\s*PROBES:} $t] > 1} { error "$tmpl: more than one PROBES line" }
    if {[catch {zidal::probes_expand [zidal::directive $t PROBES]} r]} { error "$tmpl: $r" }
    return $r
}
