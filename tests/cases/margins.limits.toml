# A small specification for the margin reader: two corners and rows of each kind.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.0
temp = 27
res = "typ"
cap = "typ"

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"

[[spec]]
name = "pce"
figure = "steady.pce_pct"
min = 65
unit = "%"
at = {vdd = [2.5, 3.0, 3.3]}

[[spec]]
name = "qrev"
figure = "steady.qrev_pct"
max = 5
unit = "%"
at = {vdd = [2.5, 3.0, 3.3]}

[[spec]]
name = "startup"
figure = "startup.t90_us"
max = 20
unit = "us"
at = {vdd = [2.5, 3.0, 3.3]}

[[spec]]
name = "qrev_mismatch"
figure = "steady.qrev_pct"
max = 5
unit = "%"
samples = 3
corners = ["typ"]
at = {vdd = [2.5]}

[[spec]]
name = "model_pce"
figure = "model.pce_err_pct"
max = 5
unit = "%"
corners = ["typ"]
reason = "the model describes the typical process"
at = {vdd = [2.5, 3.0, 3.3]}

[[spec]]
name = "pce_low_input"
figure = "steady.pce_pct"
min = 60
unit = "%"
stretch = true
at = {vdd = [1.8]}

[[spec]]
name = "area"
figure = "block.area_um2"
max = 50000
unit = "um2"
stretch = true
