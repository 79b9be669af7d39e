# The controller (blocks/ctrl): its RTL unit benches pass (flow/rtltest.tcl); Yosys maps it to
# sky130_fd_sc_hd with positive figures (flow/synth.tcl); synthesis stops with a clear error
# naming the kit when the kit is missing, and refuses a netlist with a cell that is not a kit
# cell or an unmapped Yosys $-cell (planted cases in tests/cases/ctrl/).

namespace eval tctrl {}
# the last line of a command's output (the verdict line of a flow script)
proc tctrl::last {out} { lindex [split [string trim $out] \n] end }

set ::tests(ctrl.rtl_units) {
    lassign [t::sh tclsh flow/rtltest.tcl $::tbuild] rc out
    set pass [regexp -all -line {^PASS tb_\S+} $out]
    set fail [lsearch -all -inline -regexp [split $out \n] {^FAIL tb_}]
    set ok [expr {$rc == 0 && $pass > 0 && $fail eq ""}]
    list $ok [expr {$ok ? "$pass benches pass" : "rc $rc, $pass pass; [join [lmap l $fail {string range $l 0 200}] { | }][expr {$fail eq "" ? [tctrl::last $out] : ""}]"}]
}

set ::tests(ctrl.synth) {
    set f [file join $::tbuild synth result.tsv]
    file delete -force $f
    lassign [t::sh tclsh flow/synth.tcl $::tbuild] rc out
    if {$rc || ![file readable $f]} { return [list 0 "rc $rc: [tctrl::last $out]"] }
    set r [zidal::read_result $f]
    set bad {}
    foreach k {cells area flops leak_ss100 leak_tt} {
        if {![dict exists $r $k]} { lappend bad "$k missing"; continue }
        set v [dict get $r $k]
        if {![string is double -strict $v] || $v <= 0} { lappend bad "$k = '$v' not positive" }
    }
    if {$bad ne ""} { return [list 0 [join $bad {; }]] }
    set ok [string match "OK   synth ctrl: *" [tctrl::last $out]]
    list $ok "[dict get $r cells] cells ([dict get $r flops] flops), [dict get $r area] um2, leakage [dict get $r leak_ss100] uA at ss 100C"
}

set ::tests(ctrl.synth_nokit) {
    set b [file join $::tbuild synth_nokit]
    file delete -force $b
    lassign [t::sh env PDK=nokit tclsh flow/synth.tcl $b] rc out
    set lines [split [string trim $out] \n]
    set ok [expr {$rc != 0 && [llength $lines] == 1 && [string match "ERROR: *'nokit'*" $out]
                  && ![file exists [file join $b synth result.tsv]]}]
    list $ok "rc $rc: [string range [lindex $lines 0] 0 120]"
}

set ::tests(ctrl.synth_foreign_cell) {
    # each planted RTL must be refused, the message naming the offending cell type
    set cases {foreign_cell.v foreign_dff print_cell.v $print}
    set bad {}; set msgs {}
    foreach {v cell} $cases {
        set b [file join $::tbuild synth_planted [file rootname $v]]
        file delete -force $b
        lassign [t::sh tclsh flow/synth.tcl $b rtl=[file join $zidal::root tests cases ctrl $v]] rc out
        set line [tctrl::last $out]
        if {$rc == 0 || ![string match "ERROR: *not sky130_fd_sc_hd*" $line] || [string first $cell $line] < 0
            || [file exists [file join $b synth result.tsv]]} {
            lappend bad "$v: rc $rc, [string range $line 0 160]"
        } else {
            lappend msgs "$v refused ($cell)"
        }
    }
    list [expr {$bad eq ""}] [expr {$bad eq "" ? [join $msgs {, }] : [join $bad {; }]}]
}
