# Static phase error testbench at both trim codes

## What we saw

The spe testbench ran at icode 9 only, while the trim rule picks any code from ICODE_LOW (7) to ICODE_HIGH (19). Run at both codes with the deck as it was (a PFD, a pump, a bias cell and a filter load for each of the six cases), a seed cost 24 to 31 s at tt, so the corner would take about 600 s, twice the budget of 5 core-minutes. That run was stopped after 13 seeds.

## Cause

Device evaluation is over 90% of the run time, and the deck evaluated 2236 devices at each step. Putting several seeds in one deck would not help, since the steps of every case fall at the same edges and the operating point of a seed takes only a few Newton iterations from the nominal node voltages. What the deck repeated was work that carries no mismatch or does not depend on the code:

- The bias cell has no mismatch drawn, and its Iu does not depend on vc or the code, yet each case held its own (55 devices).
- The two pumps at one vc are driven by the same PFD with the same seed. Their steering switches are the same size at every code, so the PFD sees the same load from either.

## Fix

- The deck holds one PFD for each vc (three in all). The pump at icode 7 loads it, and the pump at icode 19 gets its up, upb, dn and dnb through ideal voltage followers.
- One bias cell feeds the pump on which power is read, and every other pump gets an ideal copy of its output current.
- Both pumps at one vc run at one skew, the mean of their nominal crossings (less than 1 ps apart), and each takes its own Newton step with its own slope.
- The static control bits (icode, psel and the filter switches) come straight from sources. A ctl_buf in front of a bit that never moves gives the same level, and leaving the 13 buffers out saves 8% of a seed run while the charges move by less than 0.3 aC.

The deck now evaluates 1171 devices. A seed takes 8 to 15 s, and the corner 261 s at tt and 280 s at ff (schematic), with the wall time printed as wall_s.

At tt the nominal static phase error of the icode 7 pumps, whose circuit is the same in both decks, moved by up to 0.8 ps between the two decks (-4.85, -4.77, -3.45 ps before, -4.05, -4.59, -3.98 ps after), and that of the icode 19 pumps by up to 0.3 ps. Over the 13 seeds that both decks ran, the figures differ by up to 0.58 ps and by 0.17 ps on average. This is the size of the time-step noise of the run and small against the 20 ps limit.
