# DELIBERATE TEST BUG (tests/t_probes.tcl, probes.top_label_swap_fails): swaps the top-level hop
# labels T15 and T23 of a COPY of the dcdl layout.  Breaks the names of the outputs of octaves 1 and 2
# (T15 names the net of T23 and back), so a post-layout bench reading them measures the wrong taps;
# DRC and netgen's ordinary LVS stay clean.
#   tclsh tests/cases/probes/swap_dcdl_T15_T23.tcl <copy of build/dcdl/layout>
source [file join [file dirname [info script]] swap_labels.tcl]
puts [swap_labels [file join [lindex $argv 0] dcdl.mag] T15 T23]
