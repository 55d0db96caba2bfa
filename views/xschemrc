# diequad xschem setup

# Take PDK_ROOT from the environment but name the kit here. The PDK variable
# of a shell may name another kit, and xschem netlists past a missing library.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  error "PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2"
}
set PDK_ROOT $env(PDK_ROOT)
set PDK ihp-sg13g2

# Stop when the kit has no xschem libraries
set kit_xschem ${PDK_ROOT}/${PDK}/libs.tech/xschem
if {![file isdirectory ${kit_xschem}/sg13g2_pr] || ![file isdirectory ${kit_xschem}/sg13g2_stdcells]} {
  error "kit ${PDK} has no xschem libraries under ${kit_xschem}"
}

# Search this folder, xschem's own devices, then the kit (sg13g2_pr/..., sg13g2_stdcells/...)
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :${kit_xschem}

set netlist_type spice
