# DELIBERATE TEST BUG (tests/t_probes.tcl, probes.oct_label_swap_fails): swaps the labels T2 and T3
# inside cell line_oct of a COPY of the dcdl layout.  Breaks the names of the tap-2 and tap-3 outputs
# of all 32 octaves (xo<k>.T2 / xo<k>.T3 name each other's net in the extraction), so a post-layout
# bench reading them measures the wrong taps; DRC and netgen's ordinary LVS stay clean.
#   tclsh tests/cases/probes/swap_oct_T2_T3.tcl <copy of build/dcdl/layout>
source [file join [file dirname [info script]] swap_labels.tcl]
puts [swap_labels [file join [lindex $argv 0] line_oct.mag] T2 T3]
