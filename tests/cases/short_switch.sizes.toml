# The design sizes with the NMOS switch length 10 nm under the sg13_hv_nmos model range.

source = "test case, switch_n.l below the model range"

[rectifier]
switch_p = { device = "sg13_hv_pmos", w = 120.0, l = 0.45, ng = 24 }
switch_n = { device = "sg13_hv_nmos", w = 40.0, l = 0.44, ng = 8 }
hold = { device = "sg13_hv_nmos", w = 1.0, l = 0.5, ng = 1 }

[rect_cmp]
mirror_units = 20
diode_units = 1
input_units = 2
mirror = { device = "sg13_hv_pmos", w = 0.7, l = 1.0, ng = 1 }
pair = { device = "sg13_hv_nmos", w = 2.0, l = 1.0, ng = 1 }
level_shift = { device = "sg13_hv_nmos", w = 2.0, l = 1.0, ng = 1 }
turn_on = { device = "sg13_hv_nmos", w = 2.0, l = 1.0, ng = 1 }
hold_enable = { device = "sg13_hv_nmos", w = 2.0, l = 0.45, ng = 1 }
arm_enable = { device = "sg13_hv_nmos", w = 1.0, l = 0.45, ng = 1 }
reference_cap = { device = "sg13_hv_nmos", w = 14.0, l = 10.0, ng = 2 }
shift_cap = { device = "sg13_hv_nmos", w = 7.0, l = 7.0, ng = 1 }
inverter1_p = { device = "sg13_hv_pmos", w = 0.3, l = 0.45, ng = 1 }
inverter1_n = { device = "sg13_hv_nmos", w = 1.0, l = 0.45, ng = 1 }
inverter2_p = { device = "sg13_hv_pmos", w = 2.0, l = 0.45, ng = 1 }
inverter2_n = { device = "sg13_hv_nmos", w = 1.0, l = 0.45, ng = 1 }
driver_p = { device = "sg13_hv_pmos", w = 8.0, l = 0.45, ng = 2 }
driver_n = { device = "sg13_hv_nmos", w = 4.0, l = 0.45, ng = 1 }
timer_p = { device = "sg13_hv_pmos", w = 0.3, l = 4.0, ng = 1 }
timer_n = { device = "sg13_hv_nmos", w = 0.5, l = 0.45, ng = 1 }
timer_cap = { device = "sg13_hv_nmos", w = 2.0, l = 2.0, ng = 1 }
arm_set = { device = "sg13_hv_nmos", w = 0.5, l = 1.0, ng = 1 }
arm_reset = { device = "sg13_hv_nmos", w = 1.0, l = 0.45, ng = 1 }
latch_p = { device = "sg13_hv_pmos", w = 0.3, l = 2.0, ng = 1 }
latch_n = { device = "sg13_hv_nmos", w = 0.3, l = 1.0, ng = 1 }

[rect_bias]
mirror_p = { device = "sg13_hv_pmos", w = 2.0, l = 2.0, ng = 1 }
mirror_n = { device = "sg13_hv_nmos", w = 1.0, l = 2.0, ng = 1 }
degenerated_n = { device = "sg13_hv_nmos", w = 8.0, l = 2.0, ng = 2 }
resistor = { device = "rppd", w = 0.5, l = 30.0, segments = 12, b = 0 }
startup_kick = { device = "sg13_hv_nmos", w = 0.5, l = 1.0, ng = 1 }
startup_release = { device = "sg13_hv_nmos", w = 2.0, l = 1.0, ng = 1 }
startup_pullup = { device = "sg13_hv_pmos", w = 0.3, l = 10.0, ng = 1, stack = 4 }
