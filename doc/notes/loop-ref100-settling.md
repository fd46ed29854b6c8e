# Settling run of the 100 MHz reference mode

The loop bench closes the loop in the 100 MHz mode in a settling run built like the integer mode's (design notes "Controller co-simulated in the settling run" and "PFD transients stall at long time steps"). The PFD, the pump, the bias cell and the filter are transistors, and the pump runs with irange high. The oscillator and divider are the behavioural pair fitted to this corner's oscillator runs on the band that the bench's search keeps for 3.5 GHz, and the phase node is 1 µF driven 10¹² times harder than 1 aF, so rshunt (1 GΩ on every node) leaks it over 1000 s. The reference is 100 MHz and N is 35.

The controller's RTL runs in the deck through d_cosim. It starts closed in the 100 MHz mode (PRESET_MODE 1, PRESET_NDIV 35) on the band, the tap nearest the lock vc and the pump code that pick_icode_ref100 of model/trim.py gives for this corner's counts. The counts are those of the band's tuning runs at tap 0 and tap 7, read as the controller reads them (ratio 16, 32 reference cycles, the window starting on a divider edge). The controller's irange output drives the pump through a bridge and a ctl_buf, as its icode does, so the run also shows that the mode sets the range bit. The integer run holds irange low.

The run starts with vc at the lock point and the divider 100 ps late, and lasts 36 reference cycles. The bench runs the cycle model from the same start with the fitted f(vc), the product's filter at the corner and the pump's charge per 100 ps pulse measured with irange high. It stops when the run and the model part by more than 20 ps at any cycle. Otherwise it prints the largest phase error over the last 16 cycles as ref100_settle_err_ps, which the row ref100_lock (at most 20 ps) judges at ss.

| Where | What runs |
|---|---|
| loop bench at ss | the integer mode's runs and this run; the 100 MHz band search reuses the bands that the integer search has run |
| `make ref100-settle` | this run alone (LOOP_ONLY=ref100) at tt, ff and ss_wire2x, each corner's log in build/ref100; the job fails when a corner prints no figure |

## Ratio

The trim's count difference no longer carries 1/N, so its rule takes N in (units = 677·N/(64·delta)), and the loop gain after the trim is C·Iu·Kv/delta times two rounding terms. The count is read one high or one low depending on the counter's phase, which moves the gain by 1/delta, and 8 + icode is rounded to a whole unit. Kv and the band's span grow with frequency, so delta is least at N = 35 and one count moves the gain most there, in both directions. The other term, the local Kv against the chord at the lock point, depends on where N·100 MHz falls in its band and moves with every change of the ring.

after_trim_ref100 of model/trim.py on the ss parameter set of the logic bench (tests/cases/logic_params_ss.json: the model bench's band table and tuning points and the pump charge bench's unit with irange high), over both phase outcomes of each count:

| N | Band | delta | icode | Icp·Kv/N against the design point | f-3dB (MHz) | Least PM (deg) |
|---|---|---|---|---|---|---|
| 35 | 4 | 12 to 14 | 18 to 23 | 0.629 to 0.750 | 6.69 to 7.92 | 48.4 |
| 36 | 4 | 12 to 14 | 19 to 24 | 0.630 to 0.746 | 6.69 to 7.88 | 48.4 |
| 37 | 3 | 13 to 15 | 18 to 22 | 0.648 to 0.748 | 6.88 to 7.90 | 48.4 |
| 38 | 3 | 13 to 15 | 19 to 23 | 0.648 to 0.745 | 6.89 to 7.87 | 48.5 |
| 39 | 3 | 13 to 15 | 20 to 24 | 0.648 to 0.741 | 6.88 to 7.83 | 48.5 |
| 40 | 3 | 13 to 15 | 20 to 25 | 0.625 to 0.737 | 6.65 to 7.79 | 48.6 |
| 41 | 2 | 14 to 16 | 19 to 23 | 0.660 to 0.758 | 7.01 to 8.00 | 48.3 |
| 42 | 2 | 14 to 16 | 20 to 24 | 0.662 to 0.757 | 7.03 to 7.99 | 48.3 |
| 43 | 2 | 14 to 16 | 20 to 24 | 0.641 to 0.732 | 6.81 to 7.74 | 48.6 |
| 44 | 2 | 14 to 16 | 21 to 25 | 0.642 to 0.731 | 6.82 to 7.73 | 48.6 |
| 45 | 1 | 16 to 18 | 18 to 22 | 0.642 to 0.740 | 6.82 to 7.82 | 48.5 |

At ss the phase margin stays within 48.3 to 49.8° at every N and count, so the loop's gain, not its margin, sets how far the run has settled after a given time. N = 35 has the widest spread (1.19 between its ends, against 1.15 at N = 45) and the second lowest gain. N = 40 is lower by 0.004 in this set, from where 4 GHz falls in band 3, which the next ring change moves. We run N = 35. The loop bench's own run at ss came to 0.701 of the design gain, and 0.696 at ss_wire2x, with the pump measured at the run's own lock vc.

## Length

The loop's bandwidth is about the same in time in both modes, so the run is sized in time. The integer run settles for 48 cycles (192 ns) before the 16 cycles it judges, which at 100 MHz is 20 cycles, and 16 follow. The cycle model of the ss run (fitted f(vc), pump and filter of the run below) puts the undershoot at -21.8 ps at cycle 11 (110 ns), where the integer run's model reaches -21.4 ps at cycle 23 (92 ns). Its largest error over the last 16 cycles against the run's length:

| Cycles | 28 | 32 | 36 | 40 | 44 | 48 |
|---|---|---|---|---|---|---|
| model, last 16 cycles (ps) | 21.7 | 16.9 | 11.4 | 7.4 | 4.7 | 3.0 |

The integer run's model gives 7.9 ps over its last 16 of 64 cycles at ss. The 100 MHz run ends further from settled because its gain at ss is lower (0.70 against 0.89 of the design point). The transistors sit about 6 ps below the model once settled, the static phase error that the model's ideal PFD and pump leave out.

## Results

The loop bench at ss (`signoff sim signoff/saiga.toml loop --corner ss`), and `make ref100-settle` at tt, ff and ss_wire2x, all on 04ea22d. PFD, pump, bias and filter on transistors (schematic), oscillator and divider fitted, controller RTL. The ss row is the same in the bench alone (LOOP_ONLY=ref100) and in the whole bench.

| | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|
| band, window position | 9, 0.47 | 4, 0.44 | 15, 0.87 | 4, 0.43 |
| counts at tap 0 and tap 7, delta | 77, 61, 16 | 75, 62, 13 | 88, 67, 21 | 75, 62, 13 |
| icode | 15 | 20 | 10 | 20 |
| lock vc (V), Kv (GHz/V) | 0.2521, 4.142 | 0.2089, 3.253 | 0.3641, 5.396 | 0.2065, 3.244 |
| Icp up, down (µA) | 66.71, 66.74 | 65.18, 64.90 | 67.84, 68.13 | 65.00, 64.54 |
| Icp·Kv/N against the design point | 0.915 | 0.701 | 1.215 | 0.696 |
| model's crossover (MHz), PM (deg), f-3dB (MHz) | 4.55, 48.2, 8.38 | 4.06, 49.0, 7.43 | 5.03, 46.2, 9.27 | 4.04, 49.1, 7.38 |
| largest gap to the cycle model (ps) | 9.1 | 9.4 | 8.1 | 11.5 |
| lock rose at cycle | 18 | 21 | 18 | 18 |
| ref100_settle_err_ps | 14.48 | 17.76 | 9.317 | 18.73 |

Phase error at each reference edge at ss (ps): 105.9 88.8 65.4 41.7 20.7 3.6 -9.3 -18.6 -24.6 -28.2 -29.9 -30.2 -29.7 -28.5 -27.1 -25.5 -23.8 -22.1 -20.6 -19.1 -17.8 -16.6 -15.5 -14.5 -13.7 -12.9 -12.2 -11.6 -11.0 -10.5 -10.0 -9.6 -9.2 -9.0 -8.6 -8.4. The figure is the error of cycle 20, the first that it judges.

ref100_lock is met at ss by 2.2 ps. At ff the lock point of 3.5 GHz lies at 0.87 of the window on band 15, the slowest band, so the fast corner has little band left below 3.5 GHz. The ff loop runs at 1.215 of the design gain, beyond the 1.16 up to which both 6 MHz and 45° were expected to hold (saiga-ring architecture, section Modes), and the model still gives 46.2°.

## Failure checks

Both in scratch copies of the ss deck of the run above, with the bench's cycle model unchanged:

- UP and DN swapped at the pump: the lag grew from 105.9 to 121.6 and 148.0 ps over two cycles, where the model falls to 65.4 ps, and the run stopped with "timestep too small" at 26.2 ns, since its fine windows follow the model's edges. The bench stops on either, and prints no figure.
- C1 halved in the filter cell: the undershoot deepened from -30.2 to -45.3 ps and the run parted from the model by 24.6 ps, so the bench stops. The largest error over the last 16 cycles alone would have read 11.9 ps, lower than the unbroken 17.76, because the filter's zero moved up and the tail settles faster. The model agreement catches this fault, and the figure alone would not.

## CPU

Seconds of ngspice CPU. The settling decks ran at the 400 ps largest step with the pacing capacitor on the gated sine (design note "CI over its CPU budget").

| | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|
| settling deck (s) | 173.0 | 181.6 | 170.9 | 186.8 |
| time points | 11351 | 11274 | 11857 | 11746 |
| bench alone, with its own band search, fit and pump (s) | 298.8 | 345.0 | 521.7 | 341.2 |

In the loop bench at ss the run adds one band (two oscillator runs of 19.3 and 20.4 s), the tuning point at the lock vc (20.4 s), the pump with irange high (7.5 s), a second build of the controller (25 to 33 s of wall time) and the settling deck (181.7 s), about 4.6 core-minutes. The whole bench took 2036.7 s at ss on a machine with a load average of 7 to 9 on 8 cores (the transistor run took 803 s there, against 569 s in a run of c3a1fec), so its total says little about CI.

## Not run

- The run at any other N. N = 35 was argued from the model above, and the model bench covers every N at every corner.
- The crossings of process, temperature and supply (crossings-loop).
- The 100 MHz mode from reset through its search and trim on transistors. The run starts closed on the trim's codes.
