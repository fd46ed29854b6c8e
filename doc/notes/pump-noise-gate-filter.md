# Pump noise

The sink's gate node gn is fed from the diode on ib through Rgf (1 kΩ·rscale) and held by Cgf (1.8 pF·cscale). The pole sits at about 2 MHz, set by Cgf and the diode's 1/gm (about 35 kΩ at ss), so the noise of Iu and of Nib no longer reaches vctl multiplied by the full mirror ratio inside the loop's band. The gate switches of the two largest groups are wider (Nsg4 two fins, Nsg5 four), because their on-resistance noise sits after the filter and became the next largest term in the pump.

## Noise before and after

Pump and bias cell on transistors (schematic), ss, icode 21, vctl 0.1694 V (the lock point of N = 16), both halves on, ngspice .noise with per-device contributions and the sparse solver. Each figure is the white level of equal power from 10 kHz to 10 MHz, as the model bench takes it.

| Source | Before (A²/Hz) | After (A²/Hz) |
|---|---|---|
| Bias cell output (Npdf, Npof, Rb, Nsbf, Nraf, Npaf) | 6.73e-22 | 2.19e-22 |
| Nib, the pump's diode | 2.35e-22 | 0.75e-22 |
| Nsg5, gate switch of sixteen units | 0.50e-22 | 0.12e-22 |
| Rgf | | 0.05e-22 |
| Everything else (sink devices, other switches, source half) | 0.21e-22 | 0.19e-22 |
| Total | 9.79e-22 | 3.30e-22 |

The source half and the equaliser give under 1% in both cases. At 10 kHz the total is 2.6e-21 before and after, since flicker of the bias mirror's feet lies below the filter's pole. At tt and ff the pole moves up with the diode's gm, so the cut is smaller: the same deck at icode 21 gives 1.21e-21 before and 5.78e-22 after at tt (vctl 0.25 V), and 1.43e-21 and 9.22e-22 at ff (vctl 0.29 V). The rows on rj are judged at ss and ss_wire2x. Nearly all of what is left comes from the bias cell, so the next step would be in its mirror feet (Npdf and Npof), not in the pump.

Model bench at ss (schematic blocks, model figures): rj_ps falls from 4.43 to 3.91 ps, and the pump's share at N = 18 from 2.55 to 1.48 ps. Bandwidth, phase margin and dj move by less than 0.1%. At ss_wire2x rj_ps falls from 4.66 to 3.96 ps (pump 3.06 to 1.75 ps at N = 15 and 16, model white level 1.15e-21 to 3.86e-22), and bandwidth, phase margin and dj are unchanged (7.19 to 9.23 MHz, 51.0 deg, 5.50 ps).

The spe testbench at ss (transistors, 20 seeds) gives worst_ps 10.62 ps (icode 21, seed 4, vc 0.32 V), where the results of the PFD and charge pump note give 9.7 ps at ss from an earlier run. At icode 13 and 21 the charge per 100 ps pulse is 2.500 and 3.426 fC up and 2.498 and 3.419 fC down, so q_up and q_dn agree within 0.2% and the ratio of the two codes is within 0.8% of 29/21. At ss_wire2x they agree within 0.7% (3.654 and 3.630 fC at icode 21), against 0.1% before.

## Settling

Cgf charges from Iu alone at power-up, so its size is set by the bias start-up time rather than by the noise. With a 200 ns supply ramp, the sink current is within 1% of its final value at 703 ns and within 0.1% at 856 ns at ss (0.56 and 0.65 µs at tt, 0.43 and 0.48 µs at ff), while Iu itself is within 1% at about 200 ns. 3 pF took 1.15 µs to reach 1%, past the 0.9 µs of the bias start-up.

A change of icode connects the gates of a group at vss to gn, and Cgf shares its charge with them. From icode 13 to 21 at ss the sink current dips by 21% and is back within 1% after 213 ns (0.1% after 365 ns), where the unfiltered mirror settled within the 20 ns edge. The equaliser sets the source from the sink through dum within a few nanoseconds, so the dip should change the loop gain rather than the balance (this run held the source on dum and did not check it). The controller should therefore set icode at least 250 ns before the loop closes. Every bench holds icode static, so none of them sees this.

## Design failures met

- **Filter held back by start-up.** A larger Cgf cut more noise, but the gate can only charge from Iu, and 3 pF reached 1% only after 1.15 µs at ss. Cgf was brought down to 1.8 pF, and Rgf kept small against 1/gm of the diode, because a larger Rgf adds its own thermal noise at the gate without speeding the charge.
- **Switch noise uncovered by the filter.** With the filter in place, Nsg5's on-resistance noise rose to 12% of the total, since it lies between gn and the sixteen-unit gate. Four fins cut it fourfold.
- **Resistors missing from the device list.** ngspice names a resistor's contribution onoise_r.NAME and a transistor's onoise_n.NAME, so a list built from onoise_n alone fell 15% short of the total. Read together, the two lists add up to the total.
