# dcdl power bench: the current at each lock code's frequency from the charge of one pulse (uA):
#   idd = 100 MHz x (q - ileak x span) + ileak at the 100 MHz lock code (line.idd), idd40, idd160 the
#   same at 40 and 160 MHz (make long); istat@c255, istat@c0 asleep (line.istat); ileak parked at
#   the first code; code_lock (the 100 MHz one), code40, code160.
# The train (schedule.tsv, train.txt) is read back for its pulses' edges: every pulse must have gone
# through OUT once (a pulse that did not is no period's charge).
# asleep (A): each reading settled, its mean over 1.0-1.5 ns within 0.2 % + 1 pA of the one over
# 0.5-1.0 ns (a tenth of the 2 % the supply deck is held to)
foreach k {istat@c255 istat@c0 ileak} {
    regsub {^(\w+)} $k {\1_early} ke
    foreach x [list $k $ke] { if {![dict exists $m $x]} { error "no $x in meas.txt" } }
    set a [dict get $m $k]; set b [dict get $m $ke]
    if {abs($a - $b) > 1e-12 + 0.002 * abs($a)} { error "$k not settled: [expr {1e6 * $b}] uA over 0.5-1.0 ns, [expr {1e6 * $a}] uA over 1.0-1.5 ns" }
}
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
foreach k {istat@c255 istat@c0} { result $k [expr {1e6 * [dict get $m $k]}] }
