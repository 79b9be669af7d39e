# flow/release.tcl -- no release while the unmet list holds a row; from the first release
# on, a miss fails CI (the checker then accepts no unmet row: see spec/unmet.tsv).
source [file join [file dirname [info script]] common.tcl]
set rows [zidal::read_tsv [zidal::unmet_file]]
if {[llength $rows]} {
    puts "release refused: spec/unmet.tsv holds [llength $rows] row(s):"
    foreach r $rows { puts "  [dict get $r id]  -- [dict get $r reason]" }
    exit 1
}
set tag "v[clock format [clock seconds] -format %Y.%m.%d]"
puts "unmet list empty: tag $tag with `git tag -a $tag` after a green `make test`"
