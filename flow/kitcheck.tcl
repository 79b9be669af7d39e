# flow/kitcheck.tcl -- fail at once, naming the kit, unless PDK_ROOT/PDK point at it.
source [file join [file dirname [info script]] common.tcl]
puts "kit: [zidal::pdk_check]"
