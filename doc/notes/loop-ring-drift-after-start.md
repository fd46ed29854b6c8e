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
