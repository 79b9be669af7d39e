* Probe list of the 8-bit line's post-layout benches (tests/t_probes.tcl runs flow/lvs.tcl with this
* folder as the block folder, so the pairing is tested whatever the real benches declare today):
* the 256 tap outputs (7 inside each of the 32 octaves, the octave outputs at the top) and XREF.
* Not a bench: flow/lvs.tcl reads only its PROBES line.
* PROBES: xo{0:31}.T{0:6} T{7:255:8} XREF
