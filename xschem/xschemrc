# project xschemrc: the kit's settings plus this folder
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# leaves are netlisted as subcircuits for the cell above
set top_is_subckt 1
