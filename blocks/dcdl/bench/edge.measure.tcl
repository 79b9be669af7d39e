# Independent dcdl delays (edge.spice): 50 % crossings computed here from the wrdata tables,
# then the same figure arithmetic as the delay bench (delay.measure.tcl).
set vm [expr {[dict get $info vdd] / 2.0}]
set m {}
set codes {}
foreach f [glob -nocomplain edge_c*.txt] { if {[regexp {edge_c(\d+)\.txt$} $f -> c]} { lappend codes $c } }
foreach c [lsort -integer -unique $codes] {
    set w [wave::load edge_c$c.txt]
    set t [dict get $w time]; set vi [dict get $w v(in)]; set vo [dict get $w v(out)]
    set if [wave::cross $t $vi $vm fall 1]; set ir [wave::cross $t $vi $vm rise 1]
    dict set m tdf@c$c [expr {([wave::cross $t $vo $vm fall 1] - $if) * 1e12}]
    dict set m tdr@c$c [expr {([wave::cross $t $vo $vm rise 1] - $ir) * 1e12}]
    if {$c == 0} {
        set vx [dict get $w v(xref)]; set vy [dict get $w v(y)]
        dict set m ins@f [expr {([wave::cross $t $vy $vm rise 1] - [wave::cross $t $vx $vm fall 1]) * 1e9}]
        dict set m ins@r [expr {([wave::cross $t $vy $vm fall 1] - [wave::cross $t $vx $vm rise 1]) * 1e9}]
        dict set m pwin [expr {($ir - $if) * 1e12}]
    }
    if {$c % 8 == 7} {
        set vn [dict get $w v(xdut.xw.t$c)]
        set nf [wave::cross $t $vn $vm fall 1]; set nr [wave::cross $t $vn $vm rise 1]
        dict set m pwn@c$c [expr {($nr - $nf) * 1e12}]
        dict set m tnf@c$c $nf; dict set m tnr@c$c $nr
        if {$c == 255} {
            set vn [dict get $w v(xdut.xw.t7)]
            set nf [wave::cross $t $vn $vm fall 1]; set nr [wave::cross $t $vn $vm rise 1]
            dict set m pwn@c7l [expr {($nr - $nf) * 1e12}]
            dict set m tnf@c7l $nf; dict set m tnr@c7l $nr
        }
    }
}
for {set j 1} {$j <= 7} {incr j} {
    set w [wave::load edge_f$j.txt]
    set t [dict get $w time]; set vi [dict get $w v(in)]; set vo [dict get $w v(out)]
    dict set m tdf@f$j [expr {([wave::cross $t $vo $vm fall 1] - [wave::cross $t $vi $vm fall 1]) * 1e12}]
    dict set m tdr@f$j [expr {([wave::cross $t $vo $vm rise 1] - [wave::cross $t $vi $vm rise 1]) * 1e12}]
}
# the 160 MHz lock code: PW(OUT) - PW(XREF) at k, and the step k -> k+1 (mean of edges)
foreach dk {0 1} {
    set w [wave::load edge_k$dk.txt]
    set t [dict get $w time]; set vi [dict get $w v(in)]; set vo [dict get $w v(out)]; set vx [dict get $w v(xref)]
    foreach e {rise fall} { set dl($dk,$e) [expr {[wave::cross $t $vo $vm $e 1] - [wave::cross $t $vi $vm $e 1]}] }
    if {$dk == 0} {
        result pwx [expr {(([wave::cross $t $vo $vm rise 1] - [wave::cross $t $vo $vm fall 1]) - ([wave::cross $t $vx $vm rise 1] - [wave::cross $t $vx $vm fall 1])) * 1e12}]
    }
}
result step_lock [expr {(($dl(1,rise) - $dl(0,rise)) + ($dl(1,fall) - $dl(0,fall))) / 2.0 * 1e12}]
source [file join [dict get $info blockdir] bench delay.measure.tcl]
