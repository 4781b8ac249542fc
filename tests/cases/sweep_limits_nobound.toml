[[spec]]
name = "range_top"
figure = "osc.range_top_ghz"
unit = "GHz"
