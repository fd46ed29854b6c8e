[[spec]]
name = "bandwidth_low"
figure = "model.bw_min_mhz"
min = 6
unit = "MHz"
