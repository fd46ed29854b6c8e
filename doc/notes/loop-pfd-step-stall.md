# PFD transients stall at long time steps

## What we saw

The settling run (transistor PFD, pump, bias and filter with the fitted oscillator and divider) stopped with "timestep too small" at tt whenever the maximum step was 5 ps or more. The PFD alone, driven by ideal 20 ps clocks, failed at a 10 ps maximum step at its first reset and passed at 5 ps. The failures fall on PFD edges. Under trap the flip-flop and reset nodes ring from step to step, and Newton then finds no solution even at steps of 1e-22 s. A tighter reltol, a larger itl4 and gear integration did not cure it on their own. With chgtol at 3e-17 and no other step control, an earlier version of this deck failed at its first time point.

ngspice does not shorten the step by itself ahead of these edges, because the default chgtol (1e-14 C) is larger than any charge on a FinFET node, so truncation error never limits the step.

## Cost

At a uniform 2 ps step the settling deck (about 410 devices) takes about 9 s of CPU for each nanosecond, so the 300 to 500 reference cycles first intended would need one to three hours a corner.

## What the bench does

- The step is held near 1.8 ps only in windows around the PFD's edges, and may reach 100 ps between them. A 14 ps sine, gated by a PWL window and read through a 1 ps RC that nothing else sees, sets the step through truncation error. PWL breakpoints were tried first and cost four steps for each breakpoint interval.
- The windows follow the phase error that an ideal PFD and pump model predicts for the same fitted oscillator, pump current and filter. Until the charge tolerance below, the rising window ran from 40 ps before the earlier edge to 400 ps after the later one, plus the size of the error: the PFD alone showed about 240 ps of reset and lead/lag activity at tt, and ss_wire2x needed the longer tail (see the note on the stops at ff and ss_wire2x). Falling edges got 40 ps before and 130 ps after. The deck now sets chgtol=3e-17 and the windows are shorter (next section).
- A run that still stalls is repeated at 0.7 and then 0.5 of its step.

## The charge tolerance, tried again

With the PFD of 148 devices, the settling deck under chgtol=3e-17 alone (no windows, 100 ps largest step) ran through its first reference edge and stopped at 3.08 ns, on the reference's falling edge ("timestep too small" at 1e-22 s, node vdd). With 5 fF on the buffers' inputs it passed that edge and stopped on the divider's falling edge at 3.11 ns. The reference's PWL source puts breakpoints at its edges, the divider's tanh source puts none, so a long step runs into the divider's edge unannounced. With the divider's source made a PWL of the same edges the deck ran 12 cycles without a window, but with every window removed it stopped at the first reference edge (1.03 ns), so breakpoints alone are not enough. A tighter reltol (1e-4) also ran through, at more CPU than the windows. Gear, itl4=100, xmu=0.4, abstol=1e-10, ideal supplies and the input capacitors each left the stall in place.

What runs at every corner is the two together: chgtol=3e-17, and the 1.8 ps windows only over both inputs' edges (from the earlier edge less 40 ps and a quarter of the error to the later edge plus as much), rising and falling, with the rest of the step left to truncation error. Without a window on the divider's falling edge the deck stopped there. Over 24 cycles at ss_wire2x the phase error then drifted from the fully windowed deck by up to 0.44 ps, with 100 ps of window after the later rising edge by 0.41 ps and with 200 ps by 0.03 ps; the old windows with chgtol added moved it by 0.03 ps and chgtol=1e-17 with the short windows by 0.20 ps, so the drift is charge that the lead and lag flops' late activity leaves on the filter, which truncation error at 30 aC resolves only in part. The bench keeps 200 ps after the later rising edge and no tail after the falling edges.

Against the fully windowed deck of the clean-clone run of c694c96, the 64 cycles differed by at most 0.20 ps at tt and 0.14 ps at ff, with lock rising at the same cycle, in 22799 and 23834 time points against 32902 and 43837 (22791 and 23832 in the bench runs of this round) (ff now at its full step, see the note on the stops at ff and ss_wire2x). Transient load calls fell by 31% at tt and 46% at ff.
- The settling run starts with the divider lagging by 100 ps and vc at the lock point, and lasts 64 reference cycles. The ideal model puts a 20 mV vc offset 75 cycles from coming within 20 ps, and its tail settles through the filter's zero over several hundred cycles.

The figures of the first runs (5.5 ps over the last 16 cycles at tt) came from a phase node that leaked, and are void (see the note on the settling run's phase node).
