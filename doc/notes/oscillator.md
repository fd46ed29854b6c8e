# Oscillator

The oscillator is a ring of five differential stages (cells ring_stage, band_bank and replica, held together by the vco level). Each stage is an NMOS pair (nmos_slvt, 1500 fins a side) on an NMOS tail (nmos_lvt, l=40n, 200 fins) with PMOS triode loads (pmos_slvt, l=40n). Of each load, 80 fins have their gate on vc and 208 fins on vfix, so about 28% of the load conductance follows vc in the middle of the window. Frequency rises as vc falls.

A replica half-stage at one eighth scale (tail, one input fully on, the same two loads) sets vbn through a single-stage amplifier, so that its output sits at vsw = VDD - 175 mV. The swing is therefore held at a fixed 175 mV, and with vc and vfix both referenced to VDD the load conductance, the tail current and the stage delay do not follow the supply. The amplifier takes its tail bias from vfix, and a follower lifts vbn at power-up until vbn passes an NMOS threshold.

Most of the node capacitance is placed on purpose, because the power asked for (about 8 mW at tt and 4 GHz) would otherwise run the ring near 40 GHz. Each ring node carries an inversion capacitor (pmos_slvt, l=40n, 1900 fins) with its gate on vfix, which sets band 0, and a band bank of four binary-weighted capacitors (30.5, 61, 122 and 244 fF, times cscale) switched to vss by NMOS switches sized for a Q above 20 at 7 GHz.

## Ports

| Port | Direction | Use |
|---|---|---|
| vc | in | control voltage, VSG = VDD - vc from 0.345 to 0.545 V |
| b0..b3 | in | band code from ctl_buf cells, 0 fastest, 15 slowest |
| vsw | in | swing reference from the bias cell, VDD - 175 mV |
| vfix | in | fixed load and capacitor gate bias from the bias cell, VDD - 0.45 V |
| ck_out | out | full-swing clock to the forwarding driver, loaded by the testbench |
| div | out | clock to the divider |
| vdd, vss | supply | |

Internal nodes that a testbench may need are xvco.p0..p4 and xvco.n0..n4 (ring), xvco.vbn (tail bias) and xvco.xrep.rout (replica output).

## Results

Transistor-level runs of the osc and push benches through signoff, with the bias, de2se, outbuf and ctl_buf cells of the same tree. Frequencies are at ck_out, powers are those of the five ring tails.

| Figure | tt | ss | ss_wire2x | ff |
|---|---|---|---|---|
| low_ghz (band 15, vc high) | 2.375 | 1.65 | 1.65 | 3.40 |
| high_ghz (band 0, vc low) | 7.34 | 5.68 | 5.66 | 9.19 |
| overlap_pct | 73.5 | 46.3 | 46.5 | 85.1 |
| band holding 4 GHz nearest its middle | 7 | 2 | 2 | 14 |
| Kv at 4 GHz, chord of that band (GHz/V) | 4.60 | 3.86 | 3.85 | 5.43 |
| Kv / f (1/V) | 1.15 | 0.96 | 0.96 | 1.36 |
| chord Kv against local Kv at 4 GHz (%) | -1.2 | -1.8 | -1.7 | -5.0 |
| ring power at 4 GHz (mW) | 8.47 | 5.31 | 5.33 | 12.2 |
| ring power at 3.5 GHz (mW) | 8.25 | 5.59 | 5.60 | 10.9 |
| pushing_pct (%/%) | 0.017 | 0.015 | 0.015 | 0.017 |

The pushing figure moves by about 0.001 %/% with the time step and with a working point 0.3 mV away, so its last digit is not significant.

The tuning curves at tt are in doc/tuning_tt.png, drawn by `python benches/osc.py --plot` from the bench's tuning.csv (the same data is kept as the test case tests/cases/osc_tuning_tt.csv).

Each band spans 23% of its middle frequency across the window at tt, and 18 to 19% at ss, where Kv/f falls to 0.96 per volt. Neighbouring bands still overlap by far more than the 20% asked for. The ss corner is 23% slower than tt, which leaves band 0 at 5.7 GHz. The ff corner is 43% faster at band 15, so its lowest frequency (3.40 GHz) is only 0.1 GHz below the 3.5 GHz that range_low asks for.

## Testbench notes

- The ring is started by current pulses into all ten nodes, each following its phase in the cycle, and settles within two cycles. A start by .ic failed the first operating point at ff.
- The operating point of the whole deck fails for a few settings at each corner (NaN after every stepping method), while each block alone converges. The benches solve one band first and give its node voltages, with each deck's own band bits and vc, to the other decks as .nodeset, run with gmin = 1e-10, and repeat a failed deck with source stepping, gmin stepping and the ring guesses alone. See the bias cell's note on the operating point at ff and the note on the operating point of every oscillator run.
- The step is capped at 3 ps, and at 2 ps once a run stalls (see the note on transients that stall at steps of 4 ps and more).
