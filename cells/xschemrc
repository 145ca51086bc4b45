# project symbols first, then the stock device library for pins and labels
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]/symbols
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set top_subckt 1
set spiceprefix 1
