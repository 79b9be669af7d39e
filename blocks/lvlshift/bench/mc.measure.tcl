# Monte Carlo statistics (flow/mcstat.tcl): measure scripts call mcstat <key>.
mcstat dd
result mc_runs [dict get $results dd_n]
