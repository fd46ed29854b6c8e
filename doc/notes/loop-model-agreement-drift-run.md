# Model agreement after the reference step

The loop bench compares the transistor run's phase error over the ten cycles after a 30 ps reference step with the cycle model, started from the state at the last free edge. The model's oscillator is the fitted f(vc) plus one offset, the ring's deviation from the fit over the last free cycle. In design runs cycles_model_err_pct read 37.2 (tt), 25.2 (ss), 41.0 (ff) and 20.8 (ss_wire2x) against a bound of 20, and in the clean-clone run 52, 18, 111 and 12. In every case the transistors' error ran later than the model's by a growing amount.

## What we checked

We read the decks and waveforms of the last loop run at each corner and measured each part of the loop that the model stands for.

| Part | Measurement in the whole-loop run | Result |
|---|---|---|
| Divider | ring cycles between divider edges, and divider edge less the last ring edge | 16.000 ± 0.0004 cycles, 11.6 to 11.75 ps throughout (tt) |
| Supply | mean vdd over each reference cycle | constant within 0.02 mV, so no droop through the 0.2 Ω feed |
| Pump | filter charge C1·(vx − vdd) + C2·(vctl − vdd) taken mid-cycle, against the phase error | charge per unit of error 29.61 µA against 29.73 µA from the pulse bench (tt), 31.81 against 31.45 (ss), 29.74 against 30.19 (ff), 32.03 against 31.34 (ss_wire2x) |
| Kv | ring frequency against vc, with a quadratic drift in time taken out | 4.14 GHz/V against the fit's 4.55 (tt), 5.80 against 5.79 (ff). vc moves 0.4 mV in the step cycles, so a 10% error in Kv is worth 0.2 MHz |
| Ring | ring frequency less the fitted f(vc) over each reference cycle | falls by 5.0 MHz (tt) and 6.8 MHz (ss) between the first and the last cycle of the run |

The pump's charge per picosecond of error in the loop is the pulse bench's within 2.2%, so pulses shorter than 100 ps and the reset overlap do not change the gain. The pump does add a net UP charge of 0.12 to 0.18 fC a cycle at zero error (4 to 6 ps of error), which the model left out.

## Cause

The ring slows by several MHz through the run at a fixed vc. We ran the alignment deck (the whole loop, open, vc held at the lock point) for 58 to 61 ns instead of 6 ns. Over the transistor run's reference cycles its ring fell by 5.2 MHz (tt and ff) and 7.0 to 7.1 MHz (ss and ss_wire2x), and the closed run's deviation from the fit less the open run's stayed within 0.14 MHz of its mean from the second cycle on at every corner. Over that time vsw rose by 1.0 to 1.7 mV and vfix by 0.5 to 1.0 mV while vbn fell by 0.6 to 1.0 mV, still moving at the end, with a time constant of 30 to 40 ns. These are the bias cell's decoupled outputs (Cdfx 5.7 pF, Cdsw 2.3 pF behind tens of kΩ) settling from the balanced operating point to their values with the ring running. Nothing in the loop takes part, and the oscillator runs that fit f(vc) see only the first 4.5 ns.

Given the closed run's own deviation from the fit cycle by cycle, the unchanged model agreed within 8.9% (tt), 9.4% (ss), 4.0% (ff) and 13.5% (ss_wire2x). With the pump's zero-error charge added as well it agreed within 5.4%, 3.3%, 7.7% and 2.4%. The cycle model's loop is therefore right, and the gap was the ring's start-up.

## A fix that is not in the bench yet

The fix below was built and run on a branch, and the loop bench does not carry it. It adds about one transistor run a corner (about 30 core-minutes over the four corners), which would take CI past its budget of 200 core-minutes, and room for it must be made first. model_agreement stays open until then.

- The bench runs the open alignment deck once more for as long as the transistor run (the drift run) and measures the ring's frequency over the transistor run's reference cycles.
- The model's offset over each step cycle is the closed run's offset over the last free cycle plus the change of the drift run's ring frequency since that cycle. The cycle model takes one offset per reference cycle for this.
- The pump's net charge at zero error is measured over the free cycles, from the filter's charge halfway through each cycle less the pump's currents times the phase error, and the model adds it at each reference edge.
- The drift run holds vc, so no pump, filter or divider fault reaches it, and the free cycles end before the step. A loop fault still parts the transistors from the model.

A start with the bias settled would remove the drift instead, but the bias is still moving 57 ns after the start, so the transistor run would need 100 to 150 ns more at a 3 ps step, two to three times its present length. The drift run costs about one transistor run and runs beside it.

## Result

| Corner | Before | Drift run | Drift run and zero-error charge |
|---|---|---|---|
| tt | 37.2 | 9.6 | 4.6 |
| ss | 25.2 | 10.5 | 2.6 |
| ff | 41.0 | 4.3 | 7.4 |
| ss_wire2x | 20.8 | 15.0 | 1.7 |

These figures (branch runs) were recomputed from an earlier bench run's transistor run at each corner and an open run of its alignment deck as long as the drift run. At tt the bench read 9.1 with the drift run alone and 5.4 with the zero-error charge as well. The drift run took 357 to 515 s and the bench 687 to 851 s of wall time, against 570 s before, and ngspice's time grew from 17.3 to 22.3 and 27.3 core-minutes on a loaded machine. The open runs took 13 minutes at ff, where the ring decks run at 1.5 ps, and 6 minutes at ss_wire2x, which is what the drift run will add there.

We then changed the tt transistor deck in a scratch copy and kept the model as it was:

| tt transistor deck | Charge per unit of error in the loop | cycles_model_err_pct |
|---|---|---|
| as designed | 29.6 µA | 4.6 |
| UP and DN swapped at the pump | -29.8 µA | 123.7 |
| icode 31 in place of 12 (1.95 times the current) | 57.2 µA | 29.1 |

With icode 31 and the model's pump doubled as well, the two agree within 2.2%. Without the zero-error charge the deck with icode 31 read 12.2, so the figure missed it. Over ten cycles a pump that is wrong by a factor of two moves the tt prediction by only 21 to 23% of the step, so the figure separates such a pump with little margin.
