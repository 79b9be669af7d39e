# Monte Carlo statistics (flow/mcstat.tcl): measure scripts call mcstat <key>.
mcstat dd
