* Probes of the slice with two that the extracted netlist does not hold (tests/t_probes.tcl):
* TD, the dummy tap's output, is a net of the schematic that the layout leaves unlabelled (the flat
* extraction names it xd.Y), and T9 is a net of neither.  Both must be LVS errors; T0..T3 pair.
* Not a bench: flow/lvs.tcl reads only its PROBES line.
* PROBES: T{0:3} TD T9
