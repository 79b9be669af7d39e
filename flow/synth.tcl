# flow/synth.tcl -- Yosys synthesis of the controller (blocks/ctrl/ctrl.v, top zidal_ctrl,
# default parameters) to sky130_fd_sc_hd cells; cell count, area, flops and leakage.
#   tclsh flow/synth.tcl <builddir> ?liberty_corner=tt_025C_1v80? ?no_synth=0? ?rtl=<file>? ?top=<module>?
# (a bare corner name is taken as liberty_corner; rtl= and top= exist for the planted cases
# of tests/t_ctrl.tcl).
#
# Mapping: dfflibmap + abc with the liberty of liberty_corner, never using the cells of the
# kit's DRC-exclusion list (libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells, read in
# place: the lpflow_* power-domain cells, probes, ...).  no_synth=1 also avoids the kit's
# no_synth.cells (OpenLane's synthesis list, which drops every _1 size: more area and leakage).
# Nothing else than sky130_fd_sc_hd__* cells of that liberty may be left: a foreign cell or an
# unmapped Yosys $-cell is an error naming it.
#
# Writes <builddir>/synth/: ctrl.syn.v, yosys.log, stat.txt, result.tsv with keys
#   cells       total cell count
#   area        um2, Yosys `stat -liberty` (liberty_corner)
#   flops       sequential cells (cells with an ff or latch group in the liberty)
#   leak_ss100  sum of cell_leakage_power from sky130_fd_sc_hd__ss_100C_1v60.lib, in uA at
#               that liberty's nom_voltage (1.60 V)
#   leak_tt     the same from sky130_fd_sc_hd__tt_025C_1v80.lib (1.80 V)
#   leak_unit_ss100, leak_unit_tt, vdd_ss100, vdd_tt: the leakage_power_unit and the
#               nom_voltage parsed from each liberty's header (the conversion used)
# All files are written under temporary names and renamed at the end; a failed run removes
# an older result.tsv, so a stale result is never read as this run's.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set usage "usage: tclsh flow/synth.tcl <builddir> ?liberty_corner=tt_025C_1v80? ?no_synth=0? ?rtl=<file>? ?top=<module>?"
if {[llength $argv] < 1} { zidal::die $usage }
set build [file normalize [lindex $argv 0]]
set opt [dict create liberty_corner tt_025C_1v80 no_synth 0 \
             rtl [file join $zidal::root blocks ctrl ctrl.v] top zidal_ctrl]
foreach a [lrange $argv 1 end] {
    if {[regexp {^([a-z_]+)=(.*)$} $a -> k v]} {
        if {![dict exists $opt $k]} { zidal::die "unknown argument '$k' ($usage)" }
        dict set opt $k $v
    } elseif {[regexp {^[a-z]+_[0-9n]+C_[0-9]v[0-9]+$} $a]} {
        dict set opt liberty_corner $a
    } else {
        zidal::die "argument '$a' is not key=value ($usage)"
    }
}
set rtl [file normalize [dict get $opt rtl]]
set top [dict get $opt top]
set corner [dict get $opt liberty_corner]
if {[dict get $opt no_synth] ni {0 1}} { zidal::die "no_synth=[dict get $opt no_synth] is not 0 or 1" }

# ---- the kit, the liberties, the RTL: each missing thing stops here, named ----
set kit [zidal::pdk_check]
set libdir [file join $kit libs.ref sky130_fd_sc_hd lib]
namespace eval synth {}
proc synth::lib {libdir c} { return [file join $libdir sky130_fd_sc_hd__$c.lib] }
set maplib [synth::lib $libdir $corner]
set leaklibs [dict create ss100 [synth::lib $libdir ss_100C_1v60] tt [synth::lib $libdir tt_025C_1v80]]
foreach l [list $maplib {*}[dict values $leaklibs]] {
    if {![file readable $l]} {
        zidal::die "liberty [file tail $l] not found in kit '$::env(PDK)' (no $l)"
    }
}
set dontuse {}
foreach f [expr {[dict get $opt no_synth] ? {drc_exclude.cells no_synth.cells} : {drc_exclude.cells}}] {
    set p [file join $kit libs.tech openlane sky130_fd_sc_hd $f]
    if {![file readable $p]} { zidal::die "kit '$::env(PDK)' has no cell list $p" }
    foreach c [split [zidal::read_file $p] \n] {
        set c [string trim $c]
        if {$c ne "" && [string index $c 0] ne "#" && $c ni $dontuse} { lappend dontuse $c }
    }
}
if {![file readable $rtl]} { zidal::die "RTL $rtl not found" }
if {[auto_execok yosys] eq ""} { zidal::die "yosys not found on PATH" }

# ---- liberty reading: per cell, cell_leakage_power and whether it is sequential ----
# Returns dict: unit (text), scale (W per unit), vdd (nom_voltage, V), cells {name {leak seq}}
proc synth::read_lib {file} {
    set f [open $file]
    set unit ""; set vdd ""; set cells {}; set cur ""; set leak ""; set seq 0
    while {[gets $f line] >= 0} {
        if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
            if {$cur ne ""} { dict set cells $cur [list $leak $seq] }
            set cur $name; set leak ""; set seq 0
        } elseif {$cur eq ""} {
            regexp {^\s*leakage_power_unit\s*:\s*"?([0-9.]+)\s*([munpf]?)W"?\s*;} $line -> num pfx
            if {[info exists num] && $unit eq ""} {
                set unit "$num${pfx}W"
                set scale [expr {$num * [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $pfx]}]
            }
            regexp {^\s*nom_voltage\s*:\s*([0-9.eE+-]+)\s*;} $line -> vdd
        } else {
            regexp {^\s*cell_leakage_power\s*:\s*([0-9.eE+-]+)\s*;} $line -> leak
            if {[regexp {^\s*(ff|latch|ff_bank|latch_bank|statetable)\s*\(} $line]} { set seq 1 }
        }
    }
    if {$cur ne ""} { dict set cells $cur [list $leak $seq] }
    close $f
    if {$unit eq ""} { zidal::die "[file tail $file]: no leakage_power_unit in its header" }
    if {$vdd eq ""}  { zidal::die "[file tail $file]: no nom_voltage in its header" }
    return [dict create unit $unit scale $scale vdd $vdd cells $cells]
}

# ---- Yosys ----
set out [file join $build synth]
file mkdir $out
set tmp [file join $out .tmp[pid]]
file delete -force $tmp
file mkdir $tmp
set du [join [lmap c $dontuse {list -dont_use $c}] " "]
set script [join [list \
    "read_slang [list $rtl] --top $top" \
    "hierarchy -check -top $top" \
    "synth -top $top -flatten" \
    "dfflibmap $du -liberty [list $maplib]" \
    "abc $du -liberty [list $maplib]" \
    "opt_clean -purge" \
    "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
    "opt_clean -purge" \
    "tee -q -o [list [file join $tmp stat.json]] stat -json -liberty [list $maplib]" \
    "tee -q -o [list [file join $tmp stat.txt]] stat -liberty [list $maplib]" \
    "write_verilog -noattr -noexpr [list [file join $tmp ctrl.syn.v]]" \
    ] "\n"]
zidal::write_file [file join $tmp synth.ys] "$script\n"
lassign [zidal::run_tool [file join $tmp yosys.log] yosys -q -l [file join $tmp yosys.log.full] \
             -s [file join $tmp synth.ys]] rc log
# keep the full log (-l) as yosys.log; the console part holds only warnings/errors
if {[file exists [file join $tmp yosys.log.full]]} {
    file rename -force [file join $tmp yosys.log.full] [file join $tmp yosys.log]
}
proc synth::fail {tmp out msg} {
    # keep the log for diagnosis, drop everything else, never leave an older result behind
    if {[file exists [file join $tmp yosys.log]]} {
        file rename -force [file join $tmp yosys.log] [file join $out yosys.log]
    }
    file delete -force $tmp [file join $out result.tsv]
    zidal::die $msg
}
if {$rc || ![file exists [file join $tmp stat.json]] || ![file exists [file join $tmp ctrl.syn.v]]} {
    set err [lsearch -inline -regexp [split $log \n] {ERROR}]
    if {$err eq ""} { set err "exit code $rc" }
    synth::fail $tmp $out "yosys failed on [file tail $rtl]: [string trim $err] (see $out/yosys.log)"
}

# ---- the netlist's cells ----
package require json
set st [json::json2dict [zidal::read_file [file join $tmp stat.json]]]
set mods [dict get $st modules]
if {[dict size $mods] != 1} {
    synth::fail $tmp $out "netlist is not flat: modules [join [dict keys $mods] {, }]"
}
set m [lindex [dict values $mods] 0]
set bytype [expr {[dict exists $m num_cells_by_type] ? [dict get $m num_cells_by_type] : {}}]
set ncells [dict get $m num_cells]
set area [dict get $m area]

set libs {}
dict for {k l} $leaklibs { dict set libs $k [synth::read_lib $l] }
set map [synth::read_lib $maplib]
set bad {}
dict for {type n} $bytype {
    if {![string match sky130_fd_sc_hd__* $type] || ![dict exists $map cells $type]} {
        lappend bad "$type (x$n)"
    }
}
if {$bad ne ""} {
    synth::fail $tmp $out "netlist of [file tail $rtl] has [llength $bad] cell type(s) that are not sky130_fd_sc_hd cells of [file tail $maplib]: [join $bad {, }]"
}
if {$ncells <= 0} { synth::fail $tmp $out "netlist of [file tail $rtl] has no cells" }

set flops 0
dict for {type n} $bytype {
    if {[lindex [dict get $map cells $type] 1]} { incr flops $n }
}
set res [dict create cells $ncells area [format %.3f $area] flops $flops]
set notes {}
foreach k {ss100 tt} {
    set l [dict get $libs $k]
    set sum 0.0
    dict for {type n} $bytype {
        if {![dict exists $l cells $type]} {
            synth::fail $tmp $out "cell $type not in [file tail [dict get $leaklibs $k]]"
        }
        set lk [lindex [dict get $l cells $type] 0]
        if {$lk eq ""} { synth::fail $tmp $out "cell $type has no cell_leakage_power in [file tail [dict get $leaklibs $k]]" }
        set sum [expr {$sum + $n * $lk}]
    }
    # power in the liberty's unit -> W -> A at nom_voltage -> uA
    set ua [expr {$sum * [dict get $l scale] / [dict get $l vdd] * 1e6}]
    dict set res leak_$k [format %.6g $ua]
    lappend notes "leak_$k: sum of cell_leakage_power [format %.6g $sum] x [dict get $l unit] (leakage_power_unit of [file tail [dict get $leaklibs $k]]) / [dict get $l vdd] V (nom_voltage) = [format %.6g $ua] uA"
}
foreach k {ss100 tt} {
    dict set res leak_unit_$k [dict get $libs $k unit]
    dict set res vdd_$k [dict get $libs $k vdd]
}
dict set res liberty_corner $corner
dict set res no_synth [dict get $opt no_synth]

# stat.txt: Yosys' table, then the leakage sums and their units
set stxt [zidal::read_file [file join $tmp stat.txt]]
append stxt "\nflops (cells with an ff/latch group in [file tail $maplib]): $flops\n"
append stxt [join $notes \n]\n
zidal::write_file [file join $tmp stat.txt] $stxt
zidal::write_result [file join $tmp result.tsv] $res

# ---- publish: rename into place, result.tsv last ----
foreach f {ctrl.syn.v yosys.log stat.txt result.tsv} {
    file rename -force [file join $tmp $f] [file join $out $f]
}
file delete -force $tmp
puts [format "OK   synth ctrl: %d cells (%d flops), %.1f um2, leakage %.4g uA at ss 100C" \
          $ncells $flops $area [dict get $res leak_ss100]]
