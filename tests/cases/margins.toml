include = "tests/cases/margins.limits.toml"

[[cell]]
name = "block"
schematic = "build/xschem/block.spice"
ports = "a b"

[[bench]]
name = "steady"
deck = "benches/steady.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[spec]]
name = "drive"
figure = "steady.vin_err_pct"
max = 1
unit = "%"
at = {vdd = [2.5, 3.0, 3.3]}

[[spec]]
name = "one_conduction"
figure = "steady.turn_ons"
min = 1
max = 1
at = {vdd = [2.5, 3.0, 3.3]}
