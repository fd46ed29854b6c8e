# MOS decoupling devices stall the oscillator runs

## What we saw

The loop bench's oscillator runs (vco, bias, pump holding ib, ctl_buf bits) stopped with "timestep too small, trouble with node vdd" near 1 ns at tt with a 4 ps maximum step. The same deck ran through when the bias cell's MOS capacitors (up to 32000 fins, gate on vfix or vsw, drain, source and bulk on one rail) were replaced by ideal capacitors of their stated values. At a 3 ps step the deck with the MOS capacitors also ran through. During the operating point these devices also print "singular matrix" for their internal nodes.

## What the bench does

- Every transient is repeated at 0.7 and then 0.5 of its step when it stalls, the repeat is printed in the bench log, and the shorter step is kept for the rest of the bench.
- "Warning: singular matrix" during gmin stepping is accepted, since the operating point completes after it.

The lasting fix belongs in the bias cell (smaller or split capacitor devices, or a drain on its own net as the pump's equaliser capacitor has).
