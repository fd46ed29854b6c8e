# Crossings

The signoff corners pair slow transistors with 125 °C and resistors 20% high, and fast transistors with -40 °C and resistors 20% low. The specification's ranges (0.7 V ±5%, -40 to 125 °C) also allow the crossings, where the shifts add up instead of cancelling. We run each block's shortest bench once at four of them, outside CI:

| Crossing | Models | VDD (V) | Temperature (°C) | rscale | cscale | cwire (fF) |
|---|---|---|---|---|---|---|
| ss_cold_r0.8 | SS | 0.665 | -40 | 0.8 | 0.9 | 0.15 |
| ss_hot_r0.8 | SS | 0.665 | 125 | 0.8 | 0.9 | 0.15 |
| ff_hot_r1.2 | FF | 0.665 | 125 | 1.2 | 1.1 | 0.15 |
| ff_cold_r1.2 | FF | 0.735 | -40 | 1.2 | 1.1 | 0.15 |

Slow and cold is ss_cold_r0.8, fast and hot at 0.665 V is ff_hot_r1.2, and every crossing puts the passives at the end of their spread opposite to the transistors. Every figure below is from a schematic (transistor-level) ngspice run with ideal resistors and capacitors scaled by rscale and cscale.

## How they run

| Command | Script | Cells | Bench steps |
|---|---|---|---|
| `make crossings-bias` | benches/bias_crossings.py | bias, ctl_buf, lf | operating points at every tap and at VDD ± 1%, start-up, filter precharge |
| `make crossings-osc` | benches/osc_crossings.py | ring_stage, band_bank, replica, bias, de2se, outbuf, ctl_buf | the whole osc bench (16 bands at both window ends), then the duty cycle at ck_out of each of its 32 runs |
| `make crossings-push` | benches/push_crossings.py | the same | the whole push bench |
| `make crossings-pump` | benches/pump_crossings.py | pfd, cp, lf, bias, ctl_buf | the spe bench's operating point and nominal search (no mismatch seeds), then pumpq's UP and DN pulse at icode 7 and 21 and three vc |
| `make crossings-div` | benches/div_crossings.py | div23, outbuf, ctl_buf | divcheck at N = 14 and 18 at the crossing's top frequency |
| `make crossings-leadlag` | benches/leadlag_crossings.py | pfd | the PFD alone stepped through skews of up to ±100 ps, at the signoff corners too (design note "PFD lead and lag threshold over corners") |
| `make crossings` | | | all six, one after the other |
| `make crossings-spe` | benches/spe_crossings.py | pfd, cp, lf, bias, ctl_buf, ring_stage, replica | the whole spe bench with its 20 mismatch seeds and every current into the filter, not part of `make crossings` |

Each script writes a corner header that matches the one signoff writes apart from the crossing's values, with the kit's models, `.option seed=1` followed by the options of the signoff configuration (`num_threads=1 rshunt=1e9`, so ngspice keeps its default sparse solver), `.temp`, and vdd, rscale, cscale and cwire as parameters. It writes the cells' netlist, sets the SIGNOFF_ variables and calls the bench's own functions, so the decks are the ones signoff runs. The shared part is in benches/crossings.py.

A crossing fails when a simulation fails, stops with "timestep too small" or reports a singular matrix that no stepping clears, and when its runs take longer than the script's deadline (10 to 20 minutes a crossing), after which every ngspice run it starts is killed. A crossing misses when a figure is outside its row in the locked limits, or outside the duty-cycle window below. Either way the script goes on to the next crossing, prints a summary line for each and exits non-zero. The log of each target is kept in build/crossings/BLOCK.log.

Nothing failed or missed. The figures are from one `make crossings` at commit 84c9ffe, which exited 0. Each target had also run once on its own on the same circuits and benches and printed the same figures.

## Oscillator, de2se and outbuf

`make crossings-osc`, osc bench. Frequencies at ck_out, ring power of the five tails.

| Figure | ss_cold_r0.8 | ss_hot_r0.8 | ff_hot_r1.2 | ff_cold_r1.2 | Limit | Result |
|---|---|---|---|---|---|---|
| low_ghz (band 15, vc high) | 2.37 | 1.885 | 2.514 | 3.051 | ≤ 3.5 GHz (range_low) | pass |
| high_ghz (band 0, vc low) | 7.711 | 5.681 | 7.095 | 9.219 | ≥ 4.5 GHz (range_high) | pass |
| overlap_pct | 76.2 | 55.3 | 68.3 | 81.7 | ≥ 20% (band_overlap) | pass |
| band holding 4 GHz nearest its middle | 7 | 3 | 7 | 12 | | |
| Kv / f at 4 GHz (1/V) | 1.32 | 0.93 | 0.95 | 1.32 | | |
| ring power at 4 GHz (mW) | 6.66 | 5.53 | 9.37 | 12.55 | | |
| duty cycle at ck_out farthest from 50% (%) | 49.44 | 49.69 | 50.80 | 49.56 | 47 to 53% | pass |

The duty-cycle window of ±3% is the one the de2se and outbuf note sets for mismatch. It is no row of the specification. The figure is read over the last four periods of each osc run.

- The cold crossings are the fast ones for the ring. At ss_cold_r0.8 band 0 reaches 7.7 GHz, above tt (7.34 GHz), so the top frequency that the divider must take at a slow corner is not the tt figure there.
- ff_hot_r1.2 behaves like tt in frequency (2.5 to 7.1 GHz), with the gain of a slow corner (Kv/f 0.95 per volt) and the power of a fast one.
- ff_cold_r1.2 has the highest low_ghz of the four, 0.45 GHz inside range_low. The signoff corner ff is closer (3.40 GHz).

## Supply pushing

`make crossings-push`, push bench at 4.0 GHz, VDD ± 1%.

| Figure | ss_cold_r0.8 | ss_hot_r0.8 | ff_hot_r1.2 | ff_cold_r1.2 | Limit | Result |
|---|---|---|---|---|---|---|
| pushing_pct (%/%) | 0.0006 | 0.024 | 0.0057 | 0.012 | ≤ 0.2 (pushing), target 0.1 | pass |
| band, vc (V) | 7, 0.225 | 3, 0.225 | 7, 0.225 | 12, 0.291 | | |
| local Kv (GHz/V) | 5.44 | 3.75 | 3.85 | 5.45 | | |
| chord Kv against local Kv (%) | -2.7 | -1.3 | -1.6 | -3.5 | | |

ss_hot_r0.8 pushes the most, 0.024 %/% against 0.015 at ss, and still meets the design target by a factor of four. The push bench's last digit is not significant (see the oscillator note), so the ss_cold_r0.8 figure means less than 0.001 %/%.

## PFD and pump

`make crossings-pump`. The static phase error is the spe bench's nominal search alone, so it has no threshold mismatch and counts no current into the filter but the pump's. The charges are pumpq's, one 100 ps UP-only and one DN-only pulse with vctl held.

| Figure | ss_cold_r0.8 | ss_hot_r0.8 | ff_hot_r1.2 | ff_cold_r1.2 | Limit | Result |
|---|---|---|---|---|---|---|
| nominal static phase error, worst of six cases (ps) | 7.36 | 6.38 | 4.09 | 5.00 | ≤ 20 ps (static_phase_error) | pass, nominal only |
| at (icode, vc) | 21, high | 21, high | 21, middle | 21, low | | |
| icode 7 (low, middle, high vc) (ps) | -5.96, -6.51, -6.80 | -3.69, -5.40, -5.77 | -1.24, -2.23, -1.98 | -3.76, -2.77, -2.28 | | |
| icode 21 (low, middle, high vc) (ps) | -6.35, -7.08, -7.36 | -3.39, -6.06, -6.38 | -3.27, -4.09, -3.93 | -5.00, -4.69, -4.17 | | |
| Icp at the middle vc, icode 7 and 21 (µA) | 27.9, 53.6 | 28.3, 54.1 | 19.3, 37.3 | 18.7, 36.5 | | |
| reset width (ps) | 88.0 | 105.6 | 79.1 | 60.3 | | |
| q_up at icode 7 (low, middle, high vc) (fC) | 2.514, 2.694, 2.792 | 2.444, 2.751, 2.868 | 1.713, 1.890, 1.966 | 1.806, 1.882, 1.937 | | |
| q_dn at icode 7 (fC) | 2.510, 2.683, 2.777 | 2.474, 2.745, 2.858 | 1.750, 1.899, 1.968 | 1.793, 1.867, 1.917 | | |
| q_up at icode 21 (fC) | 4.735, 5.156, 5.346 | 4.455, 5.224, 5.476 | 3.273, 3.645, 3.794 | 3.480, 3.626, 3.731 | | |
| q_dn at icode 21 (fC) | 4.706, 5.106, 5.292 | 4.532, 5.200, 5.442 | 3.312, 3.647, 3.792 | 3.465, 3.606, 3.706 | | |
| q_dn / q_up - 1, largest (%) | -1.01 (21, high) | 1.73 (21, low) | 2.20 (7, low) | -1.06 (7, high) | | |
| Iu from the charge, middle vc, icode 21 (µA) | 1.77 | 1.80 | 1.26 | 1.25 | | |

- The pump current follows 1/rscale, as Iu does. At the fast crossings Icp is about a third below ff, and at the slow ones about 45% above ss. The filter's resistor follows rscale too, so Icp·R stays within 4% of its value at the signoff corner of the same process. The loop's gain also moves with Kv, and the loop rows were not run here (see below).
- The largest mismatch of UP and DN charge is 2.2%, at ff_hot_r1.2, icode 7 and the lowest vc, the same size as at ss (2.3%). At both hot crossings it is largest at the bottom of the window, where the sink's compliance is weakest.

The whole spe bench gives the row's own figure, the worst static phase error over 20 seeds of threshold mismatch in the PFD, pump and filter, both codes and three vc, with the current of the filter's switches and the ring's gates counted (design note "Filter switch leak in the static phase error"). We ran the script of `make crossings-spe` in two processes of two crossings each, at commit 6bbc3d4 with rvt preset switches. At ss_cold_r0.8 one seed's leak deck found no operating point there, and the crossing was run again at 40fd47c, which starts every seed's leak deck from the nominal circuit's node voltages. Every crossing then passed.

| Figure | ss_cold_r0.8 | ss_hot_r0.8 | ff_hot_r1.2 | ff_cold_r1.2 | Limit | Result |
|---|---|---|---|---|---|---|
| worst_ps | 12.19 | 10.59 | 7.99 | 8.92 | ≤ 20 ps (static_phase_error) | pass |
| at icode, seed, vc (V), tap | 21, 4, 0.320, 0 | 21, 4, 0.320, 0 | 21, 4, 0.220, 0 | 21, 14, 0.190, 7 | | |
| worst at icode 6 (ps) | 11.06 | 9.79 | 6.80 | 8.37 | | |
| worst_leak_ps, the leak's share of the worst case | +0.03 | -0.06 | -0.32 | +0.07 | | |
| leak_na, largest total into the filter (nA) | +0.56 | +4.02 | +7.62 | +0.59 | | |
| of it the ring's gates (nA) | +0.57 | +1.49 | +1.81 | +0.64 | | |
| pump and bias power, icode 21, middle vc (µW) | 256 | 229 | 174 | 209 | | |

- The worst error is negative at every crossing, as at the signoff corners. ss_cold_r0.8 is the worst of the crossings at 12.19 ps, below the 13.35 ps of ss_wire2x, with 7.8 ps of the row left.
- The leak matters only at the hot crossings. At ff_hot_r1.2 the rvt switches pass up to 5.8 nA (against 88.8 nA with the slvt switches in the same leak deck) and move the worst case by 0.32 ps. At the cold crossings the ring's gates give nearly all of the current.
- The seeds that set the worst case (4 at the slow crossings and at ff_hot_r1.2, 14 at ff_cold_r1.2) are the ones that set it at the signoff corners.

## Divider

`make crossings-div`, divcheck with the input through outbuf, one counted output period a case. The top frequency is 1.2 times band 0's highest frequency at the same crossing from the osc table above, rounded up.

| Figure | ss_cold_r0.8 | ss_hot_r0.8 | ff_hot_r1.2 | ff_cold_r1.2 | Limit | Result |
|---|---|---|---|---|---|---|
| top frequency (GHz) | 9.3 | 6.9 | 8.6 | 11.1 | | |
| input edges a period at N = 14 | 14 | 14 | 14 | 14 | | |
| input edges a period at N = 18 | 18 | 18 | 18 | 18 | | |
| div_ratio_err | 0 | 0 | 0 | 0 | 0 (cycle_count) | pass |
| divider power at N = 14 and 18 (µW) | 20.1, 21.2 | 17.6, 18.5 | 26.5, 27.9 | 36.1, 38.1 | | |

The signoff divider check keeps 8.9 GHz at ss because the ss ring cannot exceed it. At ss_cold_r0.8 the ring's band 0 reaches 7.7 GHz, so its 1.2 times margin needs 9.3 GHz, and the divider still counts right there.

## Bias cell

`make crossings-bias`. The bias cell has no row of its own. Every figure but one equals the one in the note on the bias cell at the crossings, so the header's added options and vdd parameter change nothing here. The filter precharge takes about half as long again, because the filter's capacitors have grown since that note (C1 from 20 to 27.4 pF, sized once for the product). The precharge step alone at ss_cold_r0.8 with the earlier lf cell in place of the current one gave 56.1 ns again, against 85.2 ns with the current cell.

| Figure | ss_cold_r0.8 | ss_hot_r0.8 | ff_hot_r1.2 | ff_cold_r1.2 |
|---|---|---|---|---|
| VDD - vsw (mV) | 174.6 | 175.6 | 175.6 | 174.5 |
| VDD - vfix (mV) | 448.8 | 451.4 | 451.4 | 448.4 |
| Iu (µA) | 1.868 | 1.890 | 1.270 | 1.249 |
| Iu·rscale (µA) | 1.494 | 1.512 | 1.525 | 1.499 |
| worst tap error (mV) | -1.6 (tap 0) | 1.2 (tap 4) | 1.4 (tap 4) | -2.1 (tap 0) |
| start-up (ns) | 471 | 439 | 694 | 731 |
| filter precharge to 1 mV (ns) | 85 | 114 | 183 | 139 |

## Run time

CPU time of each target in the `make crossings` run, read from each script's summary line. That run took 35.5 minutes of wall time on one core of a shared machine. The same targets run on their own, two at a time, took 435, 507, 225, 324 and 137 s, so the CPU time of one run moves by up to half with the load on the machine.

| Target | ss_cold_r0.8 (s) | ss_hot_r0.8 (s) | ff_hot_r1.2 (s) | ff_cold_r1.2 (s) | Total (s) |
|---|---|---|---|---|---|
| crossings-bias | 110 | 107 | 98 | 113 | 428 |
| crossings-osc | 163 | 193 | 137 | 229 | 723 |
| crossings-push | 90 | 81 | 77 | 109 | 357 |
| crossings-pump | 114 | 110 | 103 | 118 | 446 |
| crossings-div | 40 | 41 | 45 | 42 | 167 |
| crossings-spe, two crossings a process | 580 | 625 | 618 | 671 | 2494 |

The crossings-spe row is from the run described under the PFD and pump, made beside other work on the machine. Its ss_cold_r0.8 figure is the rerun, which took 753 s the first time until its seed 17 failed.

## Not covered

- The loop and model rows (bandwidth, phase margin, jitter, lock time, lock, power) are not run at the crossings. They need the whole loop or the model bench with every block measured at the crossing.
- The pumpq pulse trains and the divider at 4 GHz and at N = 15 to 17 are left out of the short runs.
- The crossings with the wire load doubled are not run.
