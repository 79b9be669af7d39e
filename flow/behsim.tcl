# flow/behsim.tcl -- simulate the behavioural loop model's benches (view beh, docs/loop-model.md).
#   tclsh flow/behsim.tcl compile build=<b> variant=design|counter|ver1 corner=<c>
#   tclsh flow/behsim.tcl run build=<b> group=<variant/scenario> corner=<c> ?nmc=30?
# compile: Icarus builds <b>/beh/<variant>/<corner>/tb.vvp from handover/zidal.f (the hand-over
# model's own file list), beh/ver1.v and beh/tb_zidal.sv.
# run: every point of the group (flow/behpoints.tcl), one after the other (make runs the groups in
# parallel, one core each): a clean run folder, vvp with the point's plusargs, the bench's own
# monitor (monitor.tsv) and edge log (edges.log); then the independent reader flow/behedges.tcl
# measures the edge log again (edges.tsv).  Progress every tenth of the group.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] behpoints.tcl]
source [file join [file dirname [info script]] behedges.tcl]
namespace eval behsim {}

# the model's sources, from its own file list (paths there are relative to handover/)
proc behsim::sources {} {
    set hd [file join $zidal::root handover]
    set srcs {}; set incs {}
    foreach l [split [zidal::read_file [file join $hd zidal.f]] \n] {
        set l [string trim $l]
        if {$l eq "" || [string match //* $l] || [string match #* $l]} continue
        if {[regexp {^\+incdir\+(.*)$} $l -> d]} { lappend incs -I[file normalize [file join $hd $d]]; continue }
        lappend srcs [file normalize [file join $hd $l]]
    }
    return [list $srcs $incs]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
lassign $argv action
set opt [dict create build [file join $zidal::root build] nmc 30]
foreach a [lrange $argv 1 end] {
    if {![regexp {^(\w+)=(.*)$} $a -> k v]} { zidal::die "behsim: bad argument '$a' (want key=value)" }
    dict set opt $k $v
}
set build [file normalize [dict get $opt build]]
if {![dict exists $opt corner]} { zidal::die "behsim: corner= is required" }
set corner [dict get $opt corner]
if {$corner ni [behpoints::corners]} {
    zidal::die "behsim: unknown corner '$corner' (the model has tables for: [join [behpoints::corners] {, }])"
}

switch -- $action {
    compile {
        set variant [dict get $opt variant]
        set defs [dict get {design {} counter {-DCOUNTER} ver1 {-DVER1}} $variant]
        set dir [file join $build beh $variant $corner]
        file mkdir $dir
        lassign [behsim::sources] srcs incs
        set out [file join $dir tb.vvp]
        set rc [catch {exec iverilog -g2012 {*}$defs {*}$incs -Ptb.CORNER="$corner" -o $out.tmp \
                           {*}$srcs [file join $zidal::root beh ver1.v] [file join $zidal::root beh tb_zidal.sv] 2>@1} msg]
        zidal::write_file [file join $dir compile.log] $msg
        if {$rc} { puts "FAIL beh compile $variant/$corner: see [file join $dir compile.log]"; exit 1 }
        file rename -force $out.tmp $out
        puts "OK   beh compile $variant/$corner"
    }
    run {
        set group [dict get $opt group]
        lassign [split $group /] variant scenario
        set pts [behpoints::list $group [dict get $opt nmc]]
        set vvp [file join $build beh $variant $corner tb.vvp]
        if {![file exists $vvp]} { zidal::die "behsim: no $vvp (compile first)" }
        set n [llength $pts]; set k 0; set bad 0; set step [expr {max(1, $n / 10)}]
        foreach p $pts {
            set dir [behpoints::dir $build $group $corner $p]
            file delete -force $dir; file mkdir $dir
            zidal::write_file [file join $dir point.txt] "[dict get $p name][expr {[dict get $p mc] ? " [dict get $p seed]" : ""}]\n"
            set args [list +scenario=[dict get $p scenario] +f=[dict get $p f] +duty=[dict get $p duty] \
                          +phase=[dict get $p phase] +seed=[dict get $p seed] +mc=[dict get $p mc] +out=$dir]
            if {[dict get $p case] ne ""} { lappend args +case=[dict get $p case] }
            set rc [catch {exec vvp -n $vvp {*}$args > [file join $dir sim.log] 2>@1} msg]
            set log [zidal::read_file [file join $dir sim.log]]
            if {$rc || [regexp -nocase {fatal|error} $log] || ![file exists [file join $dir monitor.tsv.tmp]]} {
                puts "FAIL beh $group $corner [file tail $dir]: see [file join $dir sim.log]"; incr bad
            } else {
                file rename -force [file join $dir monitor.tsv.tmp] [file join $dir monitor.tsv]
                # the independent measurement of the same run
                if {[catch {zidal::write_result [file join $dir edges.tsv] [behedges::measure [file join $dir edges.log]]} err]} {
                    puts "FAIL beh $group $corner [file tail $dir]: edge reader: $err"; incr bad
                }
            }
            incr k
            if {$k % $step == 0 || $k == $n} { puts "     beh $group $corner: $k/$n runs" }
        }
        if {$bad} { puts "FAIL beh $group $corner: $bad of $n runs failed"; exit 1 }
        zidal::write_file [file join $build beh $variant $corner $scenario.done] "$n\n"
        puts "OK   beh $group $corner: $n runs"
    }
    default { zidal::die "behsim: unknown action '$action' (compile, run)" }
}
}
