# Limits for the gm-C datasheet tests: three corners and two stretch rows, as the locked file has them

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.32
temp = 120
res = "bcs"
cap = "bcs"

[[spec]]
name = "cutoff"
figure = "ac.f3db_ghz"
min = 2.5
stretch = true
unit = "GHz"
about = "frequency where the differential gain is 3 dB below its value at 10 MHz"

[[spec]]
name = "supply_current"
figure = "ac.idd_ma"
max = 6
stretch = true
unit = "mA"
about = "quiescent current drawn from VDD"
