# Two crossings for the table tests
kind = "models"
kit = "ihp-sg13g2"
name = "crossings_case"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "hot"
process = "ff"
vdd = 1.32
temp = 85
