# DELIBERATE TEST BUG (tests/t_probes.tcl, probes.slice_label_swap_fails): swaps the top-level tap
# labels T1 and T2 of a COPY of the dcdl_slice layout.  Breaks the names of the outputs of taps 1 and 2
# (v(xdut.xw.t1) of the slice's delay and edge benches reads tap 2 and back); DRC and netgen's
# ordinary LVS stay clean.
#   tclsh tests/cases/probes/swap_slice_T1_T2.tcl <copy of build/dcdl_slice/layout>
source [file join [file dirname [info script]] swap_labels.tcl]
puts [swap_labels [file join [lindex $argv 0] dcdl_slice.mag] T1 T2]
