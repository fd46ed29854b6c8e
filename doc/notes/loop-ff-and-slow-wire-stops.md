# Loop bench stops at ff and ss_wire2x

The loop bench runs its whole-loop decks (alignment and transistor runs) and its settling deck at every corner. Until this change it stopped at ff in the alignment run and at ss_wire2x in the settling run. Both causes were in the decks, not in the cells.

## ff: no operating point in the alignment run

The alignment deck is the whole loop, open, with vc held by a source. At ff (0.735 V, -40 °C) its operating point failed through dynamic gmin, true gmin and source stepping, and the last node voltages were NaN throughout. We ran the same deck with one change at a time:

| Change | Operating point at ff |
|---|---|
| none | fails |
| bias cell solved alone first and its nodes given as .nodeset | fails |
| KLU | fails |
| ideal supplies in place of the 0.2 Ω feeds | fails |
| divider left out | converges |
| PFD left out | converges |
| both PFD flops set cleared by .ic (uq = dq = 0) | converges |

The PFD's two flip-flops have no preferred state in the operating point, and together with the divider's cut-off stack nodes at -40 °C Newton runs off to NaN. The closed-loop deck already cleared both flops, and the open deck now does the same. Nothing in the bias cell takes part.

The closed transistor run then failed its operating point at ff in the same way, with .ic on both vc and vctl, which the loop_en switch joins. With the .ic on vctl alone (or on vc alone) it converged without gmin stepping, so the deck now sets vctl only and vc follows through the switch.

## ff: transients stall at 3 ps

With the operating point found, the alignment deck stopped with "timestep too small" at 0.97 ns, and the oscillator runs at ff stopped at 33 ps, each naming node vdd. The named node moved (vdd, vddl, xana.ib, xbias.ra, xana.xpfd.ua) but the stall stayed at a 3 ps largest step under each of these changes: ideal supplies, ideal capacitors in place of the bias cell's MOS capacitors, the bias cell replaced by sources at its operating point, gear, KLU, reltol 1e-4, itl4 100, xmu 0.3, chgtol 3e-17, gmin 1e-10, and -20 °C. At 2 ps with ideal supplies the alignment deck ran its 9 ns (174 s), and at 1.5 ps every deck ran.

The stall comes with the step against the fastest edges at low temperature, not from one cell, so the bias cell is not its cause. The bench starts every transient below 0 °C at half its step (1.5 ps in the ring decks) instead of spending two failed attempts on each run, and a stall at any corner keeps the shorter step for the rest of the bench. The divider check's 4 GHz cases, which stalled at 5 ps, start at 2.5 ps below 0 °C. The bench now runs through at ff, at 43.5 core-minutes of ngspice against 24.8 at tt.

We checked the step again after the bias low-pass and the resized replica went in, on the oscillator deck of the loop bench at ff (band 13, vc 0.29 V, 4.5 ns). It stalled at 0.22 ns at 3 ps and at 4.26 ns at 2.1 ps, naming vdd each time. With Cfx at 1 pF in place of 100 pF, with the replica's vbn capacitor at one fin, or with ideal 150 fF capacitors in place of the ring's MOS capacitors, it still stalled at 3 ps (0.22, 0.21 and 0.40 ns). No node of the new cells is the cause, and the stall at 2.1 ps comes late in the run, long after the start, so no start state or nodeset can remove it. The ring decks at ff keep the 1.5 ps step.

The settling deck has no ring. Started at its full step at ff, it stalled at 5.17 ns, inside the window of the first cycle's long UP pulse, where the step is held near 1.8 ps. At 0.7 of the step it ran its 64 cycles (544 s of CPU, 43839 time points), and cold corners started it there instead of at 0.5. Since the deck sets chgtol=3e-17 and holds the fine step only over the inputs' edges (see the note on PFD stalls), it ran its 64 cycles at ff at the full step (23832 time points in the bench), and cold corners start it there like the others.

## ss_wire2x: the settling run stalls after a PFD edge

The settling run holds a 1.8 ps step in windows around the PFD's edges and lets it grow to 100 ps between them. At ss_wire2x it stopped at 1.49 ns ("timestep too small", node vdd), 65 ps after the window of the first cycle closed. That cycle carries the 100 ps start lag, so the UP pulse is long. The retries did not help because a retry shortens only the step inside the windows. With the window's tail made longer the run passed that cycle and stopped again at 37.4 ns, 390 ps after the later edge of a 7 ps error and 50 ps after its window. The PFD's lead and lag sample flip-flops are clocked by delayed copies of the reset path, and with doubled wire loads at ss their activity lasts beyond the 260 ps tail that tt needed.

The rising window's tail became 400 ps, growing by the size of the error, so the first cycle's window ended about 540 ps after its later edge. The settling run at ss_wire2x then ran its 64 cycles without a stall (774 s), and the transistor run keeps the 260 ps tail because its step is held at 3 ps throughout by the ring. The stalls came from long steps between the windows, which the deck's default charge tolerance left free. Under chgtol=3e-17 the truncation error shortens those steps itself, and the settling deck's tail is now 200 ps with no growth (22957 time points at ss_wire2x against 32967 with the 400 ps tail, no stall).
