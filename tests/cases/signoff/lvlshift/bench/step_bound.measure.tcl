# planted bench step_bound.spice: measured as the real independent deck is
source [file join $zidal::root blocks lvlshift bench edge.measure.tcl]
