# Limits for the datasheet tests: three corners, four binding rows and one stretch row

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
res = "bcs"
cap = "bcs"

[[corner]]
name = "hot"
process = "tt"
vdd = 1.2
temp = 120
res = "wcs"
cap = "wcs"

[[spec]]
name = "amp_imbalance"
figure = "ac.amp_imbalance_db"
max = 0.2
unit = "dB"
about = "largest |20 log10(|V_I| / |V_Q|)| over the band"

[[spec]]
name = "phase_error"
figure = "ac.phase_error_deg"
max = 1.0
unit = "deg"
about = "largest |arg(V_I / V_Q) - 90 deg| over the band"

[[spec]]
name = "irr_mc"
figure = "ac.irr_min_dbc"
min = 30
samples = 4
unit = "dBc"
about = "least image-rejection ratio over the band in each mismatch sample"

[[spec]]
name = "area"
figure = "ppf3.area_um2"
max = 25000
unit = "um2"
about = "bounding box of the layout"

[[spec]]
name = "irr_typical"
figure = "ac.irr_min_dbc"
min = 40
corners = ["tt"]
stretch = true
unit = "dBc"
