# flow/datasheet.tcl -- one generated datasheet page per block, nothing typed by hand.
#   tclsh flow/datasheet.tcl ?build=build? ?set=short|long?
# For every block of blocks/ with results in <build>, writes <build>/<b>/datasheet.md and its
# plots (<build>/<b>/*.png, with the gnuplot script and data beside each): name, pins (the
# symbol's pin order), description (first line of blocks/<b>/README.md), area (the layout
# step's bounding box), every spec row of the block (worst value on the limited side with the
# corner, supplies, condition and view where it occurs, margin, verdict: the same result
# files and the same limits check.tcl holds), the Monte Carlo summary (flow/mcreport.tcl) and
# the independent checks (xcheck::run) of the block, then the plots.
# Prints "datasheet <b>: <path>" per block; exits 1 on a failure (no results: "run make first").
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] xcheck.tcl]
source [file join [file dirname [info script]] plot.tcl]
source [file join [file dirname [info script]] wave.tcl]
namespace eval ds {
    # plot rules: procs called as <rule> <ctx>; each returns a list of {png caption}.
    # A later block adds its own (duty error against input duty, lock waveform) here.
    variable rules {ds::plot_waves ds::plot_delay_vs_code ds::plot_taps ds::plot_tap_vs_corner}
}

# ---------------------------------------------------------------- block facts
# blocks of blocks/ (folders holding <b>.sch) with at least one result file in the build
proc ds::blocks {build} {
    set out {}
    foreach dir [lsort [glob -nocomplain -type d [file join $zidal::root blocks *]]] {
        set b [file tail $dir]
        if {![file exists [file join $dir $b.sch]]} continue
        set bd [file join $build $b]
        if {[llength [concat [glob -nocomplain [file join $bd runs * * * result.tsv]] \
                [glob -nocomplain [file join $bd {drc,guardring,lvs} result.tsv]] \
                [glob -nocomplain [file join $bd pex * result.tsv]]]]} { lappend out $b }
    }
    return $out
}

# pins of the symbol: {name dir} in the symbol's order (pinnumber when every pin has one,
# else the order of the file, which is xschem's netlisting order)
proc ds::pins {b} {
    set sym [file join $zidal::root blocks $b $b.sym]
    if {![file readable $sym]} { return {} }
    set pins {}; set allnum 1
    foreach line [split [zidal::read_file $sym] \n] {
        if {![regexp {^B 5 .*\{(.*)\}\s*$} $line -> attrs]} continue
        if {![regexp {(?:^|\s)name=(\S+)} $attrs -> name]} continue
        set dir ""; regexp {(?:^|\s)dir=(\S+)} $attrs -> dir
        set num ""; regexp {(?:^|\s)pinnumber=(\d+)} $attrs -> num
        if {$num eq ""} { set allnum 0 }
        lappend pins [list $name $dir $num]
    }
    if {$allnum} { set pins [lsort -integer -index 2 $pins] }
    return [lmap p $pins {lrange $p 0 1}]
}

# first line of blocks/<b>/README.md without the heading mark and the "<b> - " lead-in
proc ds::description {b} {
    set f [file join $zidal::root blocks $b README.md]
    if {![file readable $f]} { return "" }
    set line [lindex [split [string trim [zidal::read_file $f]] \n] 0]
    set line [string trim [string trimleft $line "#"]]
    regsub "^[string map {. \\.} $b]\\s*(\u2014|\u2013|-+|:)\\s*" $line "" line
    return $line
}

proc ds::corner {name} {
    foreach c [zidal::corners "" long] { if {[dict get $c name] eq $name} { return $c } }
    return {}
}

# ---------------------------------------------------------------- conditions
proc ds::num {x} { return [format %g $x] }
proc ds::mhz {f} { return "[ds::num [expr {$f/1e6}]] MHz" }

# the condition carried by a result key (the part after @): vh -> VDDH, f -> frequency,
# c -> code, r/f -> edge, in -> static input level, t -> tap output, mc -> Monte Carlo run
proc ds::key_cond {key} {
    set out [dict create]
    set at [string first @ $key]
    if {$at < 0} { return $out }
    foreach t [split [string range $key [expr {$at+1}] end] _] {
        if {[regexp {^vh([-+0-9.eE]+)$} $t -> v] && [string is double -strict $v]} { dict set out vddh $v; continue }
        if {[regexp {^f([-+0-9.eE]+)$} $t -> v] && [string is double -strict $v]} { dict set out freq $v; continue }
        if {[regexp {^c(\d+)$} $t -> v]} { dict lappend out text "code $v"; continue }
        if {$t eq "r"} { dict lappend out text "rising edge"; continue }
        if {$t eq "f"} { dict lappend out text "falling edge"; continue }
        if {[regexp {^in([01])$} $t -> v]} { dict lappend out text "input held [expr {$v ? "high" : "low"}]"; continue }
        if {[regexp {^t(\d+)$} $t -> v]} { dict lappend out text "tap output T$v"; continue }
        if {[regexp {^mc(\d+)$} $t -> v]} { dict lappend out text "Monte Carlo run $v"; continue }
        dict lappend out text $t
    }
    return $out
}

# "ss, 100 C, VDD 1.62 V, VDDH 3.00 V, 160 MHz, code 2" for a simulation result; the
# corner's own values come from the run's run.info (as simulated), else spec/corners.tsv
proc ds::sim_cond {b corner file key} {
    set info [file join [file dirname $file] run.info]
    set c [expr {[file readable $info] ? [zidal::read_result $info] : [ds::corner $corner]}]
    set kc [ds::key_cond $key]
    set name $corner
    if {[dict exists $c model] && [string match *_mm [dict get $c model]]} { append name " (mismatch)" }
    set parts [list $name]
    if {[dict exists $c temp]} { lappend parts "[ds::num [dict get $c temp]] C" }
    if {[dict exists $c vdd]}  { lappend parts "VDD [format %.2f [dict get $c vdd]] V" }
    set haspin [expr {"VDDH" in [lmap p [ds::pins $b] {lindex $p 0}]}]
    if {[dict exists $kc vddh]} {
        lappend parts "VDDH [format %.2f [dict get $kc vddh]] V"
    } elseif {$haspin && [dict exists $c vddh]} {
        lappend parts "VDDH [format %.2f [dict get $c vddh]] V"
    }
    if {[dict exists $kc freq]} { lappend parts [ds::mhz [dict get $kc freq]] }
    if {[dict exists $kc text]} { lappend parts {*}[dict get $kc text] }
    return [join $parts ", "]
}

# "30 runs", or "180 samples of 30 runs" when a figure pools several values per run
proc ds::mc_n {res fig} {
    set n [dict get $res ${fig}_n]
    if {[dict exists $res mc_runs] && [dict get $res mc_runs] != $n} { return "$n samples of [dict get $res mc_runs] runs" }
    return "$n runs"
}

proc ds::view_name {v} {
    switch -- $v { sch { return schematic } pex { return extracted } layout { return layout } default { return $v } }
}

# ---------------------------------------------------------------- one spec row
# does result key k count for the row's key pattern? (the checker's own rule, check::pick)
proc ds::matches {k pattern} { expr {[check::pick [dict create $k 0] $pattern] ne ""} }

# Every value a row holds for block b, with where it came from: list of
# {value key corner view file}; the same files (check::sources) and keys (check::pick)
# the checker reads.
proc ds::points {row build set} {
    set pts {}
    foreach s [check::sources $row $build $set] {
        lassign $s c v f
        if {![file readable $f]} continue
        set res [zidal::read_result $f]
        foreach pat [dict get $row result] {
            dict for {k x} $res { if {[ds::matches $k $pat]} { lappend pts [list $x $k $c $v $f] } }
        }
    }
    return $pts
}

# where a point was measured: {condition view}
proc ds::where {row b pt set} {
    lassign $pt x k c v f
    lassign [split [dict get $row bench] /] - bench
    switch -- $bench {
        drc - guardring - lvs { return [list "layout ($bench step)" "layout (GDS)"] }
        pex {
            # check::sources gives {block rc-style file} for extraction rows
            set used [lmap cr [zidal::corners "" $set] {expr {[dict get $cr rc] eq $v ? [dict get $cr name] : [continue]}}]
            return [list "extraction RC style $v (corner [join $used {, }])" "extracted (RC $v)"]
        }
    }
    set cond [ds::sim_cond $b $c $f $k]
    # Monte Carlo figures: runs, mean, sigma and the 3-sigma bounds from the same file
    if {[regexp {^(.+)_(lo3s|hi3s|mu|sigma|min|max)$} [lindex [split $k @] 0] -> fig]} {
        set res [zidal::read_result $f]
        if {[dict exists $res ${fig}_n]} {
            append cond "; Monte Carlo [ds::mc_n $res $fig]: mean [check::fmt [dict get $res ${fig}_mu]],\
                sigma [check::fmt [dict get $res ${fig}_sigma]], -3s [check::fmt [dict get $res ${fig}_lo3s]],\
                +3s [check::fmt [dict get $res ${fig}_hi3s]]"
        }
    }
    set view [ds::view_name $v]
    if {$v eq "pex" && [file readable [file join [file dirname $f] run.info]]} {
        append view " (RC [dict get [zidal::read_result [file join [file dirname $f] run.info]] rc])"
    }
    return [list $cond $view]
}

# The sides a row is judged on: {side limit worst-point}; both extremes when it has no limit
proc ds::sides {row pts} {
    if {$pts eq ""} { return {} }
    set lo [lindex [lsort -real -index 0 $pts] 0]
    set hi [lindex [lsort -real -index 0 $pts] end]
    set out {}
    if {[dict get $row min] ne ""} { lappend out [list min [dict get $row min] $lo] }
    if {[dict get $row max] ne ""} { lappend out [list max [dict get $row max] $hi] }
    if {$out eq ""} { set out [list [list min "" $lo] [list max "" $hi]] }
    return $out
}

# margin to the limit, positive inside: {margin percent-of-|limit| ("" when the limit is 0)}
proc ds::margin {side lim x} {
    if {$lim eq ""} { return {"" ""} }
    set m [expr {$side eq "min" ? $x - $lim : $lim - $x}]
    set p [expr {$lim == 0 ? "" : 100.0*$m/abs($lim)}]
    return [list $m $p]
}

proc ds::cell {s} { string map {| /} $s }

# ---------------------------------------------------------------- plots
# series colours by corner (the corner list's order), dash by view
proc ds::color {i} { lindex $plot::colors [expr {$i % [llength $plot::colors]}] }
proc ds::set_corners {set} { lmap c [zidal::corners "" $set] {dict get $c name} }
proc ds::bench_rows {ctx bench} {
    lmap r [dict get $ctx rows] {expr {[dict get $r bench] eq "[dict get $ctx block]/$bench" ? $r : [continue]}}
}
# benches the block's spec rows read (simulation benches only)
proc ds::spec_benches {ctx} {
    set out {}
    foreach r [dict get $ctx rows] {
        lassign [split [dict get $r bench] /] blk bench
        if {$blk eq [dict get $ctx block] && $bench ni $out} { lappend out $bench }
    }
    return $out
}
# the DUT pin on each bench node: the bench's "Xdut <nodes> dut" line against its PINS header
proc ds::node_pins {b bench} {
    set f [file join $zidal::root blocks $b bench $bench.spice]
    if {![file readable $f]} { return {} }
    set t [zidal::read_file $f]
    set map {}
    if {[regexp -line {^\*\s*PINS:\s*(.*)$} $t -> pins] && [regexp -nocase -line {^Xdut\s+(.*)\s+dut\s*$} $t -> nodes]} {
        foreach n [string trim $nodes] p [string trim $pins] { if {$n ne ""} { dict set map [string tolower $n] $p } }
    }
    return $map
}

# wrdata tables wave_<nodes>_<condition>.txt of a run: the nodes against time, at the typical
# corner (first of the set) and at the corner where the bench's delay rows (ps, upper limit)
# are worst, both views on one plot per corner
proc ds::plot_waves {ctx} {
    dict with ctx {}
    set out {}
    foreach bdir [lsort [glob -nocomplain -type d [file join $build $block runs *]]] {
        set bench [file tail $bdir]
        set files [glob -nocomplain [file join $bdir * * wave_*.txt]]
        if {$files eq ""} continue
        set corners [list [lindex [ds::set_corners $set] 0]]
        set worst ""; set wc ""
        foreach r [ds::bench_rows $ctx $bench] {
            if {[dict get $r unit] ne "ps" || [dict get $r max] eq ""} continue
            foreach p [ds::points [dict replace $r block $block] $build $set] {
                if {$worst eq "" || [lindex $p 0] > $worst} { set worst [lindex $p 0]; set wc [lindex $p 2] }
            }
        }
        if {$wc ne "" && $wc ni $corners} { lappend corners $wc }
        set npins [ds::node_pins $block $bench]
        set tags [lsort -unique [lmap f $files {file tail $f}]]
        foreach tag $tags {
            set cond [regsub {^wave_(.*)\.txt$} $tag {\1}]
            set ctoks {}; set ntoks {}
            foreach t [split $cond _] { if {[regexp {^(vh|f|c)[0-9]} $t]} { lappend ctoks $t } else { lappend ntoks $t } }
            foreach c $corners {
                set series {}; set vn {}; set allv 1
                foreach v {sch pex} dash {1 2} {
                    set f [file join $bdir $c $v $tag]
                    if {![file readable $f]} continue
                    lappend vn [ds::view_name $v]
                    set w [wave::load $f]
                    set t [dict get $w time]
                    set k 0
                    foreach col [dict keys $w] {
                        if {$col eq "time"} continue
                        if {![string match v(*) $col]} { set allv 0 }
                        set node [string tolower [regsub {^v\((.*)\)$} $col {\1}]]
                        set name [expr {[dict exists $npins $node] ? [dict get $npins $node] : $col}]
                        set pts {}
                        foreach x $t y [dict get $w $col] { lappend pts [list [expr {$x*1e9}] $y] }
                        lappend series [dict create title "$name, [ds::view_name $v]" points $pts \
                            style lines dash $dash color [ds::color $k] width [expr {$dash == 1 ? 2.5 : 1.5}]]
                        incr k
                    }
                }
                if {$series eq ""} continue
                set v0 [expr {[file readable [file join $bdir $c sch $tag]] ? "sch" : "pex"}]
                set cc [ds::sim_cond $block $c [file join $bdir $c $v0 result.tsv] @[join $ctoks _]]
                set names [lsort -unique [lmap s $series {lindex [split [dict get $s title] ,] 0}]]
                set png [file join $build $block wave_${bench}_[join [concat [list $c] $ntoks $ctoks] _].png]
                plot::xy $png [dict create title "$block/$bench: [join $names { and }], $cc" \
                    xlabel "time (ns)" ylabel [expr {$allv ? "voltage (V)" : "value (V or A)"}] size 1000,520 xfix 1] $series
                lappend out [list $png "[join $names { and }] against time, [join [lmap v $vn {expr {$v eq "schematic" ? "schematic (solid)" : "extracted (dashed)"}}] { and }], $cc"]
            }
        }
    }
    return $out
}

# per-code edge delays (keys tdr/tdf@c<k>_f<f>) of a bench the spec rows read: delay of each
# edge against code, every corner and both views, one plot per frequency
proc ds::plot_delay_vs_code {ctx} {
    dict with ctx {}
    set out {}
    foreach bench [ds::spec_benches $ctx] {
        set data {}; set freqs {}
        foreach c [ds::set_corners $set] {
            foreach v {sch pex} {
                set f [file join $build $block runs $bench $c $v result.tsv]
                if {![file readable $f]} continue
                dict for {k x} [zidal::read_result $f] {
                    # (a bench without frequencies, e.g. the line's pulse trains: keys td<e>@c<k>)
                    if {[regexp {^td([rf])@c(\d+)(?:_f(.+))?$} $k -> e code fr]} {
                        if {$fr eq ""} { set fr - }
                        dict lappend data $fr,$c,$v,$e [list $code $x]
                        if {$fr ni $freqs} { lappend freqs $fr }
                    }
                }
            }
        }
        foreach fr [lsort $freqs] {
            set series {}; set ci 0; set codes {}
            foreach c [ds::set_corners $set] {
                foreach v {sch pex} dash {1 2} {
                    foreach e {r f} pt {7 9} en {rise fall} {
                        if {![dict exists $data $fr,$c,$v,$e]} continue
                        set pts [lsort -integer -index 0 [dict get $data $fr,$c,$v,$e]]
                        foreach p $pts { if {[lindex $p 0] ni $codes} { lappend codes [lindex $p 0] } }
                        lappend series [dict create title "$c, [ds::view_name $v], $en" points $pts \
                            color [ds::color $ci] dash $dash pt $pt width 2]
                    }
                }
                incr ci
            }
            if {$series eq ""} continue
            set at [expr {$fr eq "-" ? "" : " at [ds::mhz $fr]"}]
            set png [file join $build $block delay_vs_code_${bench}[expr {$fr eq "-" ? "" : "_f$fr"}].png]
            # (many codes, far apart: tics at every tenth of the range)
            set cs [lsort -integer $codes]
            set xt [expr {[llength $cs] <= 12 ? [lmap k $cs {list $k $k}] : {}}]
            plot::xy $png [dict create title "$block/$bench: edge delay against code$at" \
                xlabel "code" ylabel "delay (ps)" size 1000,600 xtics $xt] $series
            lappend out [list $png "delay of each edge against code$at, every corner, schematic (solid) and extracted (dashed)"]
        }
    }
    return $out
}

# each tap's own delay (keys step@t<j>_<e>: tap j -> j+1, the mean of the two edges) against the
# tap, every corner and both views (the 8-bit line's chain)
proc ds::plot_taps {ctx} {
    dict with ctx {}
    set out {}
    foreach bench [ds::spec_benches $ctx] {
        set series {}; set ci 0
        foreach c [ds::set_corners $set] {
            foreach v {sch pex} dash {1 2} {
                set f [file join $build $block runs $bench $c $v result.tsv]
                if {![file readable $f]} continue
                set r [zidal::read_result $f]
                set pts {}
                for {set j 0} {[dict exists $r step@t${j}_r] && [dict exists $r step@t${j}_f]} {incr j} {
                    lappend pts [list $j [expr {([dict get $r step@t${j}_r] + [dict get $r step@t${j}_f]) / 2.0}]]
                }
                if {[llength $pts] < 2} continue
                lappend series [dict create title "$c, [ds::view_name $v]" points $pts style lines \
                    color [ds::color $ci] dash $dash width [expr {$dash == 1 ? 2 : 1.5}]]
            }
            incr ci
        }
        if {$series eq ""} continue
        set png [file join $build $block taps_$bench.png]
        plot::xy $png [dict create title "$block/$bench: each tap's delay (tap j -> j+1, mean of the edges)" \
            xlabel "tap j" ylabel "delay (ps)" size 1000,560] $series
        lappend out [list $png "each tap's delay against the tap, mean of the two edges, every corner, schematic (solid) and extracted (dashed)"]
    }
    return $out
}

# tap delay (keys tap@f<f>) of a bench the spec rows read, against corner (the set's order),
# both views and every frequency, with the row's limits
proc ds::plot_tap_vs_corner {ctx} {
    dict with ctx {}
    set out {}
    foreach bench [ds::spec_benches $ctx] {
        set rows [lmap r [ds::bench_rows $ctx $bench] {expr {"tap" in [dict get $r result] ? $r : [continue]}}]
        if {$rows eq ""} continue
        set cs [ds::set_corners $set]
        set data {}; set freqs {}
        foreach c $cs i [lsearch -all $cs *] {
            foreach v {sch pex} {
                set f [file join $build $block runs $bench $c $v result.tsv]
                if {![file readable $f]} continue
                dict for {k x} [zidal::read_result $f] {
                    if {[regexp {^tap@f(.+)$} $k -> fr]} {
                        dict lappend data $v,$fr [list $i $x]
                        if {$fr ni $freqs} { lappend freqs $fr }
                    }
                }
            }
        }
        if {$data eq ""} continue
        # colour by frequency, dash by view; the frequencies sit side by side at each corner
        # (open markers), so equal values stay visible
        set series {}
        set frs [lsort -real $freqs]; set nf [llength $frs]
        foreach v {sch pex} dash {1 2} {
            foreach fr $frs j [lsearch -all $frs *] pt {6 4 8 10 12 14} {
                if {![dict exists $data $v,$fr]} continue
                set dx [expr {0.05*($j - ($nf-1)/2.0)}]
                set pts [lmap p [dict get $data $v,$fr] {list [expr {[lindex $p 0] + $dx}] [lindex $p 1]}]
                lappend series [dict create title "[ds::view_name $v], [ds::mhz $fr]" points $pts \
                    color [ds::color $j] dash $dash pt [expr {$v eq "sch" ? $pt : $pt + 1}] ps 1.5]
            }
        }
        set hl {}
        foreach r $rows {
            foreach side {min max} { if {[dict get $r $side] ne ""} { lappend hl [list [dict get $r $side] "[dict get $r id] $side [dict get $r $side] [dict get $r unit]"] } }
        }
        set png [file join $build $block tap_vs_corner_$bench.png]
        set xt {}; foreach c $cs i [lsearch -all $cs *] { lappend xt [list "$c\n[ds::num [dict get [ds::corner $c] temp]] C" $i] }
        plot::xy $png [dict create title "$block/$bench: tap delay against corner" xlabel "corner" \
            ylabel "tap delay (ps)" xtics $xt hlines $hl size 900,540] $series
        lappend out [list $png "tap delay against corner, schematic and extracted, with the limits of [join [lmap r $rows {dict get $r id}] {, }]"]
    }
    return $out
}

# ---------------------------------------------------------------- the page
proc ds::page {b build set} {
    set rows [lmap r [zidal::read_tsv [zidal::spec_file]] {expr {$b in [dict get $r block] ? $r : [continue]}}]
    set unmet {}
    foreach u [zidal::read_tsv [zidal::unmet_file]] { dict set unmet [dict get $u id] 1 }
    set md "# $b\n\n"
    set desc [ds::description $b]
    if {$desc ne ""} { append md "$desc\n\n" }
    # facts
    set pins [ds::pins $b]
    append md "| | |\n|---|---|\n"
    append md "| Pins (symbol order) | [join [lmap p $pins {expr {[lindex $p 1] ne "" ? "[lindex $p 0] ([lindex $p 1])" : [lindex $p 0]}}] {, }] |\n"
    set lr [file join $build $b layout result.tsv]
    set area "no layout"
    if {[file readable $lr]} {
        set l [zidal::read_result $lr]
        if {[dict exists $l width_um]} {
            set a [dict get $l area_um2]
            set area "[format %.3f [dict get $l width_um]] x [format %.3f [dict get $l height_um]] um (GDS extent, every layer) =\
                [format %.2f $a] um2 = [format %.6f [expr {$a*1e-6}]] mm2"
            if {[dict exists $l mag_width_um]} {
                append area "; Magic cell box [format %.3f [dict get $l mag_width_um]] x [format %.3f [dict get $l mag_height_um]] um"
            }
        } else { set area "not recorded in $lr (re-run flow/layout.tcl)" }
    }
    append md "| Area | $area |\n"
    set cs [ds::set_corners $set]
    set hv [expr {"VDDH" in [lmap p $pins {lindex $p 0}]}]
    append md "| Corners (set $set) | [join [lmap c $cs {set r [ds::corner $c]; format "%s: %s C, VDD %.2f V%s, RC %s" $c [ds::num [dict get $r temp]] [dict get $r vdd] [expr {$hv ? [format ", VDDH %.2f V" [dict get $r vddh]] : ""}] [dict get $r rc]}] {; }] |\n"
    # spec table
    set tab ""; set npass 0; set nfail 0; set nnone 0
    foreach r $rows {
        set r1 [dict replace $r block $b]
        set e [check::row $r1 $build $set]
        set st [dict get $e status]
        set verdict [switch -- $st { met { expr {"pass"} } miss { expr {"FAIL"} } default { expr {"not measured"} }}]
        if {$st eq "met"} { incr npass } elseif {$st eq "miss"} { incr nfail } else { incr nnone }
        if {$st ne "met" && [dict get $e why] ne ""} {
            append verdict ": [regsub {^not measured: } [dict get $e why] {}]"
        }
        if {[dict exists $unmet [dict get $r id]]} { append verdict " (in spec/unmet.tsv)" }
        set u [dict get $r unit]
        set lim "[check::limits $r] $u"
        set sides [ds::sides $r [ds::points $r1 $build $set]]
        if {$sides eq ""} {
            append tab "| [dict get $r id] | [ds::cell [dict get $r figure]] | $lim | - | - | - | - | - | - | [ds::cell $verdict] |\n"
            continue
        }
        foreach s $sides {
            lassign $s side limv pt
            lassign [ds::where $r $b $pt $set] cond view
            lassign [ds::margin $side $limv [lindex $pt 0]] m p
            set mtxt [expr {$m eq "" ? "-" : "[check::fmt $m] $u"}]
            set ptxt [expr {$p eq "" ? "-" : "[format %.1f $p] %"}]
            set sv [expr {$m eq "" ? "report" : ($m >= 0 ? "pass" : "FAIL")}]
            if {[llength $sides] == 1 || $sv ne "pass" || $st ne "met"} { set sv $verdict }
            append tab "| [dict get $r id] | [ds::cell [dict get $r figure]] | $lim | $side | [check::fmt [lindex $pt 0]] $u\
                | [ds::cell $cond] | $view | $mtxt | $ptxt | [ds::cell $sv] |\n"
        }
    }
    append md "| Specification rows | [llength $rows]: $npass pass, $nfail fail, $nnone not measured |\n\n"
    append md "## Specification (spec/spec.tsv)\n\n"
    append md "Worst value on each limited side (both extremes for a two-sided limit) over every corner of the set\
        and both views, where it occurs, and its margin to the limit (positive = inside; % of the limit).\n\n"
    append md "| id | figure | limit | side | worst | condition | view | margin | margin % | verdict |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|\n"
    append md $tab
    # Monte Carlo: the summary flow/mcreport.tcl prints, this block's lines
    append md "\n## Monte Carlo (flow/mcreport.tcl)\n\n"
    set mc {}
    if {![catch {exec tclsh [file join $zidal::root flow mcreport.tcl] $build} txt]} {
        foreach line [split $txt \n] {
            set w [regexp -all -inline {\S+} $line]
            if {[lindex $w 0] eq $b && [llength $w] == 9} { lappend mc [lrange $w 1 end] }
        }
    }
    if {$mc eq ""} { append md "No Monte Carlo results for $b in $build.\n" } else {
        append md "| corner | view | figure | unit | n | mean | sigma | -3s | +3s |\n|---|---|---|---|---|---|---|---|---|\n"
        foreach m $mc {
            lassign $m c v fig n mu sg lo hi
            set unit ""
            foreach r $rows { foreach k [dict get $r result] { if {$k eq $fig || [string match ${fig}_* $k]} { set unit [dict get $r unit] } } }
            set model ""
            set info [file join $build $b runs mc $c $v run.info]
            if {[file readable $info]} { set model " ([dict get [zidal::read_result $info] model])" }
            set rf [file join $build $b runs mc $c $v result.tsv]
            if {[file readable $rf] && ![catch {ds::mc_n [zidal::read_result $rf] $fig} nn]} { set n $nn }
            append md "| $c$model | [ds::view_name $v] | $fig | $unit | $n | $mu | $sg | $lo | $hi |\n"
        }
    }
    # independent checks of this block (xcheck::run, the pairs whose bench is in blocks/<b>)
    append md "\n## Independent checks (flow/xcheck.tcl, spec/xcheck.tsv)\n\n"
    lassign [xcheck::run $build $set] xtxt xfail
    set xr {}
    foreach line [split $xtxt \n] {
        if {[regexp {^(OK|FAIL)\s+(\S+)\s+(\S+)\s+(\S+) vs (\S+): (.*)$} $line -> ok id key ba bb rest]} {
            set cur [expr {[string match $b/* $ba] ? [llength $xr] : -1}]
            if {$cur >= 0} { lappend xr [list $ok $id $key $ba $bb $rest] }
        } elseif {[string trim $line] ne "" && [info exists cur] && $cur >= 0} {
            lset xr $cur 5 "[lindex $xr $cur 5]; [string trim $line]"
        }
    }
    if {$xr eq ""} { append md "No independent check names a bench of $b.\n" } else {
        append md "| | id | key | bench vs independent deck | result |\n|---|---|---|---|---|\n"
        foreach x $xr { lassign $x ok id key ba bb rest; append md "| $ok | $id | [ds::cell $key] | $ba vs $bb | [ds::cell $rest] |\n" }
    }
    # plots
    append md "\n## Plots\n\n"
    set ctx [dict create block $b build $build set $set rows $rows]
    # plots of an earlier page go first: a figure that no longer applies leaves no stale file
    foreach f [glob -nocomplain -directory [file join $build $b] *.png *.gp *.dat] { file delete $f }
    set np 0
    foreach rule $ds::rules {
        foreach p [$rule $ctx] {
            lassign $p png cap
            append md "!\[[file rootname [file tail $png]]\]([file tail $png])\n\n*[file tail $png]: $cap*\n\n"
            incr np
        }
    }
    if {$np == 0} { append md "No plot applies to the results of $b.\n\n" }
    append md "---\n$::ds::footer\n"
    return $md
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create build [file join $zidal::root build] set short]
    foreach a $argv {
        if {![regexp {^(\w+)=(.*)$} $a -> k v] || $k ni {build set}} {
            puts stderr "ERROR: bad argument '$a' (usage: tclsh flow/datasheet.tcl ?build=<dir>? ?set=short|long?)"; exit 1
        }
        dict set opt $k $v
    }
    set build [dict get $opt build]; set set [dict get $opt set]
    if {$set ni {short long}} { puts stderr "ERROR: set=$set: want short or long"; exit 1 }
    zidal::pdk_check
    set blocks [ds::blocks $build]
    if {$blocks eq ""} { puts stderr "ERROR: no results in $build: run make first"; exit 1 }
    set commit unknown
    catch { set commit [exec git -C $zidal::root rev-parse --short HEAD 2>/dev/null] }
    set ::ds::footer "generated by flow/datasheet.tcl from $build at set $set, git commit $commit"
    set rc 0
    foreach b $blocks {
        set path [file join $build $b datasheet.md]
        if {[catch {zidal::write_file $path [ds::page $b $build $set]} err]} {
            puts "FAIL datasheet $b: $err"; set rc 1; continue
        }
        puts "datasheet $b: $path"
    }
    exit $rc
}
