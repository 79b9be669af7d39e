# flow/rtltest.tcl -- the controller's RTL unit benches.
#   tclsh flow/rtltest.tcl <builddir>
# Compiles each blocks/ctrl/tb/tb_*.v with blocks/ctrl/ctrl.v (iverilog -g2012, top = the
# file's name, include path blocks/ctrl/tb) and runs it (vvp, one thread) in its own folder
# <builddir>/rtltest/<tb>/ (compile.log, sim.log).  A bench reports "PASS <name>" or
# "FAIL <name>: why" lines; a bench that prints neither, prints a FAIL, fails to compile or
# stops with an error exit is a FAIL naming its log.  The benches bound themselves by cycle
# counts (a watchdog in each) and use fixed seeds; nothing here limits wall time.
# Prints one line per bench, then "OK   rtltest ctrl: ..." or "FAIL rtltest ctrl: ...";
# writes <builddir>/rtltest/result.tsv (bench -> pass/fail); exit 1 if any bench fails.
source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[llength $argv] != 1} { zidal::die "usage: tclsh flow/rtltest.tcl <builddir>" }
set out [file join [file normalize [lindex $argv 0]] rtltest]
set ctrl [file join $zidal::root blocks ctrl ctrl.v]
set tbdir [file join $zidal::root blocks ctrl tb]
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { zidal::die "$tool not found on PATH" }
}
if {![file readable $ctrl]} { zidal::die "no controller RTL $ctrl" }
set benches [lsort [glob -nocomplain -directory $tbdir tb_*.v]]
if {$benches eq ""} { zidal::die "no benches $tbdir/tb_*.v" }
file mkdir $out

set res {}; set nfail 0
foreach tb $benches {
    set name [file rootname [file tail $tb]]
    set dir [file join $out $name]
    file delete -force $dir
    file mkdir $dir
    set lines {}
    lassign [zidal::run_tool [file join $dir compile.log] iverilog -g2012 -Wall -I $tbdir \
                 -s $name -o [file join $dir sim.vvp] $ctrl $tb] crc clog
    if {$crc || ![file exists [file join $dir sim.vvp]]} {
        lappend lines "FAIL $name: does not compile (see [file join $dir compile.log])"
    } else {
        # vvp -n: a $stop ends the run instead of waiting for input
        set cwd [pwd]; cd $dir
        lassign [zidal::run_tool [file join $dir sim.log] vvp -n sim.vvp] src slog
        cd $cwd
        set pass 0; set fail 0
        foreach l [split $slog \n] {
            if {[regexp {^PASS \S+} $l]} { lappend lines $l; incr pass }
            if {[regexp {^FAIL \S+} $l]} { lappend lines $l; incr fail }
        }
        if {!$pass && !$fail} {
            lappend lines "FAIL $name: printed neither PASS nor FAIL (see [file join $dir sim.log])"
        } elseif {$src && !$fail} {
            lappend lines "FAIL $name: vvp exit code $src (see [file join $dir sim.log])"
        }
    }
    set bad [llength [lsearch -all -regexp $lines {^FAIL }]]
    foreach l $lines { puts $l }
    dict set res $name [expr {$bad ? "fail" : "pass"}]
    if {$bad} { incr nfail }
}
zidal::write_result [file join $out result.tsv] $res
set n [llength $benches]
if {$nfail} {
    puts "FAIL rtltest ctrl: $nfail of $n benches failed (logs in $out/<tb>/)"
    exit 1
}
puts "OK   rtltest ctrl: $n benches passed"
