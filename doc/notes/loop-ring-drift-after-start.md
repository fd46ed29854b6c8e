# Ring frequency drifts through the transistor run

## What we saw

The transistor run starts the ring from its balanced operating point with a short charge kick, and the reference follows the first divider edge about 5 ns later. At ss_wire2x the ring then ran 6.4, 9.0, 10.3 and 11.0 MHz below the fitted f(vc) over the four free cycles and went on falling to 13.1 MHz below it by the last cycle, while vc moved by less than 2 mV. An open-loop run of the ring at ss with vc held showed the same drift (4.0025 GHz at 2 ns, 3.9922 GHz at 12 ns, 3.9899 GHz at 28 ns), with vsw and vfix creeping up by 0.7 and 0.4 mV. The bias outputs settle slowly under the load of the running ring, because their decoupling capacitors and the string loop are slow by design.

## Effect

At ss_wire2x an offset fitted to the phase error of all four free cycles (-7.8 MHz) left the cycle model 3 to 4 ps a cycle short of the transistors after the step, and cycles_model_err_pct read 91%. Given -12.4 MHz, the mean over the step cycles, the same model came within 14%, so the loop's own response agrees and the rest is the oscillator's start-up.

## What the bench does

- The offset given to the model is the ring's measured frequency less the fitted f(vc) over the last free cycle, which is nearer the step cycles than the mean of all four.
- The bench prints the ring's offset over every reference cycle, so the drift is visible beside the figure.

| Corner | Offset over the free cycles (MHz) | Offset over the step cycles (MHz) | cycles_model_err_pct |
|---|---|---|---|
| tt | -0.6 to -2.6 | -3.1 to -5.6 | 37.2 |
| ss | -6.3 to -11.0 | -11.5 to -13.1 | 25.2 |
| ff | -1.2 to -2.9 | -3.5 to -6.1 | 41.0 |
| ss_wire2x | -6.3 to -10.9 | -11.4 to -13.0 | 20.8 |

The model_agreement row (20%) is missed at every corner for this reason. At tt the ring's drift beyond the offset given to the model grows from 0.5 to 3.0 MHz over the step cycles, which moves the divider 0.5 to 3.0 ps a cycle, while the transistors' error moves 0.2 to 1.8 ps a cycle faster than the model's. The drift accounts for the whole gap, and a settled start is the fix.

A start with the ring and bias settled would remove the drift, at the price of more transistor cycles before the step.

## Cause: the open band switches' nodes

With the bias low-pass in place the ring still slowed by 1.3 MHz over 53 ns of the oscillator block at tt (band 7, lock vc, transistors). We saved the slow candidates in that run. The bias cell's vfix moved by 11 µV, and vfixf, vswf, vbn, the replica's output and vdd by less than 1 µV. The nodes between each band capacitor and its open switch (bit 3 at band 7) rose by 21.6 mV and were still rising at the end.

Such a node has no DC path but the open switch. In the operating point it sits at vss. Once the ring runs, the capacitor carries the stage's swing onto it (about 130 mV peak to peak at tt), and below vss the open switch conducts in reverse and lifts the node. It settles where the two halves of the cycle leak the same charge, 40.5 mV at tt on band 7 and 43.4 mV at ff on band 13 (levels given at the operating point), with a time constant of about 85 ns at tt and 1.2 µs at ff (from the slope of the drift rate at the settled level). The ring slows as the nodes rise. The stage outputs' common mode drops by 7 mV when the ring starts, so the nodes begin about 5 mV below vss. In the product they settle within a few hundred nanoseconds of the band search at tt and within a few microseconds at ff.

## Settled start

The loop bench now finds the settled level of each open switch's node before the alignment and transistor runs, and both start with those levels as .ic on all five banks.

- The bank deck holds 13 copies of the band bank, driven by the first stage's outputs from the tuning run at the lock vc, fitted as a mean and seven harmonics. The ring nodes start at their balanced operating point and take up the swing over the first half nanosecond, as in the decks that start the ring with a kick, so the level found is the one to give at the operating point.
- Each copy starts its open nodes at one of 0 to 120 mV in 10 mV steps. The drift rate of each copy is the change of the node's mean over 8 ring cycles near 4 ns, and the settled level is where the rate falls through zero, by linear interpolation. A span with no falling crossing stops the bench.
- The bank deck runs at a 2 ps step. At 10 ps it read the pumping 25% low, and at 1 ps the level moved by 0.06 mV.

The oscillator block at tt, started with these levels (40.5 mV on bit 3, scratch copy of the drift deck, 53 ns), kept its frequency within 0.01 MHz over all twelve cycles, against a 1.3 MHz fall from the plain start. The settled ring runs 1.7 MHz below the fitted f(vc), whose oscillator runs see only the first 4.5 ns, and the bench takes that as the offset of the last free cycle.
