# Probed nets (issue 13, item 5): the nets a bench reads by name in the extracted netlist ("* PROBES:"
# of its template) must be, in the flat extraction named as flow/pex.tcl names it, the nets LVS pairs
# with the schematic nets of the same names (flow/lvs.tcl, flow/probes.tcl).  Planted cases: two tap
# labels swapped inside line_oct of the dcdl layout, two top-level hop labels of dcdl swapped, two
# top-level tap labels of dcdl_slice swapped (each must fail LVS through the pairing only: netgen's
# ordinary verdict still matches); probes absent from the layout; a malformed PROBES line; probes.tsv
# missing or garbled.  Clean cases: dcdl (the 257 probes of its post-layout benches) and dcdl_slice.
# Inputs: tests/cases/probes/; scratch builds: build/tests/probes/ (copies of build/<b>/layout and
# build/<b>/netlist; the real build is only read).
source [file join $zidal::root flow probes.tcl]
namespace eval tprobe {}

# A scratch build of block b (its layout and netlist folders copied from the real build) under
# build/tests/probes/<name>/; returns its build folder.
proc tprobe::copy {name b} {
    set d $::tbuild/probes/$name/$b
    file delete -force $d
    file mkdir $d
    foreach sub {layout netlist} {
        if {![file isdirectory $::build/$b/$sub]} { error "no $::build/$b/$sub: run make first" }
        file copy $::build/$b/$sub $d/$sub
    }
    return $d
}
# flow/lvs.tcl on block folder bdir over build bd: {exit-code verdict-line result-dict probes-dict seconds}
# (result and probes empty when the step wrote none)
proc tprobe::lvs {bdir bd} {
    set t0 [clock milliseconds]
    lassign [t::sh tclsh flow/lvs.tcl $bdir $bd] rc out
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set line [string trim [lsearch -inline -regexp [split $out \n] {^(OK|FAIL) +lvs }]]
    if {$line eq ""} { error "flow/lvs.tcl printed no verdict: $out" }
    set r {}; set p {}
    if {[file exists $bd/lvs/result.tsv]} { set r [zidal::read_result $bd/lvs/result.tsv] }
    if {[file exists $bd/lvs/probes.tsv]} { set p [probes::read_tsv $bd/lvs/probes.tsv] }
    list $rc $line $r $p $dt
}
# the ordinary netgen verdict of a run (top circuit "Circuits match uniquely." in lvs/netgen.out)
proc tprobe::netgen_match {bd} {
    set r [zidal::read_file $bd/lvs/netgen.out]
    set i [string last "\nSubcircuit summary:" $r]
    regexp {Circuits match uniquely\.} [string range $r $i end]
}
# The devices of a flat netlist as "name nets model" (parameters dropped), sorted: two extractions
# that name every net alike give the same list.
proc tprobe::devices {file} {
    set out {}
    foreach l [probes::spice_lines [zidal::read_file $file]] {
        if {[string match -nocase x* $l]} { lappend out [join [lsearch -all -inline -not [regexp -all -inline {\S+} $l] *=*] " "] }
    }
    lsort $out
}
# The flat extraction of the pairing (lvs/probes/<b>_flat.spice of build bd) against the real build's
# extraction before extresist (pex/<b>.<rc>.spice.cnet, every RC style built): {rc-styles differing}
proc tprobe::same_naming {bd b} {
    set mine [tprobe::devices $bd/lvs/probes/${b}_flat.spice]
    set rcs {}; set diff {}
    foreach f [t::files $::build/$b/pex/$b.*.spice.cnet] {
        set rc [lindex [split [file tail $f] .] end-2]
        lappend rcs $rc
        if {[tprobe::devices $f] ne $mine} { lappend diff $rc }
    }
    if {![llength $rcs]} { error "no $::build/$b/pex/$b.*.spice.cnet: run make first" }
    list $rcs $diff [llength $mine]
}
# probes of status other than paired
proc tprobe::bad {p} { dict filter $p script {k v} { expr {$v ne "paired"} } }

set ::tests(probes.expand) {
    set cases {
        {T{0:3}}                          {T0 T1 T2 T3}
        {T{7:31:8} XREF}                  {T7 T15 T23 T31 XREF}
        {xo{0:1}.T{0:2}}                  {xo0.T0 xo0.T1 xo0.T2 xo1.T0 xo1.T1 xo1.T2}
        {a{0:10:3}b{5:5}}                 {a0b5 a3b5 a6b5 a9b5}
        {T{0:1} T1 T{1:2}}                {T0 T1 T2}
        {CODE[0] x1.M}                    {CODE[0] x1.M}
        {}                                {}
    }
    set bad {}; set n 0
    foreach {in want} $cases {
        set got [zidal::probes_expand $in]
        incr n
        puts "  '$in' -> [llength $got] name(s): [lrange $got 0 6]"
        if {$got ne [lrange $want 0 end]} { lappend bad "'$in' gave '$got', want '$want'" }
    }
    set full [zidal::probes_expand {xo{0:31}.T{0:6} T{7:255:8} XREF}]
    puts "  the 8-bit line's probes: [llength $full] ([lindex $full 0] .. [lindex $full 223], [lindex $full 224] .. [lindex $full 255], [lindex $full 256])"
    if {[llength $full] != 257 || [lindex $full 223] ne "xo31.T6" || [lindex $full 255] ne "T255"} { lappend bad "the 8-bit line's list is wrong" }
    # malformed ranges must be errors
    set malformed [list "T\{0:3" "T0:3\}" "T\{\}" "T\{a:3\}" "T\{0:\}" "T\{:3\}" "T\{3:1\}" "T\{0:3:0\}" "T\{01:3\}" \
        "T\{-1:3\}" "T\{0:3\}\}" "T\{\{0:3\}" "T\{0:3:2:1\}" "T\{0.5:3\}" "T\{0:999999999\}"]
    set caught 0
    foreach m $malformed {
        if {[catch {zidal::probes_expand $m} e]} { incr caught; puts "  '$m' -> error: $e" } else { lappend bad "'$m' expanded to [llength $e] name(s)" }
    }
    # bench templates: none -> "", two PROBES lines -> error
    set d $::tbuild/probes/expand; file delete -force $d; file mkdir $d
    zidal::write_file $d/none.spice "* a bench\n* PINS: A B\n"
    zidal::write_file $d/two.spice "* PROBES: T0\n* PROBES: T1\n"
    zidal::write_file $d/one.spice "* PINS: A B\n*  PROBES:  T{0:1}  XREF \n"
    if {[zidal::bench_probes $d/none.spice] ne ""} { lappend bad "a template without PROBES gave probes" }
    if {![catch {zidal::bench_probes $d/two.spice}]} { lappend bad "two PROBES lines were accepted" }
    if {[zidal::bench_probes $d/one.spice] ne {T0 T1 XREF}} { lappend bad "one.spice gave [zidal::bench_probes $d/one.spice]" }
    set real [zidal::bench_probes $zidal::root/blocks/dcdl_slice/bench/delay.spice]
    puts "  blocks/dcdl_slice/bench/delay.spice: $real"
    if {$real ne {T0 T1 T2 T3}} { lappend bad "the slice's delay bench declares '$real'" }
    list [expr {$bad eq ""}] "$n expansions, $caught/[llength $malformed] malformed ranges refused, templates read[expr {$bad eq "" ? "" : "; [join $bad {; }]"}]"
}

# The clean 8-bit line: every probe of its benches (blocks/dcdl/bench) and of the fixture
# tests/cases/probes/dcdl paired; the pairing's flat extraction is, device by
# device with every net by name, the real build's extraction before extresist (pex/dcdl.<rc>.spice.cnet,
# parameters aside: its capacitance-less run gives other as/ps to source-drain-shorted devices), and
# every probe is a node of pex/dcdl.nom.spice.
set ::tests(probes.clean_dcdl_pairs) {
    set bd [tprobe::copy clean dcdl]
    # the real block's benches (their union) and the fixture of tests/cases/probes/dcdl (the 257 tap
    # outputs and XREF), each on the same copy
    set real {}
    foreach t [t::files $zidal::root/blocks/dcdl/bench/*.spice] { foreach x [zidal::bench_probes $t] { if {$x ni $real} { lappend real $x } } }
    lassign [tprobe::lvs $zidal::root/blocks/dcdl $bd] rcr liner rr pr dtr
    puts "  blocks/dcdl ([llength $real] probes declared): $liner"
    set okreal [expr {$rcr == 0 && [llength $real] > 0 && [dict keys $pr] eq $real && ![dict size [tprobe::bad $pr]] &&
                      [dict get $rr probes] == [llength $real] && [dict get $rr probes_unpaired] == 0}]
    lassign [tprobe::lvs $zidal::root/tests/cases/probes/dcdl $bd] rc line r p dt
    puts "  tests/cases/probes/dcdl: $line"
    set want [zidal::bench_probes $zidal::root/tests/cases/probes/dcdl/bench/probes.spice]
    set bad [tprobe::bad $p]
    # the naming: the flat extraction's devices and nets against the real build's extractions
    lassign [tprobe::same_naming $bd dcdl] rcs diff ndev
    set pex [zidal::read_file $::build/dcdl/pex/dcdl.nom.spice]
    set nodes {}
    foreach l [probes::spice_lines $pex] { foreach t [lrange [regexp -all -inline {\S+} $l] 1 end] { dict set nodes $t 1 } }
    set notpex [lmap x [concat $want $real] { expr {[dict exists $nodes $x] ? [continue] : $x} }]
    puts "  fixture probes: [dict size $p] in probes.tsv, [expr {[dict size $p] - [dict size $bad]}] paired; result: probes [dict get $r probes] unpaired [dict get $r probes_unpaired] errors [dict get $r errors]; [format %.1f $dt] s"
    puts "  naming: $ndev devices of the flat extraction, nets by name, against pex/dcdl.<rc>.spice.cnet: [expr {$diff eq "" ? "identical for [join $rcs {, }]" : "DIFFERENT for [join $diff {, }]"}]; probes not a node of pex/dcdl.nom.spice: [llength $notpex] [lrange $notpex 0 5]"
    list [expr {$okreal && $rc == 0 && [string match "OK *257 probed net(s) paired*" $line] && [dict keys $p] eq $want && ![dict size $bad] &&
                [dict get $r probes] == 257 && [dict get $r probes_unpaired] == 0 && [dict get $r errors] == 0 &&
                $diff eq "" && ![llength $notpex]}] \
        "blocks/dcdl: [dict size $pr] probes, [expr {$okreal ? "all paired" : "NOT all paired"}] ([format %.1f $dtr] s); fixture: [dict size $p] paired ([format %.1f $dt] s); flat extraction named as pex ([join $rcs {, }]): [expr {$diff eq "" ? "yes" : "NO"}]; [llength $notpex] probe(s) not a node of pex/dcdl.nom.spice"
}

set ::tests(probes.clean_slice_pairs) {
    set bd [tprobe::copy clean dcdl_slice]
    lassign [tprobe::lvs $zidal::root/blocks/dcdl_slice $bd] rc line r p dt
    puts "  $line"
    lassign [tprobe::same_naming $bd dcdl_slice] rcs diff ndev
    puts "  probes.tsv: [join [lmap {k v} $p {string cat $k = $v}] {, }]; naming: $ndev flat devices [expr {$diff eq "" ? "identical to pex .cnet ([join $rcs {, }])" : "DIFFERENT from pex .cnet ([join $diff {, }])"}]; [format %.1f $dt] s"
    list [expr {$rc == 0 && [dict keys $p] eq {T0 T1 T2 T3} && ![dict size [tprobe::bad $p]] && [dict get $r probes] == 4 &&
                [dict get $r probes_unpaired] == 0 && [dict get $r errors] == 0 && $diff eq ""}] \
        "T0..T3 paired, [format %.1f $dt] s"
}

# A planted label swap (tests/cases/probes/<script> on the copy's layout) must fail LVS through the
# pairing alone: netgen's ordinary verdict matches, supplies whole, the only reason the probes; the
# probes that fail are exactly the swapped ones, each naming the other's net.
proc tprobe::swap {name b bdir script expect} {
    set bd [tprobe::copy $name $b]
    lassign [t::sh tclsh $zidal::root/tests/cases/probes/$script $bd/layout] src sout
    if {$src} { error "the planted swap did not apply: $sout" }
    puts "  planted: [string trim $sout]"
    lassign [tprobe::lvs $bdir $bd] rc line r p dt
    puts "  [string range $line 0 400]"
    set bad [tprobe::bad $p]
    set wrong {}
    dict for {k v} $bad {
        if {$k ni $expect || ![regexp {^on another net: the layout's (\S+) pairs with schematic net (\S+)$} $v -> a s] || $a ne $k || $s ni $expect || $s eq $k} {
            lappend wrong "$k: $v"
        }
    }
    set missed [lmap k $expect { expr {[dict exists $bad $k] ? [continue] : $k} }]
    set k1 [lindex $expect 0]
    puts "  e.g. $k1: [expr {[dict exists $p $k1] ? [dict get $p $k1] : "-"}]"
    puts "  ordinary netgen: [expr {[tprobe::netgen_match $bd] ? "match" : "NO match"}]; result: match [dict get $r match] supplies_split [dict get $r supplies_split] probes [dict get $r probes] unpaired [dict get $r probes_unpaired] errors [dict get $r errors]; [format %.1f $dt] s"
    set ok [expr {$rc != 0 && [string match "FAIL lvs $b: [llength $expect] of * probed net(s) not paired*" $line] &&
                  [tprobe::netgen_match $bd] && [dict get $r match] == 1 &&
                  [dict get $r supplies_split] == 0 && [dict get $r probes_unpaired] == [llength $expect] &&
                  [dict get $r errors] == [llength $expect] && $wrong eq "" && $missed eq "" && ![file exists $bd/lvs/ok]}]
    list $ok "[dict size $bad] of [dict size $p] probes unpaired (want [llength $expect]), ordinary LVS match [dict get $r match][expr {$wrong eq "" ? "" : "; unexpected: [join [lrange $wrong 0 3] {; }]"}][expr {$missed eq "" ? "" : "; NOT caught: [join $missed {, }]"}]"
}
set ::tests(probes.oct_label_swap_fails) {
    tprobe::swap octswap dcdl $zidal::root/tests/cases/probes/dcdl swap_oct_T2_T3.tcl [zidal::probes_expand {xo{0:31}.T{2:3}}]
}
set ::tests(probes.top_label_swap_fails) {
    tprobe::swap topswap dcdl $zidal::root/tests/cases/probes/dcdl swap_dcdl_T15_T23.tcl {T15 T23}
}
set ::tests(probes.slice_label_swap_fails) {
    tprobe::swap sliceswap dcdl_slice $zidal::root/blocks/dcdl_slice swap_slice_T1_T2.tcl {T1 T2}
}

# The reading of netgen's flat report (probes::verdict) on the clean slice's report altered: the
# top verdict gone, the pin table gone, a garbled pin row, a symmetry resolved by pin name, a count
# mismatch -- each must stop the verdict "match"; the report as written gives "match" with the
# probes' rows.
set ::tests(probes.netgen_report_strict) {
    set bd [tprobe::copy report dcdl_slice]
    lassign [tprobe::lvs $zidal::root/blocks/dcdl_slice $bd] rc line r p dt
    if {$rc} { error "the clean copy failed: $line" }
    set rep [zidal::read_file $bd/lvs/probes/netgen.out]
    lassign [probes::verdict $rep dcdl_slice] v0 rows0
    set al [lsearch -all -inline -index 0 -glob $rows0 zidal_probe_*]
    puts "  as written: $v0, [llength $rows0] pin rows, [llength $al] of them probe ports"
    set i [string last "\nSubcircuit pins:" $rep]
    set j [string first "\n-------------------------------------------|" $rep $i]
    set j [string first "\n" $rep $j+1]
    set cases [list \
        "no unique match"      [string map {"Netlists match uniquely." "Netlists do not match." "Circuits match uniquely." "Netlists do not match."} $rep] \
        "no pin table"         [string range $rep 0 $i] \
        "garbled row"          "[string range $rep 0 $j]T0 T1   | T0\n[string range $rep $j+1 end]" \
        "three columns"        "[string range $rep 0 $j]T0 | T0 | T1\n[string range $rep $j+1 end]" \
        "pin-name symmetry"    [string map {"Resolving symmetries by property value." "Resolving symmetries by property value.\nResolving symmetries by pin name."} $rep] \
        "count mismatch"       [regsub -line {^(Number of nets: \d+ +)\|(.*)$} $rep {\1|\2 **Mismatch**}] \
        "empty report"         "" ]
    set missed {}
    foreach {what text} $cases {
        lassign [probes::verdict $text dcdl_slice] v rows
        puts "  $what: $v"
        if {$v eq "match"} { lappend missed $what }
    }
    list [expr {$v0 eq "match" && [llength $al] == 4 && $missed eq ""}] \
        "as written: $v0 ([llength $al] probe rows); [expr {[llength $cases] / 2 - [llength $missed]}]/[expr {[llength $cases] / 2}] altered reports refused[expr {$missed eq "" ? "" : "; NOT refused: [join $missed {, }]"}]"
}

# Probes the extraction does not hold (TD: a schematic net the layout leaves unlabelled; T9: a net of
# neither) fail LVS, each named; a malformed PROBES line fails LVS before anything runs.
set ::tests(probes.absent_probe_fails) {
    set bd [tprobe::copy absent dcdl_slice]
    lassign [tprobe::lvs $zidal::root/tests/cases/probes/absent/dcdl_slice $bd] rc line r p dt
    puts "  $line"
    dict for {k v} $p { puts "    $k\t$v" }
    set ok [expr {$rc != 0 && [string match "*2 of 6 probed net(s) not paired*TD (*T9 (*" $line] &&
                  [dict get $p TD] eq "absent from the layout (no net of that name in the flat extraction)" &&
                  [string match "absent from the schematic*absent from the layout*" [dict get $p T9]] &&
                  [dict keys [tprobe::bad $p]] eq {TD T9} && [dict get $r probes_unpaired] == 2 && [dict get $r match] == 1}]
    set bd2 [tprobe::copy malformed dcdl_slice]
    lassign [t::sh tclsh flow/lvs.tcl $zidal::root/tests/cases/probes/malformed/dcdl_slice $bd2] rc2 out2
    puts "  malformed: [string trim $out2]"
    set ok2 [expr {$rc2 != 0 && [string match "FAIL lvs dcdl_slice: PROBES of probes.spice: *malformed probe range*" [string trim $out2]] &&
                   ![file exists $bd2/lvs/probes.tsv] && ![file exists $bd2/lvs/ok]}]
    list [expr {$ok && $ok2}] "TD: [dict get $p TD]; T9 absent on both sides; malformed PROBES: [expr {$ok2 ? "LVS failed" : "NOT refused"}]"
}

# The reader of probes.tsv (probes::read_tsv, probes::unpaired): the planted files of
# tests/cases/probes/tsv/ (garbled, truncated, one probe not paired) and a missing file must each
# give the probes T0..T3 as not paired; good.tsv must give none.  The format: first line exactly
# "probe<TAB>status", then per probe "<probe><TAB><status>", status "paired" or why not.
set ::tests(probes.tsv_reader_strict) {
    set dir $zidal::root/tests/cases/probes/tsv
    set want {T0 T1 T2 T3}
    set bad {}
    foreach f [t::files $dir/*.tsv] {
        set u [probes::unpaired $f $want]
        puts "  [file tail $f]: [expr {$u eq "" ? "all paired" : [string map [list $dir/ ""] [join $u { | }]]}]"
        if {([file tail $f] eq "good.tsv") != ($u eq "")} { lappend bad [file tail $f] }
    }
    set u [probes::unpaired $dir/no_such_file.tsv $want]
    puts "  no_such_file.tsv: [string map [list $dir/ ""] [join $u { | }]]"
    if {$u eq ""} { lappend bad missing }
    # what flow/lvs.tcl writes reads back
    set d $::tbuild/probes/tsv; file delete -force $d; file mkdir $d
    probes::write_tsv $d/w.tsv [dict create T0 paired T1 "on another net:\tx\ny" T2 ""]
    set back [probes::read_tsv $d/w.tsv]
    puts "  written and read back: $back"
    if {[dict get $back T0] ne "paired" || [dict get $back T1] ne "on another net: x y" || [dict get $back T2] eq "paired"} { lappend bad write_tsv }
    list [expr {$bad eq ""}] "[llength [t::files $dir/*.tsv]] planted files + a missing one[expr {$bad eq "" ? ": all refused but good.tsv" : "; WRONG: [join $bad {, }]"}]"
}
