# Static phase error too large at ss and the lowest vc

## What was seen

The first spe run at ss (transistors, schematic, icode = 9) gave a nominal static phase error of 21.3 ps at the lowest vc (0.12 V), 10.6 ps at the middle and 7.0 ps at the highest, and 43.8 ps for seed 16 at the lowest vc. At tt the nominal figure was 3.5 ps at the lowest vc and the worst of 19 seeds 16.7 ps, with a spread of about 6 ps.

## Cause

The phase error came almost entirely from the equaliser's offset, that is from dum sitting above vctl. Each time the sink or the source is steered onto vctl its drain node moves by that offset, and the charge this carries reads as a phase error.

- In a transient of the PFD and pump at zero skew (ss, transistors, schematic) the net charge per cycle followed 12.5 fF times dum - vctl, both for the nominal circuit (34 mV at vc = 0.12 V, 0.43 fC) and for seed 16 with mismatch in the pump only (54 mV, 0.71 fC). The same seed with mismatch in the PFD only moved the figure by less than 3 ps.
- A DC sweep of the pump alone over the window (ss, transistors, schematic, idle switches) put dum 34 mV above vctl at the bottom of the window and 16 mV at the top. Over 20 seeds of pump mismatch the offset had a standard deviation of 10 mV at ss and at tt.
- Shifting the threshold of one device at a time showed that the largest random terms were the tail reference (Nte, Ntd), the output mirror (Nmb, Nmo) and the source diode (Npd), at 4 to 6 mV each. None of them is at the amplifier's input.

The diode-loaded pair has a gain near one from its input to the mirror that feeds the source diode. The mirror's current must equal whatever the source diode needs, so any ratio error between that need and half the tail current (mismatch, or the drop of the sink current at low drain voltage) appeared at the input as about 40 mV per unit of current ratio. Headroom at the bottom of the window was a smaller part of it.

## Fix

- Cross-coupled devices of three quarters of the diode size were placed under the pair. They cancel most of the diode conductance, so the pair's gain to the mirror rises about fourfold and every current-ratio error is cut by the same factor. At three quarters the pair stays clear of latching under mismatch, and no seed showed a jump in the DC sweep.
- The tail reference, tail, diodes and source diode are four times wider and carry four times the current, and the pair is twice as wide, against mismatch. The pump and bias budget of 0.4 mW at tt covers the extra current.
- The output mirror (Nmo, 360 fins against 256 in the diode) was set so that dum sits at vctl across the window at tt, ss and ff.

In the same DC sweep dum - vctl is now 0.2 to 5.1 mV at ss, -1.3 to 0.6 mV at tt and -1.5 to 0 mV at ff, with a standard deviation of 2.3 mV over 20 seeds at every corner. In the transient at zero skew (tt and ss) dum returns to within about 1 mV of its mean 1.2 ns after each pulse, with one damped overshoot.

With the fix the spe testbench (transistors, schematic, 20 seeds) gives a worst of 9.2 ps at ss (seed 14, lowest vc) and 9.7 ps at tt. The nominal error of -2 to -5 ps that remains is left by the PFD and the switches. The results at every corner are listed in the PFD and charge pump note.
