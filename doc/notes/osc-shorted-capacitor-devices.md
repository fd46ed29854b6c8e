# Capacitor devices with drain and source shorted

A BSIM-CMG device used as a capacitor with drain and source on the same node makes ngspice print "singular matrix" during dynamic gmin stepping. The operating point still converges, but the warning stops any bench that reads its log for failures. We saw it on the ring's node capacitors and on the vbn capacitor of the replica (tt, transistors, local runs of the oscillator with the bias cell).

The drain of each capacitor device now sits on a node of its own, with nothing else on it but {cwire}. The channel, which is in inversion, ties that node to the source, so the operating point is found without a warning. The channel resistance now sits in series with the capacitance. At l=200n this gave a Q of only 5 at 5 GHz, so the ring's capacitors use l=40n and more fins (Q near 70).

A start-up kick by .ic that sets all ten ring nodes must set these drain nodes too. With only the ring nodes set, the first time point failed with "Timestep too small, trouble with node vc". Setting each drain node to the level of its ring node cured it. The osc and push benches set every ring node and every capacitor drain node to its place in the cycle, which also lets the ring settle within two cycles.
