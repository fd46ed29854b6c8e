[[spec]]
name = "pushing"
max = 0.2
unit = "%/%"

[[spec]]
name = "range_high"
min = 4.5
unit = "GHz"

[[spec]]
name = "lock_tt"
max = 20
unit = "ps"
corners = ["tt"]

[[spec]]
name = "lock"
max = 20
unit = "ps"
