# tests/run.tcl -- the CI form (make test): the whole flow at the short corner set, then
# every test.  Each test prints PASS/FAIL <name>; the last line is "N passed, N failed".
#   tclsh tests/run.tcl ?only=<glob>?   (only= runs the matching tests, without make all)
set here [file dirname [file normalize [info script]]]
source [file join $here .. flow common.tcl]
source [file join $here .. flow check.tcl]
source [file join $here .. flow xcheck.tcl]
zidal::pdk_check
cd $zidal::root
set ::build [file join $zidal::root build]
set ::tbuild [file join $::build tests]
set ::passed 0; set ::failed 0
set ::only "*"
foreach a $argv { regexp {^only=(.*)$} $a -> ::only }

namespace eval t {}
proc t::report {name ok {msg ""}} {
    if {$ok} { incr ::passed; puts "PASS $name[expr {$msg ne "" ? "  ($msg)" : ""}]" } \
    else     { incr ::failed; puts "FAIL $name: $msg" }
}
# run a test body; an error in it is a failure, never a silent skip
proc t::test {name body} {
    if {![string match $::only $name]} return
    # each body runs in its own scope (apply), so tests never share a variable by accident
    if {[catch {apply [list {} $body]} res]} { t::report $name 0 $res; return }
    lassign $res ok msg
    t::report $name $ok $msg
}
# run a command, return {exit-code output}
proc t::sh {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    regsub {\n?child process exited abnormally$} $out {} out
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $code]} { set code 1 }
        return [list $code $out]
    }
    return [list 0 $out]
}
proc t::files {glob} { lsort [glob -nocomplain $glob] }

foreach f [lsort [glob [file join $here t_*.tcl]]] { source $f }

if {$::only eq "*"} {
    puts "== make all (SET=short, JOBS=[expr {[info exists ::env(JOBS)] ? $::env(JOBS) : [exec nproc]}])"
    set rc [catch {exec make --no-print-directory all >@stdout 2>@stderr}]
    t::report "make all: spec table, sign-off and independent checks" [expr {!$rc}] "see the table above"
}
foreach name [lsort [array names ::tests]] { t::test $name $::tests($name) }
puts "$::passed passed, $::failed failed"
exit [expr {$::failed ? 1 : 0}]
