# flow/mcreport.tcl <build> ?tag? -- print the Monte Carlo summary of every mc run folder
# (runs/mc/<corner>/<view>[-tag]/result.tsv): runs, mean, sigma, mean -/+ 3 sigma.
source [file join [file dirname [info script]] common.tcl]
lassign $argv build tag
puts "== Monte Carlo summary (mismatch, fixed seed)"
puts [format "%-11s %-6s %-4s %-6s %4s %10s %10s %10s %10s" block corner view figure runs mean sigma -3s +3s]
set n 0
foreach f [lsort [glob -nocomplain [file join $build * runs mc * * result.tsv]]] {
    set v [file tail [file dirname $f]]
    if {$tag eq "" ? [string match *-* $v] : $v ne "[lindex [split $v -] 0]-$tag"} continue
    set c [file tail [file dirname [file dirname $f]]]
    set b [file tail [file dirname [file dirname [file dirname [file dirname [file dirname $f]]]]]]
    set r [zidal::read_result $f]
    foreach k [lsort [dict keys $r *_mu]] {
        set fig [string range $k 0 end-3]
        puts [format "%-11s %-6s %-4s %-6s %4d %10.4g %10.4g %10.4g %10.4g" $b $c [lindex [split $v -] 0] $fig \
            [dict get $r ${fig}_n] [dict get $r ${fig}_mu] [dict get $r ${fig}_sigma] [dict get $r ${fig}_lo3s] [dict get $r ${fig}_hi3s]]
        incr n
    }
}
if {$n == 0} { puts "(no Monte Carlo results in $build)" }
