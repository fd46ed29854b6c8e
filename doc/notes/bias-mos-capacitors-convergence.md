# Bias: MOS capacitors and convergence

## What we found

The bias cell held five MOS capacitors, each with drain, source and bulk on one net: the core's compensation (Ncc, 6000 fins), the string loop's dominant pole (Nscc, 6000 fins), the decoupling of vfix to vdd (Ndfx, 32000 fins) and of vsw to vfix (Ndsw, 18000 fins), and the buffer's Miller capacitor (Nbc, 20000 fins). In the bias design bench, 19 to 27 of the 28 or 29 ngspice runs at each corner printed "singular matrix" before dynamic gmin stepping finished the operating point (tt, ss, ff, ss_wire2x and three crossings, schematic). Every one of the 286 warnings named an internal node of these five devices, either the internal drain (#di) or the thermal node (#t), alone or paired with vdd#branch. The thermal node has no equation of its own while self-heating is off in the kit's models, and the internal drain of a device whose channel is off or shorted end to end has only tiny conductances, so the first Newton steps meet a nearly singular matrix.

The same devices are behind the stalls elsewhere. The loop bench's oscillator runs stopped with "timestep too small" at node vdd and ran through once the capacitors were made ideal (see the note on the decoupling stall). Benches had to accept the warning, seed larger decks with the bias cell's node voltages and repeat a failed operating point with KLU.

The effective values were also not the ones in the comments. Their small-signal Cgg at tt was 5.7 pF (Ndfx), 2.3 pF (Ndsw), 0.45 pF (Nbc), 0.75 pF (Ncc) and 0.27 pF (Nscc), against the stated 4, 2, 0.44, 1 and 1 pF.

## Fix

The kit has no capacitor device, so the cell now uses ideal capacitors of the filter's kind, scaled by cscale:

| Capacitor | Nodes | Value at cscale = 1 | Replaces |
|---|---|---|---|
| Cdfx | vfix to vdd | 5.7 pF | Ndfx |
| Cdsw | vsw to vdd | 2.3 pF | Ndsw (was vsw to vfix) |
| Cscc | sa to vss | 0.27 pF | Nscc |
| Cbc | vpre to bg | 0.44 pF | Nbc |
| Cref | dref to vdd | 0.5 pF | new, keeps the string's reference on vdd at high frequency |

The values are the MOS devices' Cgg at tt, so the loops keep their dynamics. Ndsw sat between vsw and vfix only because a MOS capacitor across the 0.175 V from vdd to vsw would be unbiased, so the ideal one goes straight to vdd. The new Iu core has a loop gain of about 0.2 and needs no compensation, so Ncc is gone.

The design bench no longer accepts a singular-matrix warning, no longer repeats a run with KLU and no longer seeds the precharge deck (bias cell, filter and the ring's vc gates) with node voltages.

## Results

With the same bench, every operating point, compliance sweep, start-up and precharge transient ran with no warning at tt, ss, ff, ss_wire2x and the four crossings (schematic). The start-up transient (trap, 50 ps steps) and the precharge transient (20 ps) ran through at every one of them. Each operating point still starts from zero, fails its first Newton pass and completes in dynamic gmin stepping, which ngspice reports as a note and not as a warning.

When Ndfx alone was put back as a MOS capacitor in a scratch copy, the bench's operating points failed again at tt, ss and ff with "singular matrix" at the device's internal drain or thermal node.

## The loop bench

With this cell the loop bench still stops at ff and at ss_wire2x, but no longer in the bias cell. At ff the alignment run finds no transient operating point, and the singular matrix is now at the output buffer's Nndiv (its thermal node, next to the .ic on div). At ss_wire2x the transistor run of ten cycles runs through, and the settling run stalls with "timestep too small" at node vdd at 25.4 ns, even at half the step. The same settling deck with the bias cell replaced by ideal sources (Iu into ib, vsw, vfix and vpre as fixed drops from vdd) stalls at the same node at 21.4 ns.
