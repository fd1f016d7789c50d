# the kit's xschem library, read in place under PDK_ROOT
if {![info exists env(PDK_ROOT)] || [string trim $env(PDK_ROOT)] eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set, so the sky130A xschem library cannot be found"
  exit 1
}
set sky130_library $env(PDK_ROOT)/sky130A/libs.tech/xschem
if {![file isdirectory $sky130_library]} {
  puts stderr "xschemrc: no sky130A xschem library at $sky130_library"
  exit 1
}

# symbol search path
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :$sky130_library
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/xschem
