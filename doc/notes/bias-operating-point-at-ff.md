# Bias: operating point fails in larger decks at ff

With the OSDI BSIM-CMG devices, an operating point that includes the bias cell sometimes ends in NaN at ff (0.735 V, -40 °C) and at ss cold. Dynamic gmin, true gmin and source stepping all fail after that. The bias cell alone converges at every corner, with 24 of 24 operating points at tt, ss and ff in the design bench. Adding the filter and the ring's vc gates made the ff precharge deck fail with both the default solver and KLU (design bench at ff, schematic). The oscillator benches saw the same thing for about 7 of 32 settings at ff.

The failures move from point to point with small changes of the supply or of unrelated devices, so they come from the Newton path and not from a missing solution. Changes tried in the cell:

| Change | Failed operating points at ff, of 34 |
|---|---|
| none | 0 to 2, depending on the revision |
| MOS capacitor drains on their own nodes, bulks on their sources | 14 to 15 |
| .nodeset inside the subcircuit | 2 |

None of them is robust, so the cell keeps drain, source and bulk of each MOS capacitor on the rail. Benches solve the bias cell alone first and pass its node voltages to the larger deck as .nodeset, which converges at once. The design bench does this for the precharge run and repeats any failed run once with KLU.

The MOS capacitors turned out to be the cause. With ideal capacitors in their place the bias cell converges at every corner and crossing without .nodeset, retry or warning, and the design bench no longer seeds the precharge deck (see the note on the MOS capacitors and convergence).
