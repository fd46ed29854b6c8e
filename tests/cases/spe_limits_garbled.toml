[[spec]
name = "static_phase_error"
