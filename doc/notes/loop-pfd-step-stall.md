# PFD transients stall at long time steps

## What we saw

The settling run (transistor PFD, pump, bias and filter with the fitted oscillator and divider) stopped with "timestep too small" at tt whenever the maximum step was 5 ps or more. The PFD alone, driven by ideal 20 ps clocks, failed at a 10 ps maximum step at its first reset and passed at 5 ps. The failures fall on PFD edges. Under trap the flip-flop and reset nodes ring from step to step, and Newton then finds no solution even at steps of 1e-22 s. A tighter reltol, a larger itl4 and gear integration did not cure it on their own. With chgtol at 3e-17 and no other step control, this deck failed at its first time point.

ngspice does not shorten the step by itself ahead of these edges, because the default chgtol (1e-14 C) is larger than any charge on a FinFET node, so truncation error never limits the step.

## Cost

At a uniform 2 ps step the settling deck (about 410 devices) takes about 9 s of CPU for each nanosecond, so the 300 to 500 reference cycles first intended would need one to three hours a corner.

## What the bench does

- The step is held near 1.8 ps only in windows around the PFD's edges, and may reach 100 ps between them. A 14 ps sine, gated by a PWL window and read through a 1 ps RC that nothing else sees, sets the step through truncation error. PWL breakpoints were tried first and cost four steps for each breakpoint interval.
- The windows follow the phase error that an ideal PFD and pump model predicts for the same fitted oscillator, pump current and filter. The rising window runs from 40 ps before the earlier edge to 400 ps after the later one, plus the size of the error. The PFD alone showed about 240 ps of reset and lead/lag activity at tt, and ss_wire2x needed the longer tail (see the note on the stops at ff and ss_wire2x). Falling edges get 40 ps before and 130 ps after.
- A run that still stalls is repeated at 0.7 and then 0.5 of its step.
- The settling run starts with the divider lagging by 100 ps and vc at the lock point, and lasts 64 reference cycles. The ideal model puts a 20 mV vc offset 75 cycles from coming within 20 ps, and its tail settles through the filter's zero over several hundred cycles.

The figures of the first runs (5.5 ps over the last 16 cycles at tt) came from a phase node that leaked, and are void (see the note on the settling run's phase node).
