# ZIDAL project xschemrc: the kit's xschemrc, plus the project's blocks/ folder,
# so block symbols are referenced as <block>/<block>.sym.  Generic: names no block.
if {![info exists env(PDK)] || $env(PDK) eq ""} { set env(PDK) sky130A }
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]/blocks
