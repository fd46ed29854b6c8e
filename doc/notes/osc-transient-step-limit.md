# Transients stall at steps of 4 ps and more

With a maximum step of 4 or 5 ps (the 50 steps a cycle of a ring at 4 GHz), about half of our oscillator runs stopped with "Timestep too small" at a random time, naming vdd, vc or an inverter node. The same happened to de2se and outbuf alone, and to a bare two-inverter chain, driven by a 7.3 GHz sine from a supply behind 0.5 ohm. Every internal node carried at least {cwire}. Steps of 2 and 2.5 ps ran every case (tt, transistors, bands 0, 3 and 8 at both window ends).

The osc and push benches therefore cap the step at 3 ps and, when a run still stalls, repeat it at half the step and keep that cap for the rest of the bench. At ff (-40 °C) nearly every run stalled at 3 ps, so the benches there run at 1.5 ps. The osc bench took 8.5 minutes at ff while it still tried 3 ps on every run, and the push bench 4 minutes with the cap kept. Below 6.7 GHz the cap means more than 50 steps a cycle, and the slowest bands cost most of each bench's time.
