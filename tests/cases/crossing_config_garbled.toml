[spice]
options = "num_threads=1 rshunt=1e9
