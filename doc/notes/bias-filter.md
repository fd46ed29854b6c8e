# Ring bias low-pass

The ring's bias nodes reach the stages and the replica through the cell bias_lpf, which sits inside the vco. Each node has a resistor from the bias cell's output and a capacitor to VDD, so the core's noise is cut above a pole near 30 kHz, and the filtered node still follows VDD above the pole, where the ring's pushing is set. While byp is high (the controller's reset and start state) a bypass drives each filtered node from the bias cell, so the outputs settle with the bias cell and not with the 5 µs filter.

| Port | Direction | Function |
|---|---|---|
| vsw, vfix | in | the bias cell's outputs, VDD - 175 mV and VDD - 450 mV |
| vswf, vfixf | out | the filtered nodes for the replica (vswf) and the ring's fixed loads, capacitor devices and replica (vfixf) |
| byp | in | high: bypass on, low: filter in (the locked state), from a ctl_buf |
| vdd, vss | supply | |

## Design

The ring's gates on vfixf (about 21000 PMOS fins, nine tenths of them the node capacitors Ncpp and Ncpn) leak gate current, 15 nA at -40 °C, 28 nA at 25 °C and 48 to 56 nA at 125 °C. All of it flows through the resistor and sets a DC drop, vfixf above vfix. At the planned 265 kΩ and 20 pF the drop was 7.4 mV at tt, 15.3 mV at ss and 17.7 mV at ff_hot_r1.2, which slows the ring by about 135 MHz at 7.65 GHz/V. The drop builds up with the filter's time constant after byp falls, so nearly all of it arrives after the search and the trim and has to be taken up by vc after lock. The band budget keeps a 2% margin for the lock point inside a band (80 MHz at 4 GHz), so we allow the filter half of that, 40 MHz, at every corner and crossing.

We therefore traded R against C on vfix and kept the pole. A quarter of the resistor with four times the capacitor (66 kΩ, 80 pF) still left 43 MHz at ff_hot_r1.2, so the node now has 53 kΩ and 100 pF. vsw carries only about 1 nA (the replica's gate and the simulator's rshunt of 1 GΩ on every node, about half each), so it went the other way, to a large resistor and a small capacitor.

The planned bypass was a switch across each resistor. That does not work for the start-up, because vfix comes from a 13 kΩ divider in the bias cell (Rf and Rf2) and the filter capacitor sits at VDD at the end of the supply ramp. Through the switch the bias cell's vfix took 1.42 µs to come within 1 mV at tt with the planned 20 pF, and vsw 1.39 µs, against 0.57 µs for the bias cell alone. With 100 pF it would take several microseconds. vfixf is therefore driven by a unity-gain amplifier while byp is high, and a series switch (Nser) opens Rfx meanwhile. A switch across Rfx beside the follower would close a positive loop through the bias cell's divider. vsw keeps a plain switch, because 2 pF settles through the bias cell's 14 kΩ in its own time.

| Device | Size | Reason |
|---|---|---|
| Rfx, Cfx | 53 kΩ·rscale, 100 pF·cscale | 30 kHz at tt with the ring's gate load. The drop is at most 3.6 mV (ff_hot_r1.2) |
| Rsw, Csw | 2.65 MΩ·rscale, 2 pF·cscale | 30 kHz at tt. 2 pF keeps the bias cell's start-up |
| Nser | nmos_slvt, 16 fins | about 0.4 kΩ in series with Rfx while byp is low |
| Nbsw | pmos_rvt, 4 fins | 6 ns with Csw at tt. rvt, because its off conductance sits across 3 MΩ |
| Npt, Npe | pmos_lvt 48 fins (l 40 nm) over pmos_rvt 64 fins | tail from vfix's VSG, about 230 µA at tt, so the follower slews Cfx by 0.45 V in 0.2 to 0.3 µs. Npe and a gate pulled to VDD (Ntgp) stack two off devices while byp is low |
| Npa, Npb | pmos_slvt, 1600 fins, l 100 nm | deep weak inversion. With the mirror the offset sigma is about 1 mV (σVth = 20 mV/√nfin) |
| Nma, Nmb | nmos_lvt, 800 fins, l 100 nm | lvt puts the diode's VGS near vfix, so the mirror's two VDS match. An slvt mirror left -3.8 mV of offset at ss |
| Nmae, Nmbe | nmos_rvt, 64 fins | enable under both mirror devices, so their sources match and Nmb cannot leak from vfix while byp is low |
| Nfo, Nfh | nmos_rvt 32 fins, nmos_lvt 2 fins | output switch, and a hold that keeps the follower's output at vfix while byp is low, so Nfo only sees the filter's drop |

Both capacitors are ideal, like the loop filter's, and stand for metal capacitors. A MOS capacitor of 100 pF would leak far more gate current through Rfx than the ring does.

## Checks

`make bias-lpf` runs benches/bias_lpf_check.py at tt, ss, ff, ss_wire2x and the four crossings of `make crossings`. Each corner's deck holds the bias cell, the low-pass and the ring's gate load: five ring stages whose inputs sit at the outputs' common level, so the ring stands still and a run can be microseconds long, and the replica. The ring's sensitivities and shifts come from oscillating runs of the whole vco in the osc bench's deck (band near 4 GHz, mid-window VSG, 5 mV offsets in series with the vco's vsw and vfix ports, byp held high for those). The follower's offset over mismatch is the operating point with byp high for 20 seeds of delvtrand on every device of the cell, as in the spe bench. The check fails a corner when a figure passes its limit:

| Limit | Value | Reason |
|---|---|---|
| pole of each node, byp low | 100 kHz | the bias network's jitter stays near 1 ps (architecture, Bias noise) |
| bypass time constant, byp high | 0.18 µs | a fifth of the bias cell's 0.9 µs start-up |
| off bypass current or conductance against its resistor's | 1% | |
| ring shift from bypass to filter | 40 MHz | half the 2% placement margin at 4 GHz |
| ring step when byp falls | 1 MHz | 1/60 of a count of the 64-cycle trim at 4 GHz |
| slow tail after a 5% supply step | 8 MHz | 0.2% of 4 GHz |

## Results

One run of the command of `make bias-lpf` at c797bbe, with ff_cold_r1.2 first because the run before had stalled there (every corner passed, 1677 s of CPU on a shared machine, 174 to 266 s a corner). Every figure is from schematic ngspice runs.

| Figure | tt | ss | ff | ss_wire2x | ss_cold_r0.8 | ss_hot_r0.8 | ff_hot_r1.2 | ff_cold_r1.2 |
|---|---|---|---|---|---|---|---|---|
| gate current through Rfx (nA) | 27.9 | 47.7 | 16.4 | 47.7 | 14.9 | 47.7 | 55.7 | 16.4 |
| drop vfixf - vfix (mV) | 1.49 | 3.06 | 0.70 | 3.06 | 0.64 | 2.05 | 3.56 | 1.04 |
| drop vswf - vsw (mV) | -2.77 | -3.09 | -2.37 | -3.09 | -2.07 | -2.06 | -3.09 | -3.54 |
| df/dvfix (GHz/V) | -10.4 | -7.38 | -12.7 | -7.32 | -12.5 | -7.11 | -7.35 | -12.1 |
| df/dvsw (GHz/V) | 2.95 | 1.57 | 3.91 | 1.58 | 3.70 | 1.59 | 1.97 | 3.77 |
| ring shift of the drops (MHz) | -23.7 | -27.4 | -18.2 | -27.3 | -15.6 | -17.9 | -32.3 | -26.0 |
| ring shift from bypass to filter (MHz) | -26.1 | -24.7 | -21.9 | -24.4 | -2.7 | -13.3 | -36.0 | -30.4 |
| its sigma from the follower's mismatch (MHz) | 11.4 | 7.6 | 13.6 | 7.6 | 13.4 | 7.4 | 7.6 | 12.9 |
| follower offset, nominal (mV) | 0.04 | 1.22 | -0.25 | 1.22 | 1.11 | 1.05 | 0.06 | -0.24 |
| follower offset sigma, 20 seeds (mV) | 1.09 | 1.04 | 1.07 | 1.04 | 1.08 | 1.04 | 1.03 | 1.07 |
| pole of vfixf (kHz) | 29.2 | 22.2 | 40.3 | 22.2 | 40.5 | 40.4 | 22.1 | 22.2 |
| pole of vswf (kHz) | 30.2 | 22.9 | 41.8 | 22.9 | 41.8 | 41.9 | 22.9 | 22.9 |
| bypass time constant, vfixf and vswf (ns) | 29, 6 | 53, 11 | 17, 3 | 53, 11 | 27, 7 | 44, 9 | 32, 7 | 20, 4 |
| start-up to 1 mV, vfix and vfixf (ns) | 521, 515 | 671, 683 | 409, 399 | 671, 683 | 444, 557 | 455, 567 | 600, 521 | 499, 550 |
| start-up to 1 mV, vsw and vswf (ns) | 466, 472 | 572, 584 | 371, 375 | 572, 584 | 400, 408 | 374, 384 | 558, 565 | 594, 599 |
| step when byp falls, vfixf and vswf (µV) | -37, 21 | -25, 18 | -48, 27 | -25, 18 | -38, 18 | -26, 20 | -30, 22 | -42, 24 |
| ring step when byp falls (kHz) | 447 | 212 | 714 | 214 | 532 | 219 | 262 | 600 |
| off follower current against Rfx's (%) | 0.004 | 0.017 | 0.011 | 0.017 | 0.011 | 0.012 | 0.021 | 0.012 |
| off Nbsw current against Rsw's (%) | 0.0004 | 0.16 | 0.00002 | 0.16 | 0.00002 | 0.11 | 0.24 | 0.00003 |
| 50 MHz ripple on VDD - vfixf, on VDD - vfix (%) | 0.025, 0.37 | 0.032, 0.64 | 0.025, 0.41 | 0.032, 0.64 | 0.021, 0.68 | 0.038, 1.23 | 0.045, 0.58 | 0.021, 0.21 |
| 50 MHz ripple on VDD - vswf, on VDD - vsw (%) | 0.013, 0.24 | 0.012, 0.41 | 0.015, 0.26 | 0.019, 0.41 | 0.014, 0.44 | 0.014, 0.78 | 0.013, 0.37 | 0.012, 0.14 |
| ring change for VDD +5%, static (MHz) | -1.63 | 0.84 | -2.80 | 0.47 | -1.01 | 1.47 | 0.16 | -2.94 |
| of which the slow tail after 0.5 µs (MHz) | 1.51 | 2.82 | 1.36 | 2.79 | 2.06 | 3.53 | 2.80 | 0.99 |
| static pushing from the drops (%/%) | -0.0025 | -0.0014 | -0.0026 | -0.0014 | -0.0024 | -0.0010 | -0.0019 | -0.0041 |

- The drop follows temperature through the gate current, about 3.4 times from -40 to 125 °C. At one process and resistor corner its share of the shift goes from 12.6 MHz (ff_cold_r1.2) to 26.2 MHz (ff_hot_r1.2). The planned 265 kΩ would have made that swing five times larger.
- The shift from bypass to filter is the drop less the follower's offset, and the shift that the node voltages predict through the measured sensitivities agrees with the ring runs within 2 MHz at every corner. The random part, 7 to 14 MHz sigma, comes on top. With 3 sigma the lock point moves by up to 69 MHz after lock (ff_cold_r1.2), inside the 80 MHz margin.
- The sensitivities at ss (-7.38 and +1.57 GHz/V at 4.16 GHz, band 2) agree with the review's -7.65 and +1.66 GHz/V at 3.5 GHz. At the cold corners they are 1.7 (vfix) and 2.4 (vsw) times larger.
- Above the pole the filtered nodes follow VDD 10 to 55 times more closely than the bias cell's own outputs at 50 MHz.
- After a 5% supply step the ring first moves by the static change less the tail, then drifts the rest of the way with the filter's time constant (4 to 7 µs). The tail is at most 3.5 MHz (0.09%). By hand, a ramp of 3.5 MHz over 6 µs through the loop's natural frequency (2π·2.7 MHz) leaves about 0.5 ps of phase error.
- About half of vsw's current, and so of its drop and of the static pushing from the drops, is the rshunt of 1 GΩ that the signoff options put on every node. A chip has no such current.

## Benches with the filter

Schematic runs of `signoff sim` at c797bbe. The figures before the filter are the clean-clone run's in the datasheet.

| Figure | tt now | tt before | ss now | ss before | ss_wire2x now | ss_wire2x before |
|---|---|---|---|---|---|---|
| low_ghz (osc) | 2.344 | 2.373 | 1.635 | 1.655 | | |
| high_ghz (osc) | 7.278 | 7.327 | 5.644 | 5.685 | | |
| overlap_pct (osc) | 71.61 | 73.53 | 46.82 | 46.18 | | |
| pushing_pct (push) | 0.0085 | 0.0066 | | | 0.0107 | 0.0112 |

The band ends run 0.7 to 1.2% slower, which is the drops' shift. Static pushing at tt rose by 0.002 %/%, the size of the drops' own term in the table above, and stays far below the 0.1 %/% target. The osc bench took 182 s at tt and 232 s at ss, the push bench 71 s at tt and 78 s at ss_wire2x.

`make crossings-osc` and `make crossings-push` (the targets' commands, once, at c797bbe), against the figures in the note on crossings:

| Figure | ss_cold_r0.8 | ss_hot_r0.8 | ff_hot_r1.2 | ff_cold_r1.2 |
|---|---|---|---|---|
| low_ghz | 2.343 (2.37) | 1.868 (1.885) | 2.484 (2.514) | 3.006 (3.051) |
| high_ghz | 7.659 (7.711) | 5.651 (5.681) | 7.048 (7.095) | 9.154 (9.219) |
| overlap_pct | 76.55 (76.2) | 55.65 (55.3) | 68.67 (68.3) | 82.04 (81.7) |
| duty cycle farthest from 50% (%) | 49.48 | 49.70 | 50.83 | 49.58 |
| pushing_pct | 0.0036 (0.0006) | 0.0205 (0.024) | 0.0059 (0.0057) | 0.0149 (0.012) |

Every row passed, in 675 s (osc) and 363 s (push) of CPU. `make crossings-bias` gave the figures of the note on crossings exactly (the bias cell is unchanged), in 511 s.

## Broken on purpose

Scratch copies of the cell, with the check at tt, on the 66 kΩ and 80 pF version:

- Cfx removed: the pole of vfixf no longer exists below 100 MHz, and the check stopped with "transfer stays above -3 dB up to 1e+08 Hz" (29.2 kHz with Cfx).
- byp tied high inside the cell: the bypass currents read 88000% of the resistors', the poles 6.9 MHz (vfixf) and 26 MHz (vswf), and the crossing was marked MISS. The shift from bypass to filter read 0.

## Failures met

- **Osc and push decks broken by the filter's byp pin.** The deck function kept its analysis commands in a local variable named control, which hid the control() helper that the byp line calls, so every osc and push run stopped with a TypeError. The variable was renamed. The check's own deck met the same trap and was fixed the same way.
- **Start-up held back by the filter.** With a switch as the bypass, the bias cell charged the filter capacitors through its own output resistance (above). Fixed by the follower, with Nser opening Rfx, because with Rfx joined the slewing vfixf pulled vfix 2.6 mV under and delayed it by 0.3 µs at tt.
- **Off follower leaking from vfix.** At 125 °C the slvt pair leaks about 1 µA at zero VSG, and a hold switch on the mirror gate gave it a path from vfix to vss: vfix fell 12.8 mV at ss with byp low. A floating output instead leaked 7 to 17 nA into vfixf through the output switch at the hot corners. The mirror hold is gone, every path to a rail now passes an off rvt device, the tail's gate goes to VDD, and Nfh holds the output at vfix. The off follower now leaks at most 0.021% of Rfx's current.
- **Follower offset.** An slvt mirror sits below the output level and gave up to -3.8 mV of systematic offset at ss. The lvt mirror gives -0.25 to +1.2 mV. 400 and 100 fins gave 2.55 mV of random sigma, 1600 and 800 fins give 1.05 mV.
- **Injection limit.** The first version of the check allowed 0.5 MHz for the step at byp's fall, from the plan's "a few hundred kHz", and tt read 0.58 MHz. An 800-fin pair met it (0.42 MHz) but raised the offset sigma from 1.09 to 1.38 mV, which moves the ring twenty times more. We kept the 1600-fin pair and set the limit from the trim's count instead (1 MHz).
- **Drop too large at the fast-hot crossing.** 66 kΩ gave a shift of 43.2 MHz at ff_hot_r1.2. 53 kΩ and 100 pF give 36.0 MHz.
- **Time step stall at byp's edge.** At ff_cold_r1.2 the start-up transient stopped with "timestep too small" at node apsel0, a ctl_buf gate behind 1 kΩ with no capacitance. The check's control inputs now carry 1 pF (static bits) and 5 fF (byp).

## Not done

- The controller must hold bias_byp high in reset and in its start state. The RTL and the model bench's lock-time run do not yet model the bypass or the drift after it opens, and the benches all run with byp low.
- The model bench (rj_ps with the filter) was not run here.
- The noise of the follower does not matter while it is off, and Nser adds about 0.4 kΩ of thermal noise in series with Rfx, below the pole like Rfx's own. Neither was simulated.
