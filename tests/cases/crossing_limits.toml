[[spec]]
name = "range_high"
figure = "osc.high_ghz"
min = 4.5
unit = "GHz"

[[spec]]
name = "pushing"
figure = "push.pushing_pct"
max = 0.2
unit = "%/%"

[[spec]]
name = "about_only"
figure = "osc.low_ghz"
unit = "GHz"

[[spec]]
name = "twice"
figure = "osc.low_ghz"
max = 1

[[spec]]
name = "twice"
figure = "osc.low_ghz"
max = 2
