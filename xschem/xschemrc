# this folder first, then the kit's symbols and xschem's own devices
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
if {[info exists env(PDK_ROOT)]} {
  append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
} else {
  puts stderr "PDK_ROOT is not set, so the kit's symbols will not be found"
}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library

set netlist_type spice
