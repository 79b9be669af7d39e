* test bench for flow/gather.tcl (tests/t_line.tcl): two parts, never simulated here
* PINS: A Y
* PARTS: a b
.end
