# Independent dcdl supply figures (supply.spice): idd (uA) over the second clock period at the lock
# code, istat@c0, istat@c255 (uA) at the end of each 1 ns sleep run, code_lock.
foreach k {idd code_lock} { if {![dict exists $m $k]} { error "no $k in meas.txt" } }
result idd [dict get $m idd]
result code_lock [dict get $m code_lock]
set n 0
dict for {k v} $m { if {[string match istat@c* $k]} { result $k $v; incr n } }
if {$n < 2} { error "$n sleep currents (want codes 0 and 255)" }
