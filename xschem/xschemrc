# the cell symbols from build/xschem first, then xschem's own library for devices/lab_pin.sym and devices/iopin.sym
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file normalize [file join [file dirname [info script]] .. build xschem]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library

# the netlist is the mixer as a subcircuit
set top_is_subckt 1

# no undo files on disk and no listening sockets
set undo_type memory
set bespice_listen_port {}
set xschem_listen_port {}
