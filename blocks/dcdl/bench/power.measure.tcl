# dcdl power bench: the current at each lock code's frequency from the charge of one pulse (uA):
#   idd = 100 MHz x (q - ileak x span) + ileak at the 100 MHz lock code (line.idd), idd40, idd160 the
#   same at 40 and 160 MHz (make long); istat@c<k> asleep (line.istat); code_lock (the 100 MHz one), code40, code160.
# The train (schedule.tsv, train.txt) is read back for its pulses' edges: every pulse must have gone
# through OUT once (a pulse that did not is no period's charge).
source [file join [dict get $info blockdir] bench train.tcl]
set tr [train::read [pwd] [dict get $info vdd]]
if {[dict get $tr glitches]} { error "the power train's OUT is not one clean pulse per code: [join [dict get $tr why] {; }]" }
set il [dict get $m ileak]
foreach {role f key} {k100 100e6 idd k40 40e6 idd40 k160 160e6 idd160} {
    # 40 and 160 MHz: the long form only (make long)
    if {$role ne "k100" && ![dict exists $m q@$role] && [dict get $info set] ne "long"} continue
    foreach k [list q@$role qspan@$role code@$role] { if {![dict exists $m $k]} { error "no $k" } }
    set q [expr {[dict get $m q@$role] - $il * [dict get $m qspan@$role]}]
    if {$q <= 0} { error "pulse $role drew no charge above the leakage ($q C)" }
    result $key [expr {1e6 * ($f * $q + $il)}]
}
result code_lock [dict get $m code@k100]
foreach r {k40 k160} { if {[dict exists $m code@$r]} { result code[string range $r 1 end] [dict get $m code@$r] } }
result ileak [expr {1e6 * $il}]
dict for {k v} $m { if {[string match istat@c* $k]} { result $k $v } }
