# Independent dcdl supply figures (supply.spice): idd (uA) over the second clock period at the lock
# code, istat@c0, istat@c255 (uA) at the end of each 2 ns sleep run, code_lock.
foreach k {idd code_lock} { if {![dict exists $m $k]} { error "no $k in meas.txt" } }
result idd [dict get $m idd]
result code_lock [dict get $m code_lock]
# settled: the reading 1 ns before the end within 0.2 % (a tenth of the comparison's 2 %) + 1 pA
foreach c {0 255} {
    foreach k [list istat@c$c istat1ns@c$c] { if {![dict exists $m $k]} { error "no $k in meas.txt" } }
    set a [dict get $m istat@c$c]; set b [dict get $m istat1ns@c$c]
    if {abs($a - $b) > 1e-6 + 0.002 * abs($a)} { error "sleep current at code $c not settled: $b uA at 1 ns, $a uA at 2 ns" }
    result istat@c$c $a
}
