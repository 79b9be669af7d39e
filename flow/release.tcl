# flow/release.tcl ?unmet=<file>? -- no release while the unmet list holds an item, except a spec
# row that analysis and three recorded attempts show out of reach (a best figure and three
# attempts in its columns).  From the first release (a git tag v*) on, flow/check.tcl fails
# on every other listed row, so a miss fails CI.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] check.tcl]
set file [zidal::unmet_file]
foreach a $argv {
    if {![regexp {^unmet=(.+)$} $a -> file]} { zidal::die "bad argument '$a' (want unmet=<file>)" }
}
set block {}; set kept {}
foreach u [zidal::read_tsv $file] {
    foreach k {kind why best attempts} { if {![dict exists $u $k]} { dict set u $k "" } }
    if {[dict get $u kind] eq "row" && [check::out_of_reach $u]} { lappend kept $u } else { lappend block $u }
}
if {[llength $block]} {
    puts "release refused: [file tail $file] holds [llength $block] item(s) not recorded out of reach:"
    foreach u [lrange $block 0 19] { puts "  [dict get $u id] ([dict get $u kind])  -- [dict get $u why]" }
    if {[llength $block] > 20} { puts "  ... and [expr {[llength $block] - 20}] more" }
    exit 1
}
foreach u $kept { puts "kept out of reach: [dict get $u id]  best [dict get $u best]; attempts: [dict get $u attempts]" }
set tag "v[clock format [clock seconds] -format %Y.%m.%d]"
puts "release allowed: tag $tag with `git tag -a $tag` after a green `make test`"
