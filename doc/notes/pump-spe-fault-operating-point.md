# Operating point of the spe testbench with the equaliser fault

## What we saw

With the planted fault (the equaliser's inputs swapped), the spe testbench found no operating point at ff. The short transient that gives the operating point stopped on a singular matrix before any gmin or source stepping completed, and the testbench exited. A crash is no catch, so the fault was listed as open.

## Cause

With positive feedback round the equalising loop, every pump's dum runs to a rail, and the operating point that the stepping has to reach is far from the one of a working pump. The deck then held six bias cells and six PFDs. We did not find which stepping stage failed.

## Fix

- The operating point is first sought as before. If that fails, the testbench ramps every supply and every high control bit from zero to VDD in 2 ns, runs to 20 ns and takes the node voltages of the last 100 ps as the guesses for a second attempt, which holds the same .ic nodes as every other run. The ramp uses a largest step of 10 ps, because with 100 ps or more a control buffer stalls it (timestep too small) while the supply is below 0.4 V.
- With the deck of three PFDs and one bias cell (note on the static phase error testbench at both trim codes) and the larger capacitor on dum, the first attempt now succeeds for the faulted circuit at ff as well. With the first attempt skipped on purpose, the ramp (65 to 83 s) and the second attempt (11 to 13 s) reached the same operating point at ff, although the bias cell had not started by the end of the ramp and gave poor guesses for its own nodes, and five of the six nominal static phase errors agreed with the first attempt's within 0.01 ps. The sixth is icode 7 at the highest vc, where the pump's source is off and the linear crossing lies at about -76 ns in both.

With the fault planted, the pumps' dum sits at a rail (0.70 V or 0 V at ff), the pump current read from the slope is about twice to two and a half times the working pump's, and worst_ps is far above 20 ps at every corner. The figures are listed in the note on the PFD and charge pump.
