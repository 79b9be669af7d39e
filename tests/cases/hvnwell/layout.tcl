# DRC gate case: two HV n-wells (each holds a contacted 5 V n-tap) at spacing
# ::P(space) um (Magic nwell.8: HV nwell to HV nwell >= 2.0; KLayout has only nwell.2a 1.27).
if {![info exists ::P(space)]} { set ::P(space) 2.0 }
proc well {x0} {
    box [expr {$x0-0.5}]um -0.5um [expr {$x0+0.91}]um 0.91um; paint nwell
    box ${x0}um 0um [expr {$x0+0.41}]um 0.41um; paint mvnsubdiff
    box [expr {$x0+0.12}]um 0.12um [expr {$x0+0.29}]um 0.29um; paint mvnsubdiffcont
    box [expr {$x0+0.04}]um 0.04um [expr {$x0+0.37}]um 0.37um; paint locali
}
well 0
well [expr {1.41 + $::P(space)}]
