source = "test case, not valid TOML"
[rectifier
switch_p = { device = "sg13_hv_pmos", w = 80.0
