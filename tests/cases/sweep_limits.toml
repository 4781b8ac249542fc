# A limits file of three rows for the margin tables.
kind = "models"

[[corner]]
name = "tt"
params = { cwire = 0.15e-15 }

[[spec]]
name = "range_top"
figure = "osc.range_top_ghz"
min = 6.4
unit = "GHz"
about = "highest frequency"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 8
max = 14
unit = "MHz"

[[spec]]
name = "jitter_stretch"
figure = "noise.jitter_ps"
max = 3
corners = ["ss"]
stretch = true
