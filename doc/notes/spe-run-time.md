# Static phase error testbench over its time budget

## Cause

One reference cycle of the PFD, the pump, the bias cell and the filter load at three vc costs about 12 s of ngspice time, and the operating point of every mismatched copy went through gmin or source stepping, which cost about 10 s more. Device evaluation is over 90% of it. The first version of the testbench warmed up for three cycles and then searched with two runs of two skews each, which came to about 40 minutes a corner.

Threshold mismatch was first drawn for every device of the testbench, the bias cell included. At tt the operating point of seed 20 failed inside the bias cell, and at ss the run reached its 10-minute limit after seed 19.

## Fix

- Every run starts from its own operating point, which is the pump's steady state, so the first cycle is measured at once. At tt its charge agrees with the fourth cycle's within 0.3%.
- Only the nominal circuit is bracketed, with one cycle each at -25, 0 and +25 ps of skew. The charge is linear in skew on each side of zero, so the crossing between the two points of opposite sign is exact.
- Each seed runs one cycle at the nominal crossing and takes one Newton step with the nominal slope. Its error is the seed's change of pump current (a few percent) times its distance from the nominal crossing (a few picoseconds).
- The KLU solver, a charge tolerance of 30 aC and a largest step of 500 ps. Each run stops 200 ps after its last charge window.
- Mismatch is drawn for the PFD and the pump only. A threshold shift in the bias cell scales Iu, which the sink and the source share, so it moves no static phase error.
- The operating point of the nominal circuit is solved once and handed to every run as a .nodeset of all its nodes (internal device nodes left out). It is read from the first point of a 1 ps transient with the same .ic nodes as the other runs, because a plain op without them fails at ff in every kind of stepping and then hangs in its transient fallback. The operating point then converges in 6 Newton iterations instead of about 450 through gmin stepping, and a seed run drops from about 25 s to 12 to 15 s. The nominal figures agree within 0.1 ps, and Icp within 1%, with those of a run that solves its own operating point (tt and ss, schematic).

A corner now takes 328 s at ss, 342 s at ss_wire2x and 348 s at tt (schematic), inside the 6 minutes that the architecture budgets for this testbench. At ff it takes 400 s, because the one operating point still needs 38 s of source stepping and each seed run takes about 16 s.
