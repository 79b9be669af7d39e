# flow/layout.tcl gate case: ::P(draw)=1 paints one met1 box, 0 draws nothing (an
# empty cell must FAIL); ::P(raise)=1 then raises a Tcl error (must FAIL too).
foreach {k v} {draw 1 raise 0} { if {![info exists ::P($k)]} { set ::P($k) $v } }
if {$::P(draw)}  { box 0um 0um 1um 1um; paint metal1 }
if {$::P(raise)} { error "deliberate error from the layout script" }
