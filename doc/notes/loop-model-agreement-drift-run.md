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

## Fix

The model is given the ring's drift from a block run of the oscillator, and the pump's charge at zero error from the free cycles of the transistor run.

- The drift run is the deck of the oscillator runs that fit f(vc) (bias cell, idle pump, ring, divider input and forwarding load), held at the lock vc and started the same way as the transistor run, for as long as the transistor run. It measures the ring's frequency over the transistor run's reference cycles. The whole loop, open with vc held, gave the same drift in the design runs above, and at tt the oscillator block alone follows the closed run's deviation from the fit within 0.1 MHz over every cycle (0.36 MHz once), so the block run stands in for the open loop at about a third of its cost.
- The model's offset over each step cycle is the closed run's offset over the last free cycle plus the change of the drift run's frequency since that cycle. The cycle model takes one offset per reference cycle for this.
- The pump's net charge at zero error is measured from the filter's charge halfway through the free cycles, less the pump's currents times the phase error, and added at each reference edge.
- The closed run's offset from the fit less the drift run's change stays within 0.1 MHz of its mean from the first free cycle on (tt), so the transistor run now has two free cycles before the step instead of four, which shortens it and the drift run by 8 ns.
- The drift run holds vc, so no pump, filter or divider fault reaches it, and a loop fault still parts the transistors from the model.

## Result

Design runs (`signoff sim signoff/saiga.toml loop --corner C`, transistors for the loop, cycle model for the prediction):

| Corner | Free cycles | cycles_model_err_pct | Zero-error charge (fC) |
|---|---|---|---|
| tt | 4 | 3.9 | -0.175 |
| ss_wire2x | 2 | 1.5 | -0.244 |

With the whole loop's open run as the drift source and four free cycles, the same model had given 4.6, 2.6, 7.4 and 1.7% at tt, ss, ff and ss_wire2x in earlier design runs.

With UP and DN swapped at the pump in the loop's level (scratch copy, tt, two free cycles) the transistors' error went from -31.3 to -39.2 ps over the ten cycles while the model's came back from -31.5 to +10.0 ps, and cycles_model_err_pct read 163.7. The edge count (0) and power (9.17 mW) did not move.

The drift run took 118 s of CPU at tt and 164 s at ss_wire2x on a loaded machine. Earlier figures of this note, before the fix, came from the loop bench as it was then.

## Settled start in place of the drift run

The drift turned out to come from the open band switches' nodes, which the ring's swing pumps up over hundreds of nanoseconds (design note "Ring frequency drifts through the transistor run"). The alignment and transistor runs now start with those nodes at their settled levels, and the drift run is gone. The model's offset is the closed run's offset over the last free cycle, held through the step cycles, and the pump's zero-error charge is taken as before.

At tt (`signoff sim signoff/saiga.toml loop --corner tt`, transistors against the cycle model) the ring's offset from the fit stayed between -1.49 and -1.62 MHz over all eleven cycles, where it had fallen from -0.2 to -1.2 MHz. Given those per-cycle offsets instead of the held one, the model moves by 0.65% of the step, against the 20% bound, and by 1.52, 1.75 and 1.95% at ss, ff and ss_wire2x. cycles_model_err_pct read 3.2, 0.54, 6.4 and 0.61 at tt, ss, ff and ss_wire2x, against 4.2, 0.75, 6.6 and 1.3 with the drift run.
