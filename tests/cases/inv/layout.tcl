# Test inverter (flow gate cases, not a design): nfet+pfet, taps, li wiring, in µm.
# ::P(wn), ::P(wp) widths; ::P(open)=1 cuts the out strap (both halves keep label
# "out"); ::P(short)=1 bridges in to out.
foreach {k v} {wn 0.42 wp 0.84 open 0 short 0} { if {![info exists ::P($k)]} { set ::P($k) $v } }
proc r {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
proc pin {name x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; label $name center locali; port make }
set wn $::P(wn); set wp $::P(wp); set yp 1.5; set yt [expr {$yp + $wp}]
r nwell -0.18 [expr {$yp-0.21}] 1.63 [expr {$yt+0.18}]
# nfet, p-tap, vss strap
r psubdiff 0 -0.03 0.35 0.38;      r psubdiffcont 0.09 0.09 0.26 0.26
r ndiff 0.62 0 1.45 $wn;       r ndiffc 0.68 0.06 0.85 0.23;  r ndiffc 1.22 0.06 1.39 0.23
r locali 0.01 0.01 0.93 0.34
# pfet, n-tap, vdd strap
r nsubdiff 0 [expr {$yp-0.03}] 0.35 [expr {$yp+0.38}]; r nsubdiffcont 0.09 [expr {$yp+0.09}] 0.26 [expr {$yp+0.26}]
r pdiff 0.62 $yp 1.45 $yt;     r pdiffc 0.68 [expr {$yp+0.06}] 0.85 [expr {$yp+0.23}]
r pdiffc 1.22 [expr {$yp+0.06}] 1.39 [expr {$yp+0.23}]
r locali 0.01 [expr {$yp+0.01}] 0.93 [expr {$yp+0.34}]
# gate and its contact
r poly 0.96 -0.13 1.11 [expr {$yt+0.13}]
r poly 0.55 0.75 1.11 1.08;    r polycont 0.63 0.83 0.80 1.00
r locali 0.55 0.82 0.88 1.01
# output strap (drain to drain)
r locali 1.22 -0.02 1.39 [expr {$yp+0.31}]
if {$::P(open)}  { box 1.22um 0.8um 1.39um 0.97um; erase locali }
if {$::P(short)} { r locali 0.88 0.82 1.22 1.01 }
pin in 0.55 0.82 0.88 1.01
pin out 1.22 -0.02 1.39 0.2
if {$::P(open)} { pin out 1.22 1.5 1.39 1.7 }
pin vss 0.01 0.01 0.5 0.34
pin vdd 0.01 [expr {$yp+0.01}] 0.5 [expr {$yp+0.34}]
