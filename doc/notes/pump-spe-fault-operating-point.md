# Operating point of the spe testbench with the equaliser fault

## What we saw

With the planted fault (the equaliser's inputs swapped), the spe testbench found no operating point at ff. The short transient that gives the operating point stopped on a singular matrix before any gmin or source stepping completed, and the testbench exited. A crash is no catch, so the fault was listed as open.

## Cause

With positive feedback round the equalising loop, every pump's dum runs to a rail, and the operating point that the stepping has to reach is far from the one of a working pump. The deck then held six bias cells and six PFDs. We did not find which stepping stage failed.

## Fix

- The operating point is first sought as before. If that fails, the testbench ramps every supply and every high control bit from zero to VDD in 2 ns, runs to 20 ns and takes the node voltages of the last 100 ps as the guesses for a second attempt, which holds the same .ic nodes as every other run. The ramp uses a largest step of 10 ps, because with 100 ps or more a control buffer stalls it (timestep too small) while the supply is below 0.4 V.
- The first attempt is now guided by the operating point of one case at each code (note on the static phase error testbench at both trim codes), and with a PFD, a pump and a bias cell for each case it succeeds for the faulted circuit at ff and tt. With the first attempt skipped on purpose at ff, the ramp (105 s) and the second attempt (15 s, after gmin stepping) found an operating point in which the three icode 7 pumps had latched the other way. Their nominal static phase errors were 94, 85 and -8834 ps against -10, -11 and -16 ps after the first attempt, while those of the icode 21 pumps agreed within 0.4 ps. Either state fails the row, and on the deck of three PFDs and one bias cell the two paths had reached the same state.

With the fault planted, the pumps' dum sits at a rail (0.70 V or 0 V at ff), the pump current read from the slope is about twice to two and a half times the working pump's, and worst_ps is far above 20 ps at every corner. The figures are listed in the note on the PFD and charge pump.
