# SNEL symbol library

# find the devices and the cells folder
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. .. .. cells]]
