[[spec]]
name = "static_phase_error"
figure = "spe.worst_ps"
max = 20
unit = "ns"
