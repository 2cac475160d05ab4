# The shell default PDK names another kit, and the kit's own xschemrc reads it.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# own cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# LVS reads the top cell as a subcircuit with the port order of its symbol.
set top_is_subckt 1
