# The design sizes with the NMOS switch length 10 nm under the sg13_hv_nmos model range.

source = "test case, switch_n.l below the model range"

[rectifier]
# cross-coupled PMOS pair, coil terminal to vrec
switch_p = { device = "sg13_hv_pmos", w = 80.0, l = 0.45, ng = 16 }
# NMOS switches, coil terminal to vss
switch_n = { device = "sg13_hv_nmos", w = 50.0, l = 0.44, ng = 10 }
# holds a switch gate at vss while its own coil terminal is high and vcmp is not up
hold = { device = "sg13_hv_nmos", w = 1.0, l = 0.5, ng = 1 }

[rect_cmp]
# Common-gate comparator. The output mirror is offset_ratio units of the reference mirror, so
# the input device conducts offset_ratio times the reference current before its drain falls,
# which makes the comparator turn the switch off before the coil terminal reaches vss.
offset_ratio = 4
mirror = { device = "sg13_hv_pmos", w = 1.0, l = 2.0, ng = 1 }
input = { device = "sg13_hv_nmos", w = 2.0, l = 1.0, ng = 1 }
inverter1_p = { device = "sg13_hv_pmos", w = 0.6, l = 0.45, ng = 1 }
inverter1_n = { device = "sg13_hv_nmos", w = 0.3, l = 0.45, ng = 1 }
inverter2_p = { device = "sg13_hv_pmos", w = 2.0, l = 0.45, ng = 1 }
inverter2_n = { device = "sg13_hv_nmos", w = 1.0, l = 0.45, ng = 1 }
driver_p = { device = "sg13_hv_pmos", w = 10.0, l = 0.45, ng = 2 }
driver_n = { device = "sg13_hv_nmos", w = 5.0, l = 0.45, ng = 1 }

[rect_bias]
# beta multiplier: mirror_p and mirror_n diodes, source-degenerated branch with the resistor
mirror_p = { device = "sg13_hv_pmos", w = 2.0, l = 2.0, ng = 1 }
mirror_n = { device = "sg13_hv_nmos", w = 1.0, l = 2.0, ng = 1 }
degenerated_n = { device = "sg13_hv_nmos", w = 8.0, l = 2.0, ng = 2 }
resistor = { device = "rppd", w = 0.5, l = 25.0, segments = 6, b = 0 }
# start-up: a pull-up stack charges st, which pulls pb low until the nb diode conducts
startup_kick = { device = "sg13_hv_nmos", w = 0.5, l = 1.0, ng = 1 }
startup_release = { device = "sg13_hv_nmos", w = 2.0, l = 1.0, ng = 1 }
startup_pullup = { device = "sg13_hv_pmos", w = 0.3, l = 10.0, ng = 1, stack = 4 }
