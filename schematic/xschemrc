# xschem set-up of the limiting amplifier's schematics. The instances name
# their primitive cells through tcleval(), from the size table.
set schematic_dir [file dirname [file normalize [info script]]]
set XSCHEM_LIBRARY_PATH $schematic_dir:$XSCHEM_SHAREDIR/xschem_library/devices
set top_is_subckt 1
source [file join $schematic_dir .. layout sizes limiting_amp_cells.tcl]
