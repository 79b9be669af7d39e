* A PROBES line with an unclosed range (tests/t_probes.tcl): flow/lvs.tcl must fail, naming it,
* since the pairing it asks for cannot be made.  Not a bench.
* PROBES: T{0:3
