# Static phase error testbench over its time budget

## Cause

One reference cycle of the PFD, the pump, the bias cell and the filter load at three vc costs about 12 s of ngspice time, and the operating point of every mismatched copy goes through gmin or source stepping, which costs about 10 s more. Device evaluation is over 90% of it. The first version of the testbench warmed up for three cycles and then searched with two runs of two skews each, which came to about 40 minutes a corner.

## Fix

- Every run starts from its own operating point, which is the pump's steady state, so the first cycle is measured at once. At tt its charge agrees with the fourth cycle's within 0.3%.
- Only the nominal circuit is bracketed, with one cycle each at -25, 0 and +25 ps of skew. The charge is linear in skew on each side of zero, so the crossing between the two points of opposite sign is exact.
- Each seed runs one cycle at the nominal crossing and takes one Newton step with the nominal slope. Its error is the seed's change of pump current (a few percent) times its distance from the nominal crossing (a few picoseconds).
- The KLU solver, a charge tolerance of 30 aC and a largest step of 500 ps.

A corner now takes about 8.5 minutes at tt and over 10 minutes at ss (the 10-minute limit stopped the ss run after seed 19), which is over the 6 minutes that the architecture budgets for this testbench. About half of what remains is the operating point's gmin or source stepping. Giving the seed runs the nominal node voltages as .nodeset did not avoid it, and starting them from those voltages with uic left the pump unsettled in the first cycle.
