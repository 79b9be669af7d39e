# dcdl Monte Carlo: each draw's train (train<r>.txt in its part's folder, read by train.tcl as the
# delay bench's) gives the delays at the 160 MHz lock code k and k+1 (tdr/tdf@mc<r>_d<0|1>),
# PW(OUT) - PW(XREF) at k (pw@mc<r>), IN -> tap j of the pulse at k (ttr/ttf@mc<r>_t<j>, j = 0..k+1);
# statistics by flow/mcstat.tcl:
#   pw: line.pw_mc (pw_lo3s, pw_hi3s) and line.pw_lock (pw_3s: 3 sigma of PW(XREF) - PW(OUT), the same
#   spread); xpw: xref.pw_mc (xpw_3s, PW(XREF) - PW(IN)); pwmove_<c>: line.pw_move (pwmove_3s@<c>,
#   OUT's pulse-width change at k+1 (p1), k+15 (p15), k-15 (m15) less k's); d: the delay at k, mean
#   of edges; step: k -> k+1, each edge
#   (line.step_mc: step_lo3s, step_hi3s); tapstep: one tap's delay (tap j -> j+1, j < k+1, each edge).
# A draw whose OUT is not one clean pulse per window (a lost, extra or runt edge, a change the line
# was not ready for: train.tcl) is an error: its figures would not be the codes'.
source [file join [dict get $info blockdir] bench train.tcl]
set vdd [dict get $info vdd]
set dirs [expr {[llength $parts] ? $parts : [list [pwd]]}]
set k [dict get $m code_lock]
set runs {}
set i 0; set it 0
foreach dir $dirs {
    foreach f [lsort -dictionary [glob -nocomplain -directory $dir train*.txt]] {
        if {![regexp {^train(\d+)\.txt$} [file tail $f] -> r]} continue
        lappend runs $r
        set tr [train::read $dir $vdd [file tail $f]]
        if {[dict get $tr glitches]} { error "draw $r: [join [dict get $tr why] {; }]" }
        set ps [dict get $tr pulses]
        foreach role {k1 k p15 m15} v {q1 q0 qp qm} {
            set x [lsearch -inline -index 1 [lmap p $ps {list $p [dict get $p role]}] $role]
            if {$x eq ""} { error "draw $r: no pulse $role in the schedule" }
            set $v [lindex $x 0]
            if {[dict get [set $v] af] >= 0} { error "draw $r: the pulse $role must come from IN" }
        }
        foreach e {r f} {
            set d($r,$e,1) [expr {([dict get $q1 out_$e] - [dict get $q1 in_$e]) * 1e12}]
            set d($r,$e,0) [expr {([dict get $q0 out_$e] - [dict get $q0 in_$e]) * 1e12}]
            result td$e@mc${r}_d1 $d($r,$e,1); result td$e@mc${r}_d0 $d($r,$e,0)
        }
        dict set m pw@mc$r [expr {(([dict get $q0 out_r] - [dict get $q0 out_f]) - ([dict get $q0 xref_r] - [dict get $q0 xref_f])) * 1e12}]
        # the X reference's own pulse-width change, PW(XREF) - PW(IN), of the same pulse
        dict set m xpw@mc$r [expr {(([dict get $q0 xref_r] - [dict get $q0 xref_f]) - ([dict get $q0 in_r] - [dict get $q0 in_f])) * 1e12}]
        # the phase move: OUT's pulse-width change (PW(OUT) - PW(IN)) at k+1, k+15 and k-15 less k's
        foreach q [list $q1 $qp $qm] c {p1 p15 m15} {
            dict set m pwmove_$c@mc$r [expr {((([dict get $q out_r] - [dict get $q out_f]) - ([dict get $q in_r] - [dict get $q in_f])) \
                - (([dict get $q0 out_r] - [dict get $q0 out_f]) - ([dict get $q0 in_r] - [dict get $q0 in_f]))) * 1e12}]
        }
        dict set m d@mc$r [expr {($d($r,r,0) + $d($r,f,0)) / 2.0}]
        foreach e {r f} { dict set m step@mc[incr i] [expr {$d($r,$e,1) - $d($r,$e,0)}] }
        # IN -> every tap up to k+1 of the pulse at k: its crossings are the first after its IN edge
        # (every pulse before it left the line before the move to k; the later ones start after it)
        set w [wave::load $f]
        set t [dict get $w time]
        for {set j 0} {$j <= $k + 1} {incr j} {
            set cr [train::crossings $t [dict get $w [pulses::vec [pulses::tapnet $j]]] [expr {$vdd / 2.0}]]
            foreach e {f r} edge {fall rise} {
                set c ""
                foreach x $cr { if {[lindex $x 1] eq $edge && [lindex $x 0] >= [dict get $q0 in_$e]} { set c $x; break } }
                if {$c eq "" || [lindex $c 0] >= [dict get $qp in_$e]} { error "draw $r: the pulse at k never crossed tap $j ($edge)" }
                set tt($e,$j) [expr {([lindex $c 0] - [dict get $q0 in_$e]) * 1e12}]
                result tt$e@mc${r}_t$j $tt($e,$j)
                if {$j > 0} { dict set m tapstep@mc[incr it] [expr {$tt($e,$j) - $tt($e,[expr {$j - 1}])}] }
            }
        }
    }
}
if {![llength $runs]} { error "no Monte Carlo draw (train<r>.txt) in [join $dirs {, }]" }
foreach r $runs { if {![dict exists $m draw$r]} { error "draw $r: its table is there but meas.txt does not list it" } }
set listed [lmap {key v} $m { expr {[regexp {^draw(\d+)$} $key -> r] ? $r : [continue]} }]
foreach r $listed { if {$r ni $runs} { error "draw $r ran (meas.txt) but wrote no train$r.txt" } }
mcstat pw
mcstat xpw
# line.pw_move: 3 sigma of each c2's change against k, under the row's key with c2 as its condition
foreach c {p1 p15 m15} {
    result pwmove_3s@$c [dict get [mcstat pwmove_$c] 3s]
}
mcstat d
mcstat step
mcstat tapstep
result code_lock $k
result mc_runs [llength $runs]
