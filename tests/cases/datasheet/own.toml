include = "signoff/eislock.limits.toml"
name = "eislock"

[[bench]]
name = "drift"
command = "tclsh benches/drift.tcl"
minutes = 15

[[spec]]
name = "temperature_drift"
figure = "drift.drift_margin_mv"
min = 20
unit = "mV"
corners = ["tt", "ss", "ff"]
about = "least distance of any lock point from the window's ends"

[[spec]]
name = "jitter_target"
figure = "noise.jitter_ps"
max = 1.0
unit = "ps"
corners = ["ss"]
reason = "the specification states integrated jitter at the slow corner"
