# flow/args.tcl -- refuse a bad make command line before anything is written.
#   tclsh flow/args.tcl build=<dir> set=<set> ?nmc=<n>? ?n=<n>? ?jobs=<n>? ?need=results?
# The Makefile runs it while it reads itself (before any target): on a bad value it prints
# one line naming the value and what is allowed, exits 2, and make stops with that line.
# Writes nothing.  The allowed corner sets are the `set` column of spec/corners.tsv.
source [file join [file dirname [info script]] common.tcl]

proc refuse {msg} { puts $msg; exit 2 }

set opt [dict create build build set short nmc 30 n 200 jobs 1 need ""]
foreach a $argv {
    if {![regexp {^(\w+)=(.*)$} $a -> k v] || ![dict exists $opt $k]} {
        refuse "flow/args.tcl: bad argument '$a' (want [join [dict keys $opt] =,]=)"
    }
    dict set opt $k $v
}

# SET: one of the corner sets of the one corner list
set sets {}
foreach c [zidal::read_tsv [zidal::corner_file]] {
    if {[dict get $c set] ni $sets} { lappend sets [dict get $c set] }
}
set s [dict get $opt set]
if {$s ni $sets} { refuse "SET=$s is not a corner set (allowed: [join $sets {, }]; spec/corners.tsv)" }

# BUILD: make cannot name targets with blanks or : # % in them; a folder if it exists, and
# never the project itself (make clean removes BUILD)
set b [dict get $opt build]
if {[string trim $b] eq ""} { refuse "BUILD is empty (want a folder, default build)" }
if {[regexp {[\s:#%]} $b]} {
    refuse "BUILD=\"$b\": make cannot handle a space, ':', '#' or '%' in a target path (pick a folder without them)"
}
if {[file exists $b] && ![file isdirectory $b]} {
    refuse "BUILD=$b is an existing [file type $b], not a folder"
}
if {[string first "[string trimright [file normalize $b] /]/" $zidal::root/] == 0} {
    refuse "BUILD=$b is the project folder or holds it (make clean would remove the project)"
}

# counts
set nmc [dict get $opt nmc]
if {![string is integer -strict $nmc] || $nmc < 0 || $nmc == 1} {
    refuse "NMC=$nmc: want 0 (skip the Monte Carlo benches) or a run count >= 2"
}
set n [dict get $opt n]
if {![string is integer -strict $n] || $n < 2} { refuse "N=$n: want a Monte Carlo run count >= 2" }
set j [dict get $opt jobs]
if {![string is integer -strict $j] || $j < 1} { refuse "JOBS=$j: want a job count >= 1" }

# make check / make xcheck read results only: an empty or missing build has none
if {[dict get $opt need] eq "results"} {
    if {[glob -nocomplain -directory $b -- */*/result.tsv */*/*/result.tsv */runs/*/*/*/result.tsv] eq ""} {
        refuse "no results in BUILD=$b: run `make[expr {$b eq "build" ? "" : " BUILD=$b"}]` first (make check only reads results)"
    }
}
