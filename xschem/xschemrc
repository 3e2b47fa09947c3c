# ------------------------------------------------------------------------------
# xschemrc  --  symbol search path for lasova cells
# ------------------------------------------------------------------------------
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$XSCHEM_SHAREDIR/xschem_library
set netlist_type spice
