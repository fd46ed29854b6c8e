# Transients stall at steps of 4 ps and more

With a maximum step of 4 or 5 ps (the 50 steps a cycle of a ring at 4 GHz), about half of our oscillator runs stopped with "Timestep too small" at a random time, naming vdd, vc or an inverter node. The same happened to de2se and outbuf alone, and to a bare two-inverter chain, driven by a 7.3 GHz sine from a supply behind 0.5 ohm. Every internal node carried at least {cwire}. Steps of 2 and 2.5 ps ran every case (tt, transistors, bands 0, 3 and 8 at both window ends).

The osc and push benches therefore cap the step at 3 ps and, when a run still stalls, repeat it once at half the step. Below 6.7 GHz this means more than 50 steps a cycle, and the slowest bands cost most of each bench's time.
