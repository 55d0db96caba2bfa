# Corners for the model-table tests

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "cold"
process = "tt"
vdd = 1.2
temp = -40

[[corner]]
name = "hot"
process = "tt"
vdd = 1.2
temp = 120
