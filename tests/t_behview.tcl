# The behavioural view (beh, issue 6, docs/loop-model.md): how the checker holds it, that the
# benches ran the spec's conditions, that the measurements catch a planted false lock and the
# planted duty-select fault, and that bad arguments stop with a clear error.
namespace eval tbeh {}

# a synthetic check: rows (14 cells each), results {bench corner view dict}, unmet ids
proc tbeh::run {name rows results unmet} {
    set d $::tbuild/behview/$name
    file delete -force $d; file mkdir $d
    tspec::spec $d/spec.tsv $rows
    zidal::write_file $d/deliv.tsv "id\tkind\twhat\tbrief\tbuilt_when\n"
    foreach r $results {
        lassign $r bench c v res
        lassign [split $bench /] b n
        zidal::write_result $d/$b/runs/$n/$c/$v/result.tsv $res
    }
    set u "id\tkind\twhy\tbest\tattempts\n"
    # an item is an id, or id=its why
    foreach it $unmet { lassign [split $it =] id why; append u "$id\trow\t[expr {$why eq "" ? "why" : $why}]\t\t\n" }
    zidal::write_file $d/unmet.tsv $u
    lassign [check::run $d short $d/spec.tsv $d/unmet.tsv $d/deliv.tsv] text nfail
    return $nfail
}

# A block row of an unbuilt block with views "beh sch" stays listed, but its beh figures are held:
# just past the limit fails even though listed (unless its listing names another block row, listed
# and missed, that it follows from), just inside passes; a beh-only row is built, so
# it must be met and must not be listed.  A binding row with sch not built stays listed; its beh
# figures are listed like any view's (a miss is UNMET (listed) before the first release, a fail
# when not listed).
set ::tests(beh.view_rules) {
    set blk [list k1 nosuchblock block f count {} 6 x tt nosuchblock/lock n {beh sch} r {}]
    set only [list k2 nosuchblock block f count {} 0 x tt nosuchblock/lock m beh r {}]
    set bind [list b1 nosuchblock binding f % -2 2 x tt nosuchblock/lock e {beh sch pex} r {}]
    set ok 1; set msg {}
    foreach {n m e unmet want what} {
        6 0 1.9  {k1 b1}    0 "inside, listed"
        7 0 1.9  {k1 b1}    1 "beh past a listed block row"
        6 1 1.9  {k1 b1}    1 "beh-only row past"
        6 0 1.9  {k1 k2 b1} 1 "beh-only row met but listed"
        6 0 1.9  {b1}       1 "block row with sch unbuilt not listed"
        6 0 2.01 {k1 b1}    0 "beh past a listed binding row (UNMET, listed)"
        6 0 2.01 {k1}       1 "beh past a binding row that is not listed"
        6 0 -2.01 {k1}      1 "beh past a binding row's min, not listed"
        6 0 1.9  {k1}       1 "binding row not met on every view but not listed"
    } {
        set res [list [list nosuchblock/lock tt beh [dict create n@p $n m@p $m e@p $e]]]
        set nf [tbeh::run view [list $blk $only $bind] $res $unmet]
        if {($nf > 0) != $want} { set ok 0; lappend msg "$what: nfail=$nf" }
    }
    # a beh miss of a listed row may follow from another block row listed and measured outside its
    # limits (k2 past, listed): named so, it is listed; k2 met (and so not listed), a row that does not
    # exist, the row itself, or no cause named: it fails
    foreach {m unmet want what} {
        1 {{k1=follows from k2} k2 b1}  0 "beh past, following from a listed missed row"
        0 {{k1=follows from k2} b1}     1 "beh past, following from a met row"
        1 {{k1=follows from zz} k2 b1}  1 "beh past, following from no row"
        1 {{k1=follows from k1} k2 b1}  1 "beh past, following from itself"
        1 {k1 k2 b1}                    1 "beh past, no cause named"
    } {
        set res [list [list nosuchblock/lock tt beh [dict create n@p 7 m@p $m e@p 1.9]]]
        set nf [tbeh::run cause [list $blk $only $bind] $res $unmet]
        if {($nf > 0) != $want} { set ok 0; lappend msg "$what: nfail=$nf" }
    }
    # a beh result missing for a built beh view fails
    set nf [tbeh::run missing [list $blk $only $bind] {} {k1 b1}]
    if {$nf == 0} { set ok 0; lappend msg "missing beh results passed" }
    list $ok [join $msg {; }]
}

# The runs used the spec's conditions: each run's edge log names the point's frequency and duty,
# and the measured input period and high time of CLK_IN match them (to 0.01 ps).
set ::tests(beh.points_match_conditions) {
    source [file join $zidal::root flow behpoints.tcl]
    set n 0; set bad {}
    foreach c [behpoints::corners] {
        foreach p [behpoints::list design/lock 0] {
            set f [file join [behpoints::dir $::build design/lock $c $p] edges.log]
            if {![file readable $f]} { lappend bad "no $f"; continue }
            set hdr {}; set rises {}; set falls {}
            foreach l [split [zidal::read_file $f] \n] {
                if {[regexp {^# (\S+) (.*)$} $l -> k v]} { dict set hdr $k $v; continue }
                lassign $l t s v
                if {$s eq "CLK_IN"} { if {$v} { lappend rises $t } else { lappend falls $t } }
                if {[llength $rises] > 6} break
            }
            set T [expr {[lindex $rises 5] - [lindex $rises 4]}]
            set H [expr {[lindex $falls 4] - [lindex $rises 4]}]
            set f0 [expr {[dict get $p f] * 1e6}]
            if {abs([dict get $hdr freq_hz] - $f0) > 1 || abs([dict get $hdr duty_pct] - [dict get $p duty]) > 1e-9} {
                lappend bad "$c [dict get $p name]: header [dict get $hdr freq_hz] Hz [dict get $hdr duty_pct] %"
            }
            if {abs($T - 1e12/$f0) > 0.01 || abs($H - [dict get $p duty]/100.0*1e12/$f0) > 0.01} {
                lappend bad "$c [dict get $p name]: CLK_IN period $T ps high $H ps"
            }
            incr n
        }
    }
    list [expr {$bad eq "" && $n > 0}] "$n runs[expr {$bad eq "" ? "" : ": [join [lrange $bad 0 4] {; }]"}]"
}

# run one point of the design's bench (tt) into the test build; returns {monitor edges}
proc tbeh::point {name vvp args} {
    set d $::tbuild/behpoint/$name
    file delete -force $d; file mkdir $d
    exec vvp -n $vvp +out=$d {*}$args > $d/sim.log 2>@1
    file rename -force $d/monitor.tsv.tmp $d/monitor.tsv
    source [file join $zidal::root flow behedges.tcl]
    list [zidal::read_result $d/monitor.tsv] [behedges::measure $d/edges.log]
}

# A planted false lock (LOCK and the output gate forced on 10 cycles after EN, mid-search) is
# counted by both measurements; the same run without it counts none.
set ::tests(beh.false_lock_planted) {
    set vvp $::build/beh/design/tt/tb.vvp
    lassign [tbeh::point clean $vvp +scenario=lock +f=160 +duty=30] m0 e0
    lassign [tbeh::point plant $vvp +scenario=lock +f=160 +duty=30 +plant=lock_early] m1 e1
    set ok [expr {[dict get $m0 false_locks] == 0 && [dict get $e0 false_locks] == 0 &&
                  [dict get $m1 false_locks] > 0 && [dict get $e1 false_locks] > 0}]
    list $ok "clean [dict get $m0 false_locks]/[dict get $e0 false_locks], planted [dict get $m1 false_locks]/[dict get $e1 false_locks] (monitor/edges)"
}

# The brief's fault: the duty-select inversion tied off.  With a 75 % input the corrector cannot
# widen the (longer) high pulse: the duty row fails (or it never locks); 25 % still passes.
set ::tests(fault.duty_select_tied) {
    set d $::tbuild/behfault
    file mkdir $d
    source [file join $zidal::root flow behsim.tcl]
    lassign [behsim::sources] srcs incs
    exec iverilog -g2012 -DZIDAL_FAULT_DUTY_SELECT_TIED {*}$incs -Ptb.CORNER="tt" -o $d/tb.vvp \
        {*}$srcs $zidal::root/beh/ver1.v $zidal::root/beh/tb_zidal.sv 2>@1
    set row {}; foreach r [zidal::read_tsv [zidal::spec_file]] { if {[dict get $r id] eq "top.duty_err"} { set row $r } }
    set res {}
    foreach duty {25 75} {
        lassign [tbeh::point tied$duty $d/tb.vvp +scenario=lock +f=80 +duty=$duty] m e
        set miss [expr {[dict get $m lock_cycles] < 0 || ![dict exists $m duty_err] || ![check::in_limits $row [dict get $m duty_err]]}]
        lappend res $duty [expr {[dict exists $m duty_err] ? [dict get $m duty_err] : "no lock"}] $miss
    }
    lassign $res d1 v1 miss1 d2 v2 miss2
    list [expr {!$miss1 && $miss2}] "25 %: duty_err $v1; 75 %: $v2 (must miss)"
}

# Bad arguments stop with one clear line naming the value
set ::tests(beh.bad_args) {
    set ok 1; set msg {}
    lassign [t::sh tclsh flow/behsim.tcl run build=$::tbuild/x group=design/lock corner=nosuch] rc out
    if {!$rc || ![string match "*nosuch*" $out]} { set ok 0; lappend msg "unknown corner: $out" }
    lassign [t::sh tclsh flow/behsim.tcl run build=$::tbuild/x group=design/nosuch corner=tt] rc out
    if {!$rc || ![string match "*nosuch*" $out]} { set ok 0; lappend msg "unknown group: $out" }
    set d $::tbuild/beh_badargs; file delete -force $d; file mkdir $d
    lassign [t::sh vvp -n $::build/beh/design/tt/tb.vvp +scenario=nosuch +out=$d] rc out
    if {![string match "*nosuch*" $out] || [glob -nocomplain $d/*] ne ""} { set ok 0; lappend msg "unknown scenario: $out" }
    lassign [t::sh vvp -n $::build/beh/design/tt/tb.vvp +scenario=badin +case=nosuch +out=$d] rc out
    if {![string match "*nosuch*" $out] || [glob -nocomplain $d/*] ne ""} { set ok 0; lappend msg "unknown badin case: $out" }
    list $ok [join $msg {; }]
}

# The independent reader catches the slips of the behavioural figures on the real tt/beh results:
# the duty of the low pulse instead of the high one (sign flipped), the phase taken at CLK_OUT's
# falling edge (half a period off), a cycle count on the wrong edge of CLK_IN (one off), and the
# relock counted from the wrong EN edge (its value changed by one).
set ::tests(beh.xcheck_catches_slips) {
    set ok 1; set msg {}
    foreach {id slip} {
        top.duty_err   {expr {-$v}}
        top.phase_err  {expr {$v + 50.0 > 50.0 ? $v - 50.0 : $v + 50.0}}
        top.lock_first {expr {$v + 1}}
        top.relock     {expr {$v - 1}}
        ctrl.dll_lock  {expr {$v + 1}}
        ctrl.probe_max {expr {$v * 0.5}}
    } {
        foreach q [tx::pairs] {
            lassign $q p ra rb
            if {[dict get $p id] ne $id} continue
            set k [lindex [split [dict get $p key] =] 0]
            # a slip that leaves every value unchanged (a duty of exactly 0) is not a slip
            set ra2 [tx::map $ra $k $slip]
            if {$ra2 eq $ra} continue
            if {[tx::cmp $p $ra2 $rb] eq ""} { set ok 0; lappend msg "$id: slip not caught" } else { lappend msg "$id caught" }
        }
    }
    list [expr {$ok && [llength $msg] == 6}] [join $msg {, }]
}
