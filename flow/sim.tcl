# flow/sim.tcl -- simulate one bench of one block at one corner and view.
#   tclsh flow/sim.tcl <blockdir> <builddir> bench=<name> corner=<c> view=sch|pex
#                      ?set=short|long? ?step=..? ?nmc=30? ?seed=1? ?freq=..? ?vddh=..? ?tag=..?
#                      ?phase=probe? ?part=<name>?
# Writes build/<b>/runs/<bench>/<corner>/<view>[-tag]/ : deck.spice, .spiceinit, dut.spice,
# run.info, sim.log and whatever the deck writes; then runs flow/measure.tcl there.
# Bench templates are blocks/<b>/bench/<bench>.spice with header directives:
#   * PINS: <pin order the bench instances the DUT with>   (mapped by name onto the netlist)
#   * CORNERS: short | <corner names>     * MC: 1 (mismatch section <model>_mm)
#   * STEP: <max step> <why>   (default 5p: the flow's step; every tran line takes it as @STEP@)
#   * PARTS: <names>   the simulation split into parts run in parallel (part=<name>): each its own
#       run folder .../<view>[-tag]/parts/<name>/ (no measure step there: it ends with a file
#       `done`); flow/gather.tcl joins them into the bench's folder and measures.  A Monte Carlo
#       bench's draws are shared out over its parts (@NMC@ the part's draws, @MC0@ the draws before
#       it, @SEED@ the seed + the part's index - 1).
#   * PROBES: <nets inside the DUT read by name>   (@PROBES@; a pex run needs each of them paired
#       by LVS with the schematic net of the same name: build/<b>/lvs/probes.tsv)
# A bench whose deck holds @STIM@ has a probe (zidal::bench_probe: its own bench/<bench>.probe.sp, or
# the one of the bench its '* PROBE:' line names) and a stimulus script bench/<bench>.stim.tcl:
# phase=probe runs the probe deck (nominal model) into runs/<bench>/<corner>/<view>/probe/ (never
# tagged), where it writes probe.txt (key TAB value); the bench's runs then source the stimulus
# script, whose proc stim::text {probe info part} returns a dict NAME -> text, each put in place of
# @NAME@ in the deck (STIM at least; it may write files into the run folder, e.g. the schedule its
# measure script checks).
# Each run records in run.info the netlist it included (zidal::netrecord), wall_s (seconds of its
# ngspice process: one thread, so about core-seconds) and sim_ns (simulated ns over its transients).
source [file join [file dirname [info script]] common.tcl]

namespace eval sim {}

lassign $argv blockdir builddir
if {$blockdir eq "" || $builddir eq ""} { zidal::die "usage: sim.tcl <blockdir> <builddir> bench=.. corner=.. view=sch|pex" }
set opt [dict create set short step "" nmc 30 seed 1 tag "" freq "" vddh "" phase run part ""]
foreach a [lrange $argv 2 end] {
    if {![regexp {^(\w+)=(.*)$} $a -> k v]} { zidal::die "bad argument '$a' (want key=value)" }
    dict set opt $k $v
}
foreach k {bench corner view} {
    if {![dict exists $opt $k]} { zidal::die "sim.tcl: $k= is required" }
}
set kit [zidal::pdk_check]
set blockdir [file normalize $blockdir]
set builddir [file normalize $builddir]
set block [file tail $blockdir]
set bench [dict get $opt bench]
set view  [dict get $opt view]
set phase [dict get $opt phase]
set part  [dict get $opt part]
if {$phase ni {run probe}} { zidal::die "phase=$phase (want run or probe)" }
set corner [lindex [zidal::corners [dict get $opt corner]] 0]
set tmpl [file join $blockdir bench $bench.spice]
if {![file readable $tmpl]} { zidal::die "no bench '$bench' for block $block ($tmpl)" }
set text [zidal::read_file $tmpl]
set what "$block/$bench[expr {$part ne "" ? "/$part" : ""}][expr {$phase eq "probe" ? "/probe" : ""}]"

# header directives
set pins [zidal::directive $text PINS]
if {$pins eq ""} { zidal::die "$tmpl has no '* PINS:' line" }
set mc [zidal::directive $text MC 0]
if {[catch {zidal::bench_parts $tmpl} parts]} { zidal::die $parts }
if {[catch {zidal::bench_step $tmpl} step]} { zidal::die $step }
if {[dict get $opt step] ne ""} { set step [dict get $opt step] }
if {[catch {zidal::bench_probes $tmpl} probes]} { zidal::die "$tmpl: $probes" }
if {$phase eq "probe"} {
    if {$part ne ""} { zidal::die "phase=probe takes no part" }
} elseif {$parts ne "" && $part ni $parts} {
    zidal::die "bench $bench runs in parts ([join $parts {, }]): part=[expr {$part eq "" ? "<missing>" : $part}] is not one"
} elseif {$parts eq "" && $part ne ""} {
    zidal::die "bench $bench has no parts (part=$part)"
}
set hasstim [string match *@STIM@* $text]
if {[catch {zidal::bench_probe $tmpl} pb]} { zidal::die $pb }
set probedeck [expr {$pb eq "" ? "" : [file join $blockdir bench $pb.probe.sp]}]
set stimtcl [file join $blockdir bench $bench.stim.tcl]
if {$hasstim && ($probedeck eq "" || ![file readable $stimtcl])} {
    zidal::die "$tmpl holds @STIM@: it needs a probe deck (bench/$bench.probe.sp or '* PROBE: <bench>') and bench/$bench.stim.tcl"
}
if {$phase eq "probe"} {
    if {$pb ne $bench} { zidal::die "bench $bench has no probe deck of its own (bench/$bench.probe.sp)" }
    set text [zidal::read_file $probedeck]
}

# conditions: the bench's points come from spec/conditions.tsv; an explicit point outside
# the brief's range is refused.
set cond {}
foreach r [zidal::read_tsv [file join $zidal::root spec conditions.tsv]] {
    if {[dict get $r set] in [list all [dict get $opt set]]} {
        dict set cond [dict get $r name] [dict get $r values]
    }
}
foreach {k range unit} {freq freq_range Hz vddh vddh_range V} {
    if {[dict get $opt $k] ne ""} { dict set cond $k [dict get $opt $k] }
    lassign [dict get $cond $range] lo hi
    foreach v [dict get $cond $k] {
        if {![string is double -strict $v] || $v < $lo*0.999999 || $v > $hi*1.000001} {
            zidal::die "$k=$v $unit is outside the brief's range $lo..$hi $unit (spec/conditions.tsv $range)"
        }
    }
}

# DUT netlist of the view; pex uses the RC style paired with the corner
set rc [dict get $corner rc]
switch -- $view {
    sch { set net [file join $builddir netlist $block.spice] }
    pex { set net [file join $builddir pex $block.$rc.spice] }
    default { zidal::die "unknown view '$view' (sch or pex)" }
}
if {![file readable $net]} { zidal::die "no $view netlist $net (run the netlist/pex step first)" }

# A net read by name on the extracted view must be the schematic net of that name: LVS pairs
# each probe (flow/lvs.tcl, build/<b>/lvs/probes.tsv) or the run does not start.
if {$view eq "pex" && $probes ne ""} {
    source [file join $zidal::root flow probes.tcl]
    set bad [probes::unpaired [file join $builddir lvs probes.tsv] $probes]
    if {$bad ne ""} { zidal::fail sim $what "[dict get $corner name]/pex: probed net(s) not shown paired by LVS: [join [lrange $bad 0 4] {; }]" }
    # and each is a node of the extracted netlist the run includes (ngspice reads names without case)
    set nodes {}
    foreach l [split [string map [list "\n+" " "] [zidal::read_file $net]] \n] {
        if {[string index $l 0] in {R r C c X x}} { foreach w [lrange [split $l " "] 1 end] { dict set nodes [string tolower $w] 1 } }
    }
    set absent [lmap p $probes { expr {[dict exists $nodes [string tolower $p]] ? [continue] : $p} }]
    if {$absent ne ""} { zidal::fail sim $what "[dict get $corner name]/pex: probed net(s) not a node of $net: [join [lrange $absent 0 5] {, }]" }
}

# run folder: one per run, cleaned first so no stale output is ever measured
set base [file join $builddir runs $bench [dict get $corner name] $view]
if {[dict get $opt tag] ne "" && $phase ne "probe"} { append base -[dict get $opt tag] }
set run $base
if {$phase eq "probe"} { set run [file join $base probe] } elseif {$part ne ""} { set run [file join $base parts $part] }
# the probe a stimulus reads: the probe bench's, untagged (nominal: one per corner and view)
set probedir [expr {$pb eq "" ? "" : [file join $builddir runs $pb [dict get $corner name] $view probe]}]
# (a whole run keeps its folder's probe/ and parts/: other runs own them)
if {$run eq $base} {
    foreach f [glob -nocomplain -directory $run * .*] {
        if {[file tail $f] ni {. .. probe parts}} { file delete -force $f }
    }
} else { file delete -force $run }
file mkdir $run

# pin-ordered wrapper: the bench's pin order mapped by name onto the netlist's ports
set ports {}
set ntext [string map [list "\n+" " "] [zidal::read_file $net]]
if {![regexp -nocase -line "^\\.subckt\\s+$block\\s+(.*)$" $ntext -> ports]} {
    zidal::die "$net has no .subckt $block"
}
set ports [lsearch -all -inline -not -regexp $ports {=}]
set upins [string toupper $pins]
set map {}
foreach p $ports {
    set i [lsearch -exact $upins [string toupper $p]]
    if {$i < 0} { zidal::die "$view netlist port '$p' of $block is not among the bench pins ($pins)" }
    lappend map [lindex $pins $i]
}
foreach p $pins {
    if {[lsearch -exact [string toupper $ports] [string toupper $p]] < 0} {
        zidal::die "bench pin '$p' missing from the $view netlist of $block (ports: $ports)"
    }
}
# bus bits (CODE[1]) become plain node names (CODE_1_) on the wrapper's side
proc sim::flat {names} { join [lmap p $names {string map {[ _ ] _} $p}] " " }
set w ".include $net\n.subckt dut [sim::flat $pins]\nXw [sim::flat $map] $block\n.ends dut\n"
zidal::write_file [file join $run dut.spice] $w

# Monte Carlo: the mismatch section; a bench in parts shares its draws out over them.  The probe
# runs on the nominal section (it sizes the stimulus, never a figure).
set model [dict get $corner model]
if {$mc && $phase ne "probe"} { set model ${model}_mm }
set nmc [dict get $opt nmc]; set mc0 0; set seed [dict get $opt seed]
if {$part ne ""} {
    set np [llength $parts]; set ip [lsearch -exact $parts $part]
    if {$mc} {
        if {![string is integer -strict $nmc] || $nmc < $np} { zidal::die "nmc=$nmc: fewer draws than the $np parts of $bench" }
        set mc0 [expr {$nmc * $ip / $np}]
        set nmc [expr {$nmc * ($ip + 1) / $np - $mc0}]
        set seed [expr {$seed + $ip}]
    }
}
set sc [file join $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set subst [list \
    @KIT@ $kit @MODEL@ $model @TEMP@ [dict get $corner temp] @VDD@ [dict get $corner vdd] \
    @VDDH@ [dict get $corner vddh] @DUT@ [file join $run dut.spice] @SC@ $sc \
    @STEP@ $step @FREQS@ [dict get $cond freq] @VDDHS@ [dict get $cond vddh] \
    @FPOWER@ [dict get $cond fpower] @TRIN@ [dict get $cond tr_in] @CLOAD@ [dict get $cond cload] @RSRC@ [dict get $cond rsrc] \
    @NMC@ $nmc @MC0@ $mc0 @SEED@ $seed @PART@ [expr {$part eq "" ? "all" : $part}] \
    @PROBES@ [string tolower [join $probes " "]]]
# every other condition row is a placeholder too: @<NAME>@ (a:b expands to the integers a..b)
dict for {k v} $cond {
    set vals {}
    foreach x $v {
        if {[regexp {^(\d+):(\d+)$} $x -> a b]} { for {set i $a} {$i <= $b} {incr i} { lappend vals $i } } else { lappend vals $x }
    }
    lappend subst @[string toupper $k]@ $vals
}
set info [dict create block $block blockdir $blockdir \
    bench $bench corner [dict get $corner name] view $view model $model \
    temp [dict get $corner temp] vdd [dict get $corner vdd] vddh [dict get $corner vddh] \
    rc $rc netlist $net step $step freqs [dict get $cond freq] \
    vddhs [dict get $cond vddh] fpower [dict get $cond fpower] nmc $nmc mc0 $mc0 seed $seed \
    part $part phase $phase set [dict get $opt set]]

# What the run simulates, for the checkers: every tran line takes its max step from the flow
# (@STEP@), and the netlist the DUT wrapper includes is fingerprinted into run.info
# (zidal::netrecord; flow/check.tcl and flow/xcheck.tcl hold it against the view's record).
foreach t [list $text {*}[expr {$phase ne "probe" && $probedeck ne "" ? [list [zidal::read_file $probedeck]] : {}}]] {
    foreach ts [zidal::tran_steps $t] {
        if {[lindex $ts 1] ne "@STEP@"} { zidal::die "$tmpl: '[lindex $ts 0]' does not take its max step from the flow (@STEP@)" }
    }
}

# the stimulus from the probe's results (a bench with @STIM@)
set stimtext ""
if {$hasstim && $phase ne "probe"} {
    set pf [file join $probedir probe.txt]
    if {![file readable $pf]} { zidal::fail sim $what "[dict get $corner name]/$view: no probe results $pf (run phase=probe first)" }
    set probe {}
    foreach line [split [zidal::read_file $pf] \n] {
        if {[string trim $line] eq ""} continue
        lassign [split $line \t] k v
        set v [string trim $v]
        if {![string is double -strict $v]} { zidal::fail sim $what "$pf: '$k' has no value ('$v'): see [file dirname $pf]/sim.log" }
        dict set probe [string trim $k] $v
    }
    set pwd [pwd]; cd $run
    namespace eval stim {}
    if {[catch {source $stimtcl; stim::text $probe $info $part} stimtext]} {
        cd $pwd
        zidal::fail sim $what "[dict get $corner name]/$view: [file tail $stimtcl]: $stimtext"
    }
    cd $pwd
}
if {$hasstim && $phase ne "probe"} {
    if {[catch {dict size $stimtext}] || ![dict exists $stimtext STIM]} { zidal::fail sim $what "[file tail $stimtcl]: stim::text gave no STIM" }
    dict for {k v} $stimtext {
        if {![regexp {^[A-Z][A-Z0-9]*$} $k] || [lsearch -exact $subst @$k@] >= 0} { zidal::fail sim $what "[file tail $stimtcl]: placeholder name '$k' (want a new upper-case name)" }
        lappend subst @$k@ $v
    }
}
set deck [string map $subst $text]
if {[regexp {@[A-Z0-9]+@} $deck m]} { zidal::die "$tmpl: unknown placeholder $m" }
# the simulated time, for the cost table: after every tran line the run adds its end time
# (declared before the first analysis, so it outlives each analysis' plot)
set deck [regsub -nocase -line {^\.control\s*$} $deck ".control\nlet zidal_simns = 0"]
set deck [regsub -all -nocase -line {^(\s*tran\s.*)$} $deck \
    "\\1\nlet zidal_simns = zidal_simns + time\[length(time)-1\]*1e9\necho \"\$\\&zidal_simns\" > sim_ns.txt"]
# models: the kit's .lib line turned to that section trimmed to the devices and bins the deck
# uses (flow/trimlib.tcl, written into the run folder; identical results, less memory and load
# time); models=full runs the kit line as written.  bypass=1 adds .options bypass=1 (faster, but
# it moved delays by up to 0.5 ps and a transient leakage by 0.4 uA: never for the flow's figures).
if {![dict exists $opt models] || [dict get $opt models] ne "full"} {
    source [file join $zidal::root flow trimlib.tcl]
    if {[catch {trimlib::deck $deck $run [file join $run models.lib.spice]} res]} {
        zidal::fail sim $what "[dict get $corner name]/$view: $res"
    }
    set deck [lindex $res 0]
}
if {[dict exists $opt bypass] && [dict get $opt bypass] eq "1"} {
    regsub -line {^\.lib\s.*$} $deck "&\n.options bypass=1" deck
}
zidal::write_file [file join $run deck.spice] $deck
# .spiceinit from the kit's combined/spinit, one thread per run
zidal::write_file [file join $run .spiceinit] \
    "[zidal::read_file [file join $kit libs.tech combined spinit]]\nset num_threads=1\n"
zidal::write_result [file join $run run.info] $info
regexp -line {^\.include\s+(\S+)} [zidal::read_file [file join $run dut.spice]] -> inc
zidal::write_result [file join $run run.info] [dict merge [zidal::read_result [file join $run run.info]] \
    [dict create netlist $inc] [zidal::netrecord $inc]]

cd $run
set t0 [clock milliseconds]
catch {exec ngspice -b deck.spice >& sim.log}   ;# verdict from the log and the measures
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set simns 0
if {[file readable sim_ns.txt]} { set simns [string trim [zidal::read_file sim_ns.txt]] }
if {![string is double -strict $simns]} { set simns 0 }
zidal::write_result run.info [dict merge [zidal::read_result run.info] [dict create wall_s $wall sim_ns $simns]]
set log [zidal::read_file sim.log]
# ngspice exits 0 on many failures: read the log for the fatal ones; missing measures
# are caught by the measure step
foreach pat {{timestep too small} {simulation\(s\) aborted} {Could not find} {unknown subckt} {cannot open}} {
    if {[regexp -nocase -line "^.*$pat.*$" $log line]} {
        zidal::fail sim $what "[dict get $corner name]/$view: ngspice: [string trim $line] (see $run/sim.log)"
    }
}
if {![regexp -line {^ngspice-\S+ done} $log] && ![regexp {ngspice.*done} $log]} {
    zidal::fail sim $what "[dict get $corner name]/$view: ngspice did not finish (see $run/sim.log)"
}
# a probe or a part: its own table must be there; measured with the bench (probe: by the stimulus)
if {$phase eq "probe" || $part ne ""} {
    set f [expr {$phase eq "probe" ? "probe.txt" : "meas.txt"}]
    if {![file readable $f] || [string trim [zidal::read_file $f]] eq ""} {
        zidal::fail sim $what "[dict get $corner name]/$view: the deck wrote no $f (see $run/sim.log)"
    }
    zidal::write_file done ""
    zidal::ok sim $what "[dict get $corner name]/$view ([format %.0f $wall] s, $simns ns)"
    exit 0
}
if {[catch {exec tclsh [file join $zidal::root flow measure.tcl] $run} msg]} {
    puts $msg
    zidal::fail sim $what "[dict get $corner name]/$view: measure failed"
}
zidal::ok sim $what "[dict get $corner name]/$view ([format %.0f $wall] s, $simns ns)"
