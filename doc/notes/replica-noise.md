# Replica amplifier noise

The replica amplifier drives vbn, the gate of the ring's five tails, and the ring moves by about -3.0 GHz/V with vbn at ss. Every volt of noise at the amplifier's input reaches vbn divided by the half stage's gain from vbn to rout (a little over one), so the amplifier's input-referred noise lands on the ring almost unchanged. With the amplifier on 8 uA at ss (1 fin of tail, 8-fin pair and 4-fin mirror at l=40n) the replica gave 1.19 ps of the random jitter at N = 14. Its noise was mostly thermal (over 90% at 1 MHz), from the pair and the mirror in equal parts.

We raised the amplifier's current eightfold and sized the pair for the highest gm/ID that the tail's headroom allows:

| Device | Before | After | Reason |
|---|---|---|---|
| Natail | nmos_lvt l=40n, 1 fin | 8 fins | 4x Nbn, 90 uA at tt and 65 uA at ss. Noise power on vbn falls as 1/I |
| Nain, Naref | nmos_lvt l=40n, 8 fins | nmos_slvt l=80n, 48 fins | 0.7 uA a fin at ss, gm/ID near 18. slvt keeps atail near 0.27 V, so the tail stays in saturation. Twice the length against flicker |
| Namd, Namo | pmos_lvt l=40n, 4 fins | pmos_slvt l=80n, 48 fins | VSG near VDD - vbn (0.22 V at ss), so amir sits at vbn and the pair has no systematic offset |
| Ncap | 400 fins (about 80 fF) | 800 fins (about 160 fF) | keeps the faster loop free of overshoot at ff |

The half stage (Nrtail, Nron, Nrvc, Nrfx) and the bias branch (Nbp, Nbn) are unchanged. The mirror could run at a lower gm/ID (less noise) only with amir well below vbn, which gave an offset of 7 to 10 mV at rout in trial sizes, so the mirror was sized for zero offset instead.

## Results

Model bench at ss (signoff sim, model figures from block simulations on transistors). Random jitter is an estimate from simulated sensitivities and device noise, because ngspice devices are silent in transient.

| Figure | Before | After |
|---|---|---|
| rj_ps (worst N) | 3.91 (N = 14) | 3.44 (N = 17) |
| rj at N = 14: ring, bias, replica, pump, resistor, reference (ps) | 3.56, 0.32, 1.19, 0.49, 0.93, 0.09 | 3.19, 0.29, 0.67, 0.44, 0.89, 0.09 |
| Replica share of bias network noise at 1 MHz, N = 14 to 18 | 51 to 68% | 30 to 46% |
| Bias network noise at 1 MHz, N = 14 (Hz/√Hz) | 45.0 | 34.9 |
| Trim at N = 14: icode, least f-3dB | 13 to 17, 7.08 MHz | 15 to 19, 7.72 MHz |
| dj_pp_ps (ripple pushing) | 5.89 (0.120 %/%) | 5.45 (0.111 %/%) |
| bw_min_mhz, pm_min_deg, lock_us | 7.06, 51.1, 1.89 | 7.45, 51.0, 1.90 |

Most of the drop in the ring's own part (3.56 to 3.19 ps) is not the replica's doing. The trim's 64-cycle count difference at N = 14 to 16 fell by one (12 to 14 became 11 to 13), so the trim picks a pump code two steps higher and the loop is wider. The replica change moved the band frequencies by -0.02 to -0.22%, which was enough to cross a count boundary. Putting the new replica part (0.67 ps) in place of the old one in the earlier run's sum gives about 3.78 ps.

The replica's 0.67 ps splits into 0.42 ps from the amplifier and 0.52 ps from the half stage, whose tail and loads set vbn through the loop exactly as the ring's own tails would. That part does not depend on the amplifier, so 0.5 ps cannot be met by sizing the amplifier alone. The bias network as a whole (bias cell, low-pass and replica) comes to 0.73 ps at N = 14, inside its 1.0 ps budget but above the 0.5 ps aim. The split comes from the bench's bias noise deck at N = 14, rerun with each device's noise taken apart and carried through the model's loop at the noisier trim outcome. The same deck gives 1.19 ps before (1.06 amplifier, 0.53 half stage), in agreement with the bench.

The amplifier's power rises by 55 uW at tt (11 to 90 uA), 38 uW at ss and 81 uW at ff (15 to 125 uA at 0.735 V), against about 8 mW in the ring.

### Step response

Transient of the vco level with the bias cell, on the band near 4 GHz at each corner (7 at tt, 2 at ss, 14 at ff), VSG stepped from 0.445 V to 0.545 V and then to 0.345 V with 50 ps edges. The table gives the 0.2 V step. Settling is to 5% of vbn's move and to 1% of the final ring frequency.

| Corner | vbn settles, before / after (ns) | Frequency within 1%, before / after (ns) | Overshoot of vbn after | rout - vswf before / after (mV) |
|---|---|---|---|---|
| tt | 1.13 / 0.17 | 0.82 / 0.23 | none | +2.2 / +0.1 |
| ss | 1.84 / 0.32 | 1.02 / 0.21 | none | +1.7 / -1.6 |
| ff | 0.90 / 0.14 | 0.95 / 0.09 | 0.9% | +1.8 / -0.1 |

After the 0.1 V step, rout - vswf was +3.0 to +3.7 mV before and +1.1 to +2.1 mV after. With Ncap at 400 fins the new amplifier undershot by 4% at tt and 8% at ff on the 0.2 V step, which the larger Ncap removed. The slow drift of the ring frequency that follows a step (about 0.1% over 10 ns, from the bias nodes) is the same before and after.

### Other checks

- Start-up: with the supply ramped from 0 over 200 ns (bias cell, low-pass bypassed, replica and five static stages), vbn reaches its working point by 2 us at tt, ss and ff, and the follower's gate ends below 10 mV.
- Oscillator bench at tt: band frequencies moved by -0.02 to -0.22%, Kv from 4.890 to 4.906 GHz/V, ring power at 4 GHz from 7.856 to 7.903 mW.
- Push bench at ss_wire2x: pushing_pct from 0.0113 to 0.0058 %/%.
- Shrinking the pair back to nmos_lvt l=40n with 8 fins (new tail, mirror and Ncap kept) in a scratch copy raised the replica's part from 0.67 to 0.85 ps in the bench's bias noise deck, with the pair's flicker at 29% of its noise at 1 MHz.

The osc and push figures come from a scratch copy of the two benches. Both stop at every corner in this tree, because a local string named control hides the function of that name in the oscillator bench's deck builder, and the copy renames the string. The model bench was not run at tt, ff or ss_wire2x, and the loop bench was not run.
