[[spec]]
name = "range_top"
figure = "osc.range_top_ghz"
min = 6.4
unit = "GHz"

[[spec]]
name = "pump_mismatch"
figure = "pump.mismatch_pct"
max = 3
unit = "%"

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
unit = "ps"
corners = ["ss"]
stretch = true

[[spec]]
name = "logic_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
