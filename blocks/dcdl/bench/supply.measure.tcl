# Independent dcdl supply figures (supply.spice): the second clock period's mean current and the
# last value of each 20 ns sleep run, in uA.
set w [wave::load supply_lock.txt]
result idd [expr {1e6 * [wave::avg [dict get $w time] [dict get $w i(vsense)] [dict get $m t_avg0] [dict get $m t_avg1]]}]
foreach {f k} {leak_lock.txt c_lock leak_c0.txt c0 leak_c255.txt c255} {
    set w [wave::load $f]
    result istat@$k [expr {1e6 * [lindex [dict get $w i(vsense)] end]}]
}
result code_lock [dict get $m code_lock]
