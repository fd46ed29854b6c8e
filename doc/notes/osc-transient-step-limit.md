# Transients stall at steps of 4 ps and more

With a maximum step of 4 or 5 ps (the 50 steps a cycle of a ring at 4 GHz), about half of our oscillator runs stopped with "Timestep too small" at a random time, naming vdd, vc or an inverter node. The same happened to de2se and outbuf alone, and to a bare two-inverter chain, driven by a 7.3 GHz sine from a supply behind 0.5 ohm. Every internal node carried at least {cwire}. Steps of 2 and 2.5 ps ran every case (tt, transistors, bands 0, 3 and 8 at both window ends).

The osc and push benches therefore cap the step at 3 ps. At ff (-40 °C) nearly every run stalled at 3 ps. The benches first repeated a stalled run at half its step and kept that cap for the rest of the bench, so a stall at a step set by 50 steps a cycle (2.6 ps at the slow end of band 0) left the whole ff bench at 1.3 ps. Of eight ff runs (bands 0, 5, 10 and 15 at both window ends), six stalled at 3 ps, four at 2.5 ps and none at 2 ps. A stalled run is now repeated at the next step of a ladder of 3, 2, 1.5 and 1 ps, which then caps the rest of the bench, and the ff benches run at 2 ps. Below 6.7 GHz the cap means more than 50 steps a cycle, and the slowest bands cost most of each bench's time.

At ss (125 °C) three runs at 4 ps did not stall, while two of six stalled at 6 ps. The ss benches keep the 3 ps cap all the same, since three runs say little about a random stall.

The stall is not caused by the MOS capacitors of the bias cell. With their drains on nodes of their own, or with both supplies ideal, the runs stalled at 3 ps all the same, and the node that ngspice names moved from vdd to vddl and then to a bias node.

Trapezoidal integration lengthens the period slightly, and the error grows with the step. Between 2 and 1.3 ps the ff band ends moved by up to 0.1% (band 1 at 8.6 GHz), and between 3 and 2 ps the push bench's working point at tt moved by 0.044%. A 1% supply step moves the ring by only 0.017%. With the nominal run at 3 ps and the supply runs at 2 ps, the push bench at tt gave 0.059 %/% instead of 0.017, with the wrong sign upward, so it now runs its three supply runs at one step and repeats them all when one of them stalls.
