# the kit's set-up, with blocks/ as a library of our own symbols (tia/tia_signal.sym)
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/blocks
