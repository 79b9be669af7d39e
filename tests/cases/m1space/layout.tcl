# DRC gate case: two met1 bars 1.0 x 0.3 um at spacing ::P(space) um (met1.2 / m1.2 = 0.14).
if {![info exists ::P(space)]} { set ::P(space) 0.14 }
box 0um 0um 1um 0.3um; paint metal1
box 0um [expr {0.3 + $::P(space)}]um 1um [expr {0.6 + $::P(space)}]um; paint metal1
