[[spec]]
name = "range_top"
figure = "osc.range_top_ghz"
min 6.4
