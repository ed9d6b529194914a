[[spec]]
name = "ceiling"
figure = "alpha.height_um"
max = 2
unit = "um"

[[spec]]
name = "floor"
figure = "alpha.margin_v"
min = 0
unit = "V"

[[spec]]
name = "window"
figure = "beta.gain_pct"
min = -2
max = 2
unit = "%"

[[spec]]
name = "linearity"
figure = "beta.dnl_lsb"
max = 0.6
unit = "LSB"
samples = 20
corners = ["tt", "cold", "hot"]

[[spec]]
name = "power"
figure = "beta.power_uw"
max = 5
unit = "uW"
corners = ["tt"]
