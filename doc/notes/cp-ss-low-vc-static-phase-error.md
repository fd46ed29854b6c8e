# Static phase error too large at ss and the lowest vc

## What was seen

The spe testbench at ss (transistors, schematic) gives a nominal static phase error of 21.3 ps at the lowest vc (0.12 V), against 10.6 ps at the middle and 7.0 ps at the highest. The seeds scatter around those values, so the row fails at ss at the bottom of the window. At tt the nominal figure is 3.5 ps at the lowest vc and the worst of 19 seeds is 16.7 ps.

## Likely cause

The DC sweep of the pump at ss puts dum 35 mV above vctl at vctl = 0.12 V, against 16 to 19 mV across the rest of the window. The input pair of the equaliser has little more than 50 mV across it there, so its gain is low and the loop leaves a large offset. Each time the sink or the source is steered onto vctl its drain node moves by that offset, and the charge of that node at every pulse reads as a phase error. This has not been separated from the PFD's own contribution by a run yet.

## Open

Candidate fixes, none tried yet:

- more headroom for the equaliser's pair at the bottom of the window (lower-threshold diodes under it, or a folded pair);
- less capacitance on the steered drains (fewer fins per unit at a longer gate, or the unused binary groups cut off at the drain);
- a shorter reset width, which scales every current mismatch that is left.
