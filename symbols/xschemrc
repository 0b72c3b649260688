# SEARCH PATH
# Taken relative to this file, to avoid a dependence on the working directory.
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
