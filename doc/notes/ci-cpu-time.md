# CI over its CPU budget

## What we saw

The whole of .ci/run must stay within 200 core-minutes of CPU time. Two clean-clone runs of the same circuits and benches took 212 (5d6d4cc) and 194 core-minutes (4b12beb). The loop bench took 110 to 112 of that, 24 a corner at tt, ss and ss_wire2x and 40 at ff. The plan budgeted 18 a corner.

At ff the cost comes from the cold step. Below 0 °C the ring decks start at half their step (1.5 ps), so the transistor run took 993 s of CPU, the settling run 675 s and the drift run about 300 s, against 621, 448 and 154 s at tt.

## Attempts

1. Cuts in the benches (divider check at one output period, the spe seeds left out when the nominal circuit misses its row, signoff run at half as many jobs as cores). Clean-clone runs at 212 and 194 core-minutes.
2. The KLU solver on the loop bench's decks. On the whole-loop transistor deck it took 25% less CPU at tt (a 4 ns cut, 40 to 46 s against 58 to 60 s, the same 1359 time points, end values within 4 µV) and 6% less at ss_wire2x (the full run of twelve cycles, 597 s against 633 s, both run side by side). On the settling deck it saved 3% at tt (82.7 s against 85.0 s for 40 ns). With KLU on every deck of the loop bench, the bench took 23.1 core-minutes at ss_wire2x and 40.6 at ff, against 23.8 and 40.2 in the last clean-clone run, and gave the same figures (settle_err_ps 16.74 and 10.45, cycles_model_err_pct 1.56 and 5.05). The bench keeps KLU.
3. The model bench now finds dj from the pushing, pump and filter runs before it runs the ISF, node noise, preset and lock time, and stops when dj already misses its row. Only the replica fault's rerun gains from this. At tt the faulted bench took 321 s of CPU and the clean bench 335 s in a run beside other work, so the gain is small.

4. A coarser step in the settling run's windows around the PFD edges (a 20 ps pacing sine in place of 14 ps, about 2.6 ps steps instead of 1.8 ps). The settling run at tt stalled after 4 s and was repeated at 0.7 of the step, which is the 14 ps sine again, so the change costs time and was dropped.
5. The flow bench, new in this round, takes 17 to 21 core-minutes for the controller, most of it in the router's pin access and first two detailed-routing passes. Its planted fault (div_clk's period written in ns) reruns it, so the bench now routes the block only when the worst setup slack after CTS is not already more than 50 ps short, and the faulted rerun takes 222 s instead of 1282 s.

We also checked whether the CPU time of a run grows when the machine is full. Six copies of one spe seed deck, run together on the 8 cores beside other work, took 19.4 to 22.2 s of CPU each, against 20.1 s alone. The spread between clean-clone runs does not come from load.

## Where it stands

The clean-clone run of e9aee88, with the flow bench, the crossings and everything above, took 316 core-minutes and 80 minutes of wall time on 8 cores. It shared the machine with a release run of two jobs. Its loop bench took 30.1, 31.2, 54.9 and 32.1 core-minutes at tt, ss, ff and ss_wire2x (148 in all), the flow bench 21.6 and its faulted rerun 3.7.

A second clean-clone run (c27c206), alone on the machine, was stopped by the end of the session before its loop benches finished. Its spe benches took 608 to 704 s of CPU a corner, as in the shared run (606 to 712 s), its loop benches at tt and ss 30.7 and 31.3 core-minutes (30.1 and 31.2 in the shared run), and its model benches 466 to 682 s of runs, 13% less than in the shared run. The same spe bench took 385 to 521 s a corner in the clean-clone runs of 5d6d4cc and 4b12beb, on the machines of those sessions. The CPU time of one bench thus differs by up to a third between machines, and on this machine CI needs close to 300 core-minutes even alone, half again the budget.

The remaining cost is in transient time points that the benches need: the settling run's fine windows around each PFD edge, the cold step at ff, and the 20 mismatch seeds of the spe bench, whose PFD has 238 devices in each of six cases. We found no further cut that keeps the figures, so the budget stays open in the pending list (ci-budget).

## The bias-network noise round

Counting the bias network in the model bench added runs at every corner: offset segments after each band's tuning segment for the ring's sensitivities, five .noise decks of the bias network, one bypass run and a per-device pump .noise. The resized replica amplifier and the bias low-pass also sit in every oscillator deck. The model bench's ngspice CPU at ss went from 358 s (design run of 2996d35, alone on the machine) to 532 s in the clean-clone run of 000b6ba, which shared the machine with other work. By run kind:

| Runs | 2996d35 (s) | 000b6ba (s) |
|---|---|---|
| tuning, with the offset segments since | 31 | 109 |
| band table | 109 | 127 |
| ripple, both signs | 100 | 139 |
| ISF | 61 | 68 |
| bias noise and bypass | | 19 |
| all runs | 358 | 532 |

The offset segments are the planned part (about 78 s). The band table and ripple runs hold no new run, so their rise of 18 and 39 s is either the larger cells in every oscillator deck or the shared machine; we have not told the two apart. The same bench took 576 s at tt, 525 s at ss_wire2x and 806 s at ff in that run. The offset segments sit in the tuning runs, before the dj check, so the replica fault's rerun pays them too. This round therefore adds roughly 12 to 18 core-minutes, against the 5 it was allowed, and ci-budget stays open.

## The loop bench's settled start

The loop bench was the largest part of CI, at 31.0, 31.1, 55.7 and 30.5 core-minutes at tt, ss, ff and ss_wire2x in the last clean-clone run. Its drift run (the oscillator block alone for as long as the transistor run) existed only because the ring slowed through the transistor run. That drift came from the open band switches' nodes, which the ring's swing pumps up over hundreds of nanoseconds (design note "Ring frequency drifts through the transistor run"). The bench now finds their settled levels from a small deck of band banks under the ring's fitted waveform and starts the alignment and transistor runs there, so the drift run is gone. The ring's offset from the fit then stays within 0.15 MHz of the last free cycle's over the step cycles at every corner, and giving the model those per-cycle offsets instead of the held one moves its prediction by 0.65, 1.52, 1.75 and 1.95% of the step at tt, ss, ff and ss_wire2x, against the 20% bound.

At ff the ring decks still stall at 3 and 2.1 ps (design note "Loop bench stops at ff"), so they keep the cold 1.5 ps step. The settling deck stalled at ff at its full step but runs at 0.7 of it, and cold corners now start it there instead of at 0.5.

CPU seconds of ngspice by run, with the loop bench's figures (`signoff sim signoff/saiga.toml loop --corner C`, transistors for the transistor run, transistor PFD, pump, bias and filter with the fitted oscillator in the settling run). Each run shared the machine with other work. The two tt runs of this round were made on the same machine half an hour apart, and the same settling deck (32903 time points in both) took 498 s in the first and 439 s in the second, so that run was about 12% less loaded. Before at ss, ff and ss_wire2x is the clean-clone run of 000b6ba.

| Run | tt before | tt after | ss before | ss after | ff before | ff after | ss_wire2x before | ss_wire2x after |
|---|---|---|---|---|---|---|---|---|
| band search | 81 | 46 |  | 135 |  | 245 |  | 137 |
| tuning fit | 16 | 13 |  | 23 |  | 30 |  | 16 |
| pump | 3 | 3 |  | 7 |  | 6 |  | 3 |
| band switch levels |  | 4 |  | 6 |  | 11 |  | 7 |
| alignment run | 71 | 64 |  | 84 |  | 155 |  | 64 |
| settling run | 498 | 439 |  | 442 | 954 | 558 |  | 480 |
| drift run | 195 |  |  |  | 446 |  |  |  |
| transistor run | 728 | 618 |  | 603 | 1434 | 1209 |  | 589 |
| divider check | 110 | 87 |  | 68 |  | 105 |  | 92 |
| bench, core-minutes | 28.6 | 21.5 | 31.1 | 23.1 | 55.7 | 39.0 | 30.5 | 23.4 |

The last row is the bench's own total, which counts the controller's build as well.

Time points of the whole-loop decks at tt were the same before and after (alignment 2220, transistor run 19578 and 19571), and the drift run's 17686 are gone. The ff settling run includes a first attempt of 15 s at the full step, which the bench no longer makes. Scaled by the settling deck, the tt bench would have taken about 24.4 core-minutes under the load of the first run, so the settled start saves about 4 core-minutes a corner at tt, ss and ss_wire2x and 7 at ff, and the settling step at ff about 6 more. The loop bench took 107 core-minutes over the four corners in this round, against 148 in the clean-clone run.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | ss_wire2x before | ss_wire2x after |
|---|---|---|---|---|---|---|---|---|
| settle_err_ps | 15.61 | 15.61 | 15.03 | 15.03 | 10.48 | 10.47 | 17.7 | 17.7 |
| settle_lock | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lock rose at cycle | 26.0 | 26.0 | 22 to 26 | 25.0 | 52 | 52.0 | 22 to 26 | 22.0 |
| cycles_count_err | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cycles_model_err_pct | 4.226 | 3.224 | 0.7452 | 0.5403 | 6.581 | 6.407 | 1.257 | 0.6137 |
| cycles_power_mw | 9.353 | 9.357 | 6.017 | 6.025 | 12.9 | 12.88 | 6.039 | 6.048 |
| cycles_spur_dbc | -62.41 | -61.12 | -57.53 | -60.98 |  | -60.79 | -57.86 | -61.7 |

The settling deck is unchanged at tt, ss and ss_wire2x, so its figures there are the same run for run (the clean-clone run gave lock at cycles 22 to 26 at tt, ss and ss_wire2x without naming each). The model agreement moved because the ring no longer drifts under it. The spur moved by +1.3 dB at tt and by -3.5 and -3.8 dB at ss and ss_wire2x. It is a short-run estimate from the last eight reference cycles, in which the loop used to correct a ring that was still slowing, and we have not told that apart from the estimate's own spread. The row is a printed stretch row (at most -35 dBc).

With UP and DN swapped at the pump in a scratch copy of the tt transistor deck (seeded as the bench runs it), the transistors' error ran from -34.7 to -94.1 ps over the ten step cycles while the model came back to -23.0 ps, and cycles_model_err_pct read 236.9 (3.2 unbroken). The edge count (0) and power (9.38 mW) did not move. With the same swap in the tt settling deck the lag grew from 100 to 201 ps in nine cycles, 167 ps from the model, and the run then stalled because its fine windows follow the model's edges. The first fails the model_agreement row, and on the second the bench stops before settle_err_ps is given.

We did not cut the settling run. Its figure is the worst error over the last 16 of its 64 cycles, and the error recovers slowly through the filter's zero after the undershoot. In the tt run the last 16 of the first 60 cycles reach 18.1 ps, and of the first 56 they reach 20.9 ps, so any cut moves settle_err_ps and at 56 cycles misses lock_tt. Lock also rose only at cycle 52 at ff, because the lag flag stays set through the undershoot, and it must rise before the run ends.

Left as they are, because each needs runs we could not fit in this round:

- The transistor run's fine windows (80 ps margin, 260 ps tail) hold 1.8 ps against the ring's 3 ps for about a fifth of each cycle, and cost about 10% of its time points. Whether the PFD runs through at 3 ps is not known.
- The settling run's rising tail is 400 ps at every corner because ss_wire2x stalled at 260 ps. tt needed 260 ps.
- The alignment run lasts 6 ns, of which the divider's first edge after reset needs about 5.
- The transistor run ends half a period after its last reference edge. A shorter end would save about 3% of it, but the power figure averages up to the end, so it would move.

## The model bench beside its earlier self

To tell the bias-network round's own cost from the machine, we ran the model bench of 2996d35 and of this round's code side by side at ss, on one machine with the same other work beside them. ngspice's CPU by run kind:

| Runs | 2996d35 (s) | this round (s) |
|---|---|---|
| tuning, with the offset segments since | 35 | 111 |
| band table | 105 | 123 |
| ripple, both signs | 122 | 147 |
| ISF | 81 | 84 |
| bias noise and bypass | | 20 |
| all runs | 410 | 553 |

The round thus added 143 s at ss, 76 s of it the offset segments and 43 s in the band table and ripple runs, which hold no new run. Those decks took the same number of time points and Newton iterations in the transient as before, but their operating point took 2500 iterations against 1000. It failed dynamic gmin stepping and went on to true gmin stepping, since the low-pass's follower and switches leave high-impedance nodes. Source stepping alone finds the same point (within 8 uV on every node we printed) in 230 to 850 iterations, 0.6 to 1.7 s against 2.4 to 7 s. The model bench's ring decks therefore try source stepping first and fall back to gmin stepping when it fails, which happened for the two ripple decks at ff. The bench then took 509 s of runs at ss (553 before, under a heavier load) and gave the same figures (dj 5.548 against 5.552 ps, rj 3.463 against 3.462 ps), and at ff the same figures to the last digit. The loop bench's whole-loop decks gain nothing from it (source stepping failed for the transistor run at tt), and the osc bench already starts every deck from a reference operating point.

## The clean-clone run of c694c96

With the settled start of the loop bench, the PFD of 148 devices (design note "PFD lock window from the ring's load bias"), the leak decks of the spe bench and source stepping in the model bench, .ci/run on a clean clone of c694c96 took 249 core-minutes and 64 minutes of wall time, alone on an 8-core machine with signoff running four jobs. make test now prints the table below at the end of every run, from the CPU line that every bench prints at exit (its own time and that of every process it waited for).

| Part | Bench | tt | ss | ff | ss_wire2x | All |
|---|---|---|---|---|---|---|
| spec | loop | 21.9 | 22.9 | 33.6 | 22.2 | 100.7 |
| spec | model | 8.7 | 7.5 | 13.4 | 7.7 | 37.3 |
| spec | spe | 6.9 | 6.6 | 7.5 | 6.7 | 27.6 |
| spec | flow | 16.5 | | | | 16.5 |
| spec | osc | 2.9 | 3.6 | 3.0 | 3.9 | 13.4 |
| spec | push | 1.1 | 1.0 | 2.1 | 1.0 | 5.1 |
| spec | logic | 1.7 | | | | 1.7 |
| replica_load_gate_on_vss | model | 6.7 | 5.1 | 12.3 | 5.4 | 29.6 |
| cp_equaliser_inputs_swapped | spe | 1.6 | 1.4 | 2.4 | 2.1 | 7.5 |
| search_keeps_wrong_bit | logic | 4.9 | | | | 4.9 |
| div_clk_period_in_ns | flow | 2.9 | | | | 2.9 |

The benches sum to 247.3 core-minutes and the rest (the venv, the sizing tables and the unit tests) to about 2. Against the clean-clone run of 000b6ba on the same kind of machine, which shared it with design runs, the loop bench fell from 148 to 101 and the spe bench from 39 to 28, and the model bench from 41 to 37. The replica fault's reruns are now the third largest part. They stop at the dj check, but everything before it (band table, tuning with the offset segments, ripple, pushing and pump) is most of the bench, 740 s of the clean bench's 804 s at ff. The spe bench's seed decks took 11 to 21 s each with the new PFD, against about 20 s for the old one on the fast machine of 2996d35, so the figures here are not directly comparable with the 176 core-minutes of that run.

What is left toward 130, largest first:

- The loop bench's transistor run (600 to 1200 s a corner) and settling run (330 to 560 s), whose fine windows around each PFD edge have not been tried at longer steps with the new PFD.
- The model bench and its fault's rerun. The offset segments could move after the dj check, where the fault's rerun would not pay them, and the band table and ripple runs hold most of the rest.
- The flow, whose fault already stops after CTS.

We then tried the 20 ps pacing sine again with the new PFD (scratch copy of c694c96, `signoff sim signoff/saiga.toml loop --corner tt`, alone on the machine). The settling deck still stalled after 16 s and was repeated at 0.7 of the step, which is the 14 ps sine, so it gains nothing there. The transistor run went through at the coarser pace in 18066 time points against 19573 in the clean-clone run, 8% fewer, and took 508 s of CPU. Its phase errors moved by 0.1 to 0.7 ps (cycles_model_err_pct 2.78 against 2.56%), and power, count and settle_err_ps did not move. The cut is worth about 50 s a corner, and it has not been run at the other corners, so the bench keeps the 14 ps sine.

## The model bench and its fault's rerun

In the clean-clone run of c694c96 the model bench took 37.3 core-minutes over the four corners and the replica fault's rerun of it (replica_load_gate_on_vss, which must fail det_jitter) 29.6. The rerun stopped at the dj check, but the band table, the tuning runs with their offset segments, both ripple runs, the static pushing and the pump all came before that check. Every ring deck runs at its largest step nearly all the way (a ripple run at tt holds 7320 time points in 21.9 ns at 3 ps), so its CPU follows the simulated time, at 5 to 9 ms a time point depending on the load.

The bench now runs in this order:

- The tuning runs hold only each band's segment in the middle of the window. The offset segments run after the dj check in offset runs of their own, which are the former tuning decks line for line, so the ring's open sensitivities are the same to the last digit. The tuning points no longer carry the slow state of the offset segments before them (design note "Model bench", bullet "Offsets moved the next band's tuning point").
- dj grows with the worse of the static and the ripple pushing, so once the static pushing and the pump are in, the bench computes dj with the static pushing alone. That is a floor of dj_pp_ps. When it misses the row the bench prints it as dj_pp_ps and stops before the ripple runs.
- Otherwise the ripple runs follow, and the offset runs, the ISF, the noise runs, the preset path and the lock time come after the full dj check as before.

The replica fault's static pushing alone gives 21.34, 12.03, 18.15 and 12.97 ps at tt, ss, ff and ss_wire2x (the full dj was 21.62, 13.80, 18.15 and 13.84 ps in the clean-clone run), so its rerun now stops after the tuning runs, the static pushing and the pump, and still fails det_jitter (at most 10 ps) at every corner.

We ran `signoff sim signoff/saiga.toml model --corner C` at every corner with this code (82b9444), and the same in a scratch copy of it with the fault's patch applied. The runs shared the machine with other work (load average 4 to 8 on 8 cores), two of our benches at a time. Bench CPU is the `# bench cpu` line. Time points are the rows of the ring decks' data files (band table, tuning, offset, ripple, static pushing and ISF runs), which do not depend on the load.

| Corner | Clean before (s) | Clean after (s) | Clean time points before | Clean time points after | Fault before (s) | Fault after (s) | Fault time points before | Fault time points after |
|---|---|---|---|---|---|---|---|---|
| tt | 520.0 | 431.9 | 54467 | 60048 | 404.9 | 145.0 | 42190 | 21508 |
| ss | 450.0 | 414.5 | 53930 | 58510 | 305.8 | 158.0 | 41943 | 22668 |
| ff | 804.1 | 649.0 | 91284 | 100010 | 739.7 | 253.0 | 82427 | 38348 |
| ss_wire2x | 462.4 | 413.2 | 53941 | 58529 | 322.7 | 131.3 | 41955 | 22677 |
| core-minutes | 37.3 | 31.8 | | | 29.6 | 11.5 | | |

Before is the clean-clone run of c694c96. The after runs took 5.4 to 6.5 ms of CPU a ring time point against 6.8 to 9.3 ms in the clean-clone run, and a first after run at tt under more load took 552.9 s, so the measured totals flatter the change. At the clean-clone run's CPU a time point, the clean bench would take about 40.2 core-minutes (+2.9, for the tuning runs without offsets, 4580 to 8726 time points a corner) and the fault's rerun about 15.2 (-14.4), so the two together fall from 66.9 to about 55.4 core-minutes.

The model's figures from block simulations on transistors (schematic), before (clean-clone run of c694c96) and after (82b9444), with the bound we set for each:

| Figure | Bound | tt before | tt after | ss before | ss after | ff before | ff after | ss_wire2x before | ss_wire2x after |
|---|---|---|---|---|---|---|---|---|---|
| bw_min_mhz | 1.5% | 7.514 | 7.514 | 7.535 | 7.499 | 7.785 | 7.785 | 7.338 | 7.385 |
| bw_max_mhz | 1.5% | 9.591 | 9.588 | 9.281 | 9.347 | 9.358 | 9.357 | 9.086 | 9.087 |
| pm_min_deg | 0.3 deg | 52.25 | 52.25 | 50.9 | 50.81 | 51.21 | 51.21 | 51.15 | 51.15 |
| dj_pp_ps | 2% | 1.837 | 1.826 | 5.548 | 5.539 | 1.736 | 1.743 | 5.429 | 5.488 |
| rj_ps | 2% | 2.555 | 2.532 | 3.462 | 3.474 | 2.157 | 2.150 | 3.538 | 3.518 |
| lock_us | 2% | 1.634 | 1.634 | 1.750 | 1.746 | 1.622 | 1.622 | 1.738 | 1.754 |
| static pushing (%/%) | 0.002 | -0.0174 | -0.0170 | +0.0026 | +0.0030 | -0.0223 | -0.0226 | +0.0030 | +0.0027 |
| ripple pushing (%/%) | 2% | 0.0391 | 0.0388 | 0.1130 | 0.1128 | 0.0384 | 0.0385 | 0.1107 | 0.1119 |
| ISF rms (rad/fC) | 2% | 0.00536 | 0.005285 | 0.009098 | 0.009109 | 0.004048 | 0.004033 | 0.009106 | 0.009065 |

The largest changes of the intermediate figures over the four corners were +0.099% on a tuning point (band 2 at ss, which followed band 1's offsets before), +0.9 mV on a lock vc, +0.77% on Kv (N = 16 at ss), -0.15% on a closed df/dvsw, 0.06% on a pump charge and 0.03 ps on one source of rj (the ring's share at tt). The band table and the open sensitivities did not move. The bounds come from the change itself:

- The tuning points move by the slow state that the offsets left, -0.08% and -0.06% at ss when the offsets went in, and by 0.02% from the offset copy of the vco level, so we allowed 0.15%. Over the smallest local Kv (3.3 GHz/V) that is 2 mV of lock vc. Through the quadratic's bend it moves Kv by up to 0.12 GHz/V at the ends of the window and by much less near its middle, where the lock points lie, so we allowed 1.5% of Kv, and as much of the bandwidth, and a few tenths of a degree of phase margin.
- The pushing and pump runs sit at the lock vc, so they see the 2 mV. The static pushing is the difference of two frequencies less than 0.05% apart and is smaller than the ripple pushing at every corner (0.59 of it at ff), so it sets no figure and may move by 0.002 %/%, a tenth of its largest value. The ripple pushing and with it dj may move by 2%.
- The ISF run's kicks sit at fixed times, so a change of the ring's frequency by a few parts in 100000 moves their phases in the cycle, and edge times carry about 0.1 ps of numerical noise (design note "Model bench", bullet "Small kicks drowned in solver noise"). Its rms moved by 1.4% at tt for a 0.006% change of frequency, so the ISF and rj may move by 2%.
- lock_us is the longest of 20 controller runs, whose lock comes on a reference cycle, so it may move by 2%.

We also ran the ripple once, with the open band switches' nodes started at their settled levels as in the loop bench (design note "Ring frequency drifts through the transistor run"), in place of two runs of opposite sign from the plain start. From a settled start the two signs agree (0.0321 and 0.0319 %/% alone against 0.0320 %/% from half their difference at tt, 0.1112 and 0.1082 against 0.1097 at ss, scratch copies of the bench's ripple decks), so one run is enough and saves 7320 time points a corner (14618 at ff). The settled ripple pushing is a different figure, though (one settled run in the bench at 31b72f3 against two plain runs at 82b9444):

| Ripple pushing (%/%) | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|
| two runs from the plain start | 0.0388 | 0.1128 | 0.0385 | 0.1119 |
| one run from the settled start | 0.0322 | 0.1105 | 0.0394 | 0.1103 |

At tt dj_pp_ps fell from 1.826 to 1.512 ps with it, and the settled figure is higher at ff. In the product the nodes settle within a few hundred nanoseconds at tt and within a few microseconds at ff, while the ripple's jitter is a figure of the loop that has held lock for longer than that, so the settled start is the state that the row describes. The bench therefore runs the ripple once from the settled start. The plain start's drift of the open switches' nodes was what the second sign took out, and it is gone at its cause.

What is left in the model bench is the band table (13926 to 21463 time points a corner), the offset runs (10535 to 19936), the ripple run (7320 to 14618) and the ISF (9839 to 14803), each of which a cut would move, and the cold 1.5 ps step at ff, which we did not try again.

## The flow bench's pin access and early stop

The flow bench took 16.5 core-minutes in the clean-clone run of c694c96 and the rerun of its planted fault 2.9 more. The pin access search ran twice, once in the global route step and again in the detailed router, and the faulted rerun placed the block and built its clock trees before its setup slack was read. The detailed router now reuses the global route step's access points, cells are padded by two sites on each side, which makes the search about three times shorter, and the bench reads the setup slack after the floorplan and stops there when it is more than 200 ps short (design note "Controller flow", sections CPU time and Early stop).

CPU seconds by step, from the flow's logs (`signoff sim signoff/saiga.toml flow --corner tt` for S0, S1, S2 and R2). S0 and S2 are 8072159, whose flow is that of c694c96. S0 ran side by side with S1, the first form of the change, which also turned off the placer's timing and routability modes (turned on again since). S2 ran side by side with R2, the change as it stands (73d92c8). Both pairs shared the machine with other work.

| Step | c694c96 clean clone | S0 | S1 | S2 | R2 |
|---|---|---|---|---|---|
| yosys | 3 + 16 | 3 + 17 | 3 + 18 | 2 + 12 | 3 + 12 |
| synth | 9 | 11 | 10 | 6 | 8 |
| floorplan | 14 + 10 + 8 + 9 | 15 + 10 + 10 + 10 | 16 + 11 + 10 + 11 | 11 + 5 + 6 + 7 | 9 + 6 + 7 + 7 |
| place | 9 + 6 + 22 + 18 + 16 | 12 + 10 + 27 + 16 + 16 | 12 + 10 + 17 + 20 + 15 | 10 + 9 + 25 + 22 + 16 | 10 + 9 + 21 + 18 + 14 |
| CTS | 28 | 37 | 38 | 38 | 39 |
| global route (pin access) | 102 (80) | 140 (114) | 69 (42) | 119 (96) | 51 (28) |
| detailed route (pin access) | 648 (84) | 839 (100) | 690 (none) | 705 (90) | 588 (none) |
| fill | 6 + 7 | 10 + 10 | 9 + 9 | 6 + 5 | 10 + 6 |
| merge | 5 | 6 | 5 | 4 | 4 |
| report | 21 | 31 | 35 | 20 | 25 |
| bench | 992 | 1273 | 1051 | 1060 | 885 |

The detailed router's four passes left 616, 62, 29 and 0 violations in the clean-clone run, S0 and S2, and 449, 46, 31 and 0 in R2 (448, 70, 34 and 0 in S1). Side by side, S1 took 17.4% less CPU than S0 and R2 16.5% less than S2, about 175 s, of which the pin access searches are 160 s. The same steps took up to 40% more CPU from one run to the next as the machine's load changed (the router's first pass, with the same 449 violations, took 212 s in R2 and 297 s in run R), so only runs made side by side are compared.

The faulted rerun now stops after the floorplan (setup_slack_ps = -620.9, run F on a scratch copy of 73d92c8) after 82.4 s of CPU, against 218.2 s with the CTS stop (-625.5 ps, run F0 on a scratch copy of 8072159, run just after it). In the clean-clone run of c694c96 it took 174 s.

Scaled by the side-by-side ratios, the flow bench and its fault would have taken about 13.8 and 1.1 core-minutes in the clean-clone run of c694c96 instead of 16.5 and 2.9, about 4.5 core-minutes less. The block, its figures and its power are in the design note "Controller flow" (run R, the same as R2 to the last digit): setup_slack_ps 253.1 against 257.2, hold_slack_ps 18.0 against 17.2, no violation, the same core and die, 305.0 against 301.5 µm² of cells and 0.510 and 0.817 mW against 0.494 and 0.797 mW at slow and fast. The rest of the router's time, about 570 s in R2, is in its passes, which no placement tried made shorter.

## The loop bench's step control and static bits

This round cut the loop bench's CPU time at its causes without touching the cells, the rows or the cases. Four changes, each in benches/loop.py or benches/divcheck.py:

1. The settling deck sets chgtol=3e-17, as the spe bench does, and holds the 1.8 ps step only over both inputs' edges (from the earlier edge less 40 ps and a quarter of the error, to the later edge plus as much) and for 200 ps after the later rising edge. The 400 ps tail after each rising edge, its growth by the error and the 130 ps tail after each falling edge are gone, and the deck runs at its full step at ff too (design notes "PFD transients stall at long time steps" and "Loop bench stops at ff and ss_wire2x"). The deck's time points fell from 32902 to 22791 at tt, 43837 to 23832 at ff and 32967 to 22957 at ss_wire2x, its transient load calls (Newton iterations) by 30% at tt and ss_wire2x and 46% at ff.
2. The control bits that never switch (band, icode, ndiv, psel, loop_en, pre_vc, pre_fil and bias_byp in the whole-loop decks; band, icode, psel, byp and the idle pump inputs in the oscillator decks; the program bits of the divider check) are held by their source behind 2 kΩ, a ctl_buf's output resistance at tt, with {cwire} on the line, instead of each driving a ctl_buf. These were 84 of the 725 transistors of the whole-loop decks, 68 of about 330 in an oscillator deck and 20 of about 255 in a divider deck. The bits that switch (div_rst, the reference and the settling deck's controller outputs) keep their buffers, and so does the band bank deck (see below). Left out: the buffers' leak from vddl, which no figure reads, and their nonlinear output at the rail.
3. The alignment run ends 17.5 ring periods after the divider's reset (5.375 ns) instead of at 6 ns. The divider's first edge falls at 5.00 to 5.07 ns at the four corners, and the frequency over the shorter record moved by at most 0.06 MHz (15 uV of vc).
4. Cold corners no longer start the settling deck at 0.7 of its step.

### CPU before and after

Each corner ran twice at the same time on the same machine, as `signoff sim signoff/saiga.toml loop --corner C`: the code of 8072159 in a detached work tree under build/ and this round's code, two loop benches and so four ngspice jobs at once. Other sessions shared the machine through the tt, ss and ff pairs (two OpenROAD flows and model-bench decks, load average 4 to 8 on 8 cores), and it was lightly loaded through the ss_wire2x pair. Seconds of ngspice CPU by run, and the bench's own `# bench cpu` line:

| Run | tt before | tt after | ss before | ss after | ff before | ff after | ss_wire2x before | ss_wire2x after |
|---|---|---|---|---|---|---|---|---|
| band search | 81 | 84 | 130 | 99 | 152 | 124 | 96 | 66 |
| tuning fit | 25 | 24 | 19 | 14 | 26 | 21 | 19 | 11 |
| pump | 5 | 7 | 5 | 4 | 4 | 4 | 6 | 4 |
| band switch levels | 6 | 6 | 7 | 5 | 10 | 8 | 7 | 4 |
| alignment run | 79 | 64 | 56 | 53 | 100 | 66 | 59 | 52 |
| settling run | 403 | 289 | 279 | 215 | 350 | 189 | 307 | 241 |
| divider check | 80 | 99 | 101 | 70 | 65 | 72 | 57 | 79 |
| transistor run | 614 | 563 | 519 | 461 | 748 | 673 | 458 | 421 |
| bench cpu (s) | 1313.5 | 1155.7 | 1133.1 | 937.8 | 1471.2 | 1171.7 | 1024.7 | 897.7 |
| core-minutes | 21.9 | 19.3 | 18.9 | 15.6 | 24.5 | 19.5 | 17.1 | 15.0 |

Over the four corners the bench took 82.4 core-minutes before and 69.4 after (16% less), against 100.7 in the clean-clone run of c694c96 on a less loaded machine. A first tt pair, with the bank deck's bits held as well, gave 1249.8 and 1020.5 s (18% less). The machine's own spread is large: within one pair the pump and bank decks, which are the same deck before and after, took 5.8 and 4.0 s and 7.0 and 4.3 s (ss_wire2x), and one divider deck run three times beside another took 13.7 to 19.6 s. The rows of the table that the round did not change (band switch levels, pump) show that spread, and the divider check, whose gain is small, went either way. The counts that do not depend on load are these:

- Settling run: time points and Newton iterations as in item 1.
- Transistor run: the same time points (19573 and 19570 at tt, 38411 and 38420 at ff, 19604 and 19584 at ss_wire2x) with 84 fewer transistors. A 12 ns cut of the ff transistor deck took 208 s before and 177 s after, run side by side, and 20 ns at tt 261 and 216 s.
- Divider deck (N = 16 at 11.1 GHz, ff): 7988 and 7997 Newton iterations, 7.8% fewer instructions (valgrind's count over the first 1.5 ns, operating point included).
- Oscillator deck (band 13 at ff): the same 9716 transient iterations, transient load time 13.6 s against 16.5 s. Its operating point fails dynamic and true gmin stepping and ends in source stepping in some decks (3 of 7 before and 0 of 7 after at ss_wire2x, 0 of 7 before and 4 of 7 after at ff), which costs about 1400 iterations, a seventh of the deck; that lottery was there before and is not caused by the held bits.
- Alignment run: 2012 time points against 2220 at tt, 3931 against 4348 at ff.

### Figures before and after

| Figure | tt before | tt after | ss before | ss after | ff before | ff after | ss_wire2x before | ss_wire2x after |
|---|---|---|---|---|---|---|---|---|
| settle_err_ps | 15.03 | 14.96 | 14.61 | 14.59 | 10.08 | 10.05 | 17.35 | 17.34 |
| settle_lock | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lock rose at cycle | 24.0 | 24.0 | 23.0 | 23.0 | 24.0 | 24.0 | 22.0 | 22.0 |
| settling run against the model (ps) | 6.8 | 6.7 | 8.0 | 7.9 | 5.2 | 5.1 | 9.6 | 9.6 |
| cycles_count_err | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| divider ratio error | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cycles_model_err_pct | 2.559 | 3.065 | 0.4925 | 0.6311 | 6.735 | 6.431 | 0.1834 | 0.2855 |
| cycles_power_mw | 9.356 | 9.356 | 6.024 | 6.024 | 12.88 | 12.88 | 6.045 | 6.045 |
| cycles_spur_dbc | -61.04 | -60.97 | -60.92 | -60.93 | -60.66 | -60.66 | -61.58 | -61.5 |

The before column equals the clean-clone run of c694c96 at every corner. The bound on each figure, and its reason:

- settle_err_ps and the settling run's gap to the model, 0.5 ps: the new step control followed the fully windowed deck within 0.20 ps a cycle at tt and 0.14 ps at ff over all 64 cycles, and within 0.03 ps over 24 cycles at ss_wire2x, where the windows without the 200 ps tail drifted by 0.44 ps. They moved by at most 0.07 ps.
- settle_lock and the cycle at which lock rose: unchanged, since the controller's lead and lag flags follow edges that moved by less than a picosecond. Unchanged.
- cycles_count_err and the divider ratio error: unchanged, being counts. Unchanged.
- cycles_model_err_pct, 2 points of the step (0.6 ps): the transistor run's phase errors move by up to 0.4 ps when its start does, for instance when vctl's .ic, which is written to 10 uV, moves by one step. That is what happened: the alignment frequency moved by about 0.1 MHz, vctl's start from 0.23176 to 0.23175 V at tt, and the errors by 0.1 to 0.4 ps (tt, ss) and 0.1 ps (ff, ss_wire2x). The figure moved by +0.51, +0.14, -0.30 and +0.10 points. With the start held, a 20 ns tt deck with the held bits gave the same edges as with the buffers within 0.003 ps.
- cycles_power_mw, 0.1%: the held bits draw from vddl, which the figure does not read, and the supply power of the 20 ns deck moved by 1.5e-6 %. Unchanged.
- cycles_spur_dbc, 1 dB: a short-run estimate over eight reference cycles, printed against a -35 dBc stretch row. It moved by at most 0.08 dB.

### What we tried and left

- Held bits in the band bank deck as well. Its thirteen banks hang on one bit line, so the line carries thirteen times the ring's coupling, and the settled levels came 0.5 mV higher at tt (40.3 against 39.8 mV), which moved the transistor run's errors by up to 0.4 ps and cycles_model_err_pct to 2.88. The deck is 5 s, so it keeps its buffers.
- Ideal sources for the static bits, without the 2 kΩ: 10% less CPU for the transistor deck as well, but the ring's edges moved by 0.17 ps over 20 ns.
- The whole-loop decks' windows held at 1.8 ps at ff, where they scale with the ring's step to 0.9 ps: 10% fewer time points in the transistor run, but its errors moved by up to 1.2 ps over the ten step cycles and cycles_model_err_pct from 6.74 to 8.18. So the transistor run's errors depend on the window step by about a picosecond, and the cold corners keep the finer windows.
- Shorter windows in the transistor run (20 ns at tt, against the deck of c694c96): none at all, 10% fewer time points, errors moved by 1.4 ps; 40 ps windows with no tails, 6% and 0.7 ps; a 200 ps rising tail, 2% and 0.2 ps; no falling windows, 4.5% and 0.4 ps; chgtol=3e-17 and no windows, 6% more time points and 1.1 ps. The errors drift from the old deck's over the cycles in each case, and the 80 ps margin and the 260 ps and 130 ps tails stay.
- The settling deck's gate without breakpoints (a B-source pwl() in place of the PWL source, which puts two breakpoints 1 ps apart at each end of a window and then steps of 0.1 to 0.4 ps): it stalled at 58.9 ns at ss_wire2x. With 5 and 10 ps ramps in place of 1 ps the deck took the same time points within 1%.
- A coarser pace in the settling deck's windows: 20 ps and 28 ps sines gave 12% and 19% fewer iterations over 12 cycles at tt and moved the errors by 0.13 and 0.34 ps. Not adopted: the 20 ps sine stalled the old deck, and 12 cycles say little about stalls.
- The ring decks at 4 and 5 ps: with the held bits, with 5 fF and 1 pF on the buffers' inputs and with ideal supplies the tt alignment deck still stalled (0.227 ns at 5 ps, 2.48 ns at 4 ps), and with ideal supplies it failed at the first time point. The ring decks keep 3 ps, and 1.5 ps at ff.
- The transistor run's lead-in and end. The kicked ring is at full swing with a steady period from its first cycle, so the divider's reset could be released before 1 ns, and the run could end closer to its last reference edge than half a period. Together these are about 4% of the run, they move the start state and the power and count windows, and we left them.
- Source stepping first (gminsteps=0) for the oscillator decks' operating point, as the osc and model benches do. On the operating points alone of this round's decks it took 457 to 652 iterations at ff against 1592 to 2989 with gmin stepping, and 185 to 220 at ss_wire2x against 989 to 1170, but at ss_wire2x and vc = 0.32 V it failed three times and took 35604 iterations, or failed outright, where gmin stepping took 818. It would need the osc bench's per-deck fallback and saves at most a seventh of an oscillator deck, 10 to 20 s a corner, so we left it.
- The divider check runs what the transistor run does not count: N = 14 to 18 at 1.2 times the top band's frequency, where the transistor run counts N = 16 at 4 GHz. Its step is set by 50 points a period at that frequency, and it already counts one period after the first edge, so beyond the held bits it keeps its runs.

## Faulted reruns of the spe and logic benches, and the ring decks' step

The spe bench now leaves out its lock window search, as it already left out the seeds, where the nominal circuit misses the static phase error row. The pump fault's rerun then stops after the nominal run. In a scratch copy with the pump fault applied, the tt rerun took 54.0 s against 98.9 s in the clean-clone run of c694c96, whose window runs took 56 s of it, and static_phase_error still read 104.6 ps. The clean bench is unchanged, since its nominal circuit meets the row.

The logic bench counted a sequence as hung after 3000 reference cycles (12 us) and then ran each case's hold, up to 5000 cycles in the bias drift cases, so the search fault, which fails every case, took 295 s against 102 s for the clean bench. A sequence now counts as hung after 1000 cycles, twice the lock time row, and a case with no lock by then skips its hold. No verdict can change, because a lock after 2 us misses the row either way. Run side by side, the clean bench took 112.7 s with 0 failures and the faulted one 127.8 s with 38.

We also measured what the ring decks' step costs, on scratch copies of the clean-clone run's alignment deck with ngspice's rusage. At tt the deck spends 46.5 of its 51.4 s of transient in the matrix load, at 3.5 Newton iterations a point, and a profile puts half of all samples in the BSIM-CMG model's evaluation and another fifth in its Jacobian load and the maths library. At a 5 ps largest step the deck stalled at 0.23 to 2.6 ns under trap, gear, itl4=100, reltol=2e-3, abstol=1e-10, gmin=1e-15 and trtol=1. With chgtol=3e-17 it ran through, but truncation error then chose 1077 points for 3 ns, as many as the fixed 3 ps step takes, in 37 s against about 27 s. At ff, where the ring decks run at 1.5 ps, chgtol=3e-17 stalled at a 3 ps largest step, and at 2.5 ps it saved 10% of the CPU while the ring's frequency moved by 0.028% and the divider's first edge by 1.2 ps. The ring itself needs about 3 ps steps at every corner, so its time points do not come down with the step control.

## The clean-clone run of 2d5b995

With the cuts of this round (the model bench's offset runs after the dj check and its single settled ripple run, the loop bench's step control and held bits, the flow's single pin access search and earlier stops, and the shorter faulted runs of the spe and logic benches), .ci/run on a clean clone of 2d5b995 took 178 core-minutes (10680 s) and 48 minutes of wall time, alone on the 8-core machine with signoff running four jobs. SIGNOFF OPEN as before, lock 2 of 2, spec 24 of 33 (the 9 open rows are those of the 100 MHz and fractional modes, in the pending list), faults 4 of 4.

| Part | Bench | tt | ss | ff | ss_wire2x | All | c694c96 |
|---|---|---|---|---|---|---|---|
| spec | loop | 15.7 | 15.9 | 24.6 | 13.8 | 70.0 | 100.7 |
| spec | model | 6.7 | 6.0 | 11.0 | 6.2 | 29.9 | 37.3 |
| spec | spe | 6.3 | 5.9 | 7.0 | 6.1 | 25.3 | 27.6 |
| spec | flow | 15.8 | | | | 15.8 | 16.5 |
| spec | osc | 2.3 | 2.9 | 2.5 | 3.1 | 10.8 | 13.4 |
| spec | push | 1.0 | 1.0 | 2.0 | 1.1 | 5.0 | 5.1 |
| spec | logic | 1.2 | | | | 1.2 | 1.7 |
| replica_load_gate_on_vss | model | 2.3 | 2.6 | 4.9 | 2.9 | 12.7 | 29.6 |
| cp_equaliser_inputs_swapped | spe | 0.6 | 0.7 | 0.7 | 0.6 | 2.5 | 7.5 |
| search_keeps_wrong_bit | logic | 1.4 | | | | 1.4 | 4.9 |
| div_clk_period_in_ns | flow | 1.2 | | | | 1.2 | 2.9 |

The benches sum to 175.9 core-minutes. The osc and push benches did not change, yet took 19% and 2% less than in the run of c694c96, and the spe bench's clean runs, also unchanged, 8% less, so part of the fall is the machine. Before trusting the 130 core-minute bound we checked which kind of machine this is: the spe bench of 2996d35, whose PFD had 238 devices, run here at tt beside the round's other work, took 17.4 to 20.9 s of CPU for each seed deck, so this is a machine that runs the spe seed decks in about 20 s.

CI therefore meets the 200 core-minute budget with about 11% to spare, which a 2-core machine of the same speed would run in about 90 minutes, but not the 130 that the integer mode may take. What is left is simulated time on transistors that the rows need: the transistor run's 55 ns of 641 devices at a 3 ps step (1.5 ps at ff), the settling run's 64 cycles, the 20 seed decks of six pumps each, and the ring decks of the osc, model and push benches, which need about 3 ps steps at every corner whatever the step control (section above). ci-budget stays in the pending list with these figures.

## The settling deck's largest step and pacing capacitor

Of the 22270 time points of the settling deck at ss (loop bench at ss on c3a1fec), 15569 lie in the fine windows at the PFD's edges, 2006 are steps of the full 100 ps between them, and 3428 fall within 20 ps after a window's end. There the gate's last breakpoint restarts the step from a few fs, and the pacing RC's charge, which decays with its 1 ps time constant, keeps the step short for about 27 time points a window. Two changes take these out, in the settling decks only:

- The largest step is 400 ps in place of 100 ps. Between the windows only the filter and the fitted oscillator move.
- The pacing capacitor sits on the gated sine itself, without the 1 Ω, so it holds no charge once the gate has closed. The whole-loop decks and the lead and lag crossings keep the RC.

Each corner's integer settling deck ran twice at the same time on the same machine, once as before and once with both changes, on the band, pump code, tuning fit and pump charge of one scratch run of the bench's own functions at that corner (ss on those of the loop bench run above). Other sessions shared the machine. Seconds of ngspice CPU, time points and transient load calls:

| Corner | CPU before (s) | CPU after (s) | Time points before | Time points after | Load calls before | Load calls after |
|---|---|---|---|---|---|---|
| tt | 291.6 | 276.4 | 22791 | 19677 | 68624 | 59283 |
| ss | 335.7 | 310.3 | 22270 | 19335 | 67060 | 58256 |
| ff | 312.5 | 287.8 | 23832 | 20770 | 71779 | 62592 |
| ss_wire2x | 340.9 | 312.2 | 22957 | 20223 | 69122 | 60920 |

The load calls fell by 12 to 14% and the CPU by 5 to 8%, about 25 s a corner. No run stalled. The figures, before and after:

| Figure | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|
| settle_err_ps | 14.96, 15.03 | 14.59, 14.58 | 10.05, 9.98 | 17.34, 17.34 |
| largest gap to the cycle model (ps) | 6.74, 6.73 | 7.97, 7.98 | 5.12, 5.19 | 9.62, 9.58 |
| largest change of a cycle's phase error (ps) | 0.099 | 0.066 | 0.158 | 0.078 |
| lock rose at | the same cycle, within 3 fs | | | |

Each change alone, at ss: the 400 ps step took 6.4% fewer load calls with the errors within 0.05 ps, and the direct capacitor 6.6% with 0.07 ps. A gate that puts no breakpoint at a window's end (a B-source pwl() of time, with a staircase PWL source that marks only the windows' starts) took 12.8% fewer load calls at ss but cost as much again in the B-source's own evaluation, and was left.

The 100 MHz mode's settling run, new in the loop bench at ss, runs at the same step control and adds about 4.6 core-minutes there: one more band, one tuning point and one pump run, a second build of the controller, and its settling deck of 36 cycles, 181.7 s of CPU in 11274 time points (design note "Settling run of the 100 MHz reference mode"). On a scratch deck of the same run at ss, made before the pump had its range bit (N = 40, the pump's current doubled by a second instance), the two changes took 22% fewer load calls, with the phase errors within 0.06 ps.

## The 100 MHz reference mode in the model bench

The mode adds three kinds of run to the model bench: the pump's charge with the range bit set at two codes, the pump's noise deck with the range bit set, and the mode's 44 lock-time cases, which run in a second cocotb run beside the integer mode's. A band that only the mode's targets pick gets a tuning run of its own (band 12 at ff). Everything else the mode takes from the integer mode's runs (design note "Model bench", section "100 MHz reference mode").

We ran `signoff sim signoff/saiga.toml model --corner tt` on main at dbed872 (before) and on 2644f65 of this work (after) side by side, started together on the same machine, which other work shared (load average 3 to 9 on 8 cores). The integer mode's figures came out the same to the last printed digit.

| Run at tt | Before (s) | After (s) |
|---|---|---|
| bench cpu | 617.5 | 674.2 |
| band table, tuning, pump, static pushing, ripple, offsets, ISF and the other integer runs (time in runs) | 725 | 732 |
| pump with the range bit set, two decks | | 18 |
| pump noise with the range bit set | | 3 |
| lock time, integer mode (Icarus) | 41 | 38 |
| lock time, 100 MHz mode (Icarus, 44 cases) | | 50 |

The bench grew by 56.7 s of CPU at tt, 9%. The other corners after this work, run two at a time beside other work: ss 653.6 s, ss_wire2x 662.7 s and ff 1086.0 s. Their new runs took 13, 13 and 15 s (pump with the range bit set), 2, 3 and 4 s (its noise), 98, 89 and 59 s (the mode's lock cases, whose Icarus time grew with the load) and 24.3 s for the extra tuning run at ff. Over the four corners the clean bench thus gains about 4 to 6 core-minutes.

A fault on the pump's range bit would rerun the bench at every corner. With the bit held dead in a scratch copy at tt, the bench stopped after the band table, the tuning runs and the pump with its range bit set, in 213.5 s of CPU, 32% of the clean bench's 674.2 s. At that share of the clean-clone run's 29.9 core-minutes, such a rerun would take about 10 core-minutes over the four corners. With both, .ci/run would come to about 193 of the 200 core-minutes on the machine of the 2d5b995 run, an estimate that we have not measured in a clean-clone run.

The mode's lock cases run four divider start phases for each N. Two phases (0 and 2) would have saved 25 to 50 s a corner, and the largest lock time of the four corners' runs would then have moved by at most 0.01 µs (ff, 2.115 against 2.125 µs), so this is a cut left open, and the bench keeps the four phases.

## The clean-clone run of 4a9b657

The 100 MHz reference mode's first clean-clone run (the official CI of 242cf93) failed at ff, where the loop bench's transistor run found no operating point with the five-cell divider (design note "The divider breaks the whole loop's operating point", section "The five-cell divider at ff"). With the divider's cells held at their reset state, and the cuts below, .ci/run on a clean clone of 4a9b657 passed: SIGNOFF OPEN, lock 2 of 2, spec 30 of 33 (the 3 open rows those of the fractional mode), faults 5 of 5. It took 309 core-minutes (18554 s) and 80 minutes of wall time, alone on the 8-core machine with signoff running four jobs.

| Part | Bench | tt | ss | ff | ss_wire2x | All | 2d5b995 |
|---|---|---|---|---|---|---|---|
| spec | loop | 25.6 | 30.3 | 40.3 | 25.4 | 121.6 | 70.0 |
| spec | model | 12.4 | 11.6 | 17.1 | 11.4 | 52.5 | 29.9 |
| spec | spe | 9.4 | 9.3 | 10.9 | 9.7 | 39.4 | 25.3 |
| spec | flow | 22.4 | | | | 22.4 | 15.8 |
| spec | osc | 3.4 | 4.3 | 3.7 | 4.4 | 15.8 | 10.8 |
| spec | push | 1.2 | 1.3 | 2.3 | 1.3 | 6.1 | 5.0 |
| spec | logic | 2.3 | | | | 2.3 | 1.2 |
| replica_load_gate_on_vss | model | 4.1 | 4.0 | 7.1 | 4.1 | 19.3 | 12.7 |
| cp_range_bit_tied_low | model | 3.2 | 3.5 | 5.1 | 3.0 | 14.9 | |
| cp_equaliser_inputs_swapped | spe | 1.3 | 1.2 | 1.5 | 1.2 | 5.2 | 2.5 |
| search_keeps_wrong_bit | logic | 3.4 | | | | 3.4 | 1.4 |
| div_clk_period_in_ns | flow | 1.5 | | | | 1.5 | 1.2 |

The osc and push benches have not changed since 2d5b995 and took 1.46 and 1.22 times as long, and so did the replica fault's rerun, whose runs before its dj check gained only the 100 MHz mode's pump and a tuning run. This machine therefore runs the same decks about a third slower than the one of 2d5b995, and the run of 242cf93 (307 core-minutes, 85 minutes) was made on one like it. At the speed of the osc bench, the 2d5b995 run would have taken about 250 core-minutes here. Load does not explain it: the divider check's 14 to 18 deck of that run took 89.2 s of CPU alone on the machine and 93.5 to 101.1 s as eight copies at once, about 10% more, so four signoff jobs of two decks each inflate the total by less than that. The rest is the 100 MHz reference mode: the fifth divider cell in every whole-loop deck (the transistor run at ff took 1498 s of ngspice in a design run beside other work), the divider check's 35, 45 and 16/15/16 cases, the mode's settling run and its band search at ss (about 9 core-minutes), the doubled range's code in the spe bench's nominal and seed decks, its pump runs and 44 lock cases in the model bench, and the range bit's fault.

Cuts of this round, each run before and after side by side on the shared machine:

- Divider check: 14 to 18 in turn in one deck at the top frequency, with the program pins switched midway between two load edges, and 45 and 35 following 16, 15, 16 from the same toggle in one 5.4 GHz deck. Every period is still counted against the ratio read back from the pins, and both planted breaks are still caught. 1660 s to 1139 s of ngspice over the four corners, time points 20943 to 14675 at tt (design note "Programmable divider", section "CPU of the ratio check").
- spe bench: the seed and lock window decks start from a 500 ps print step, the operating point decks run 16 points, and each lock window deck stops 200 ps after its last flag. 4% less CPU at tt and 7% at ff, every printed figure the same (design note "Static phase error testbench over its time budget", section "Quiet starts and the lock window's last cycle").
- Model bench: one Icarus build for both lock-time runs and a cycle model that computes only vctl in its phase integral gave the same 209 printed lines at tt and 208 at ff, but 805.5 against 798.3 s at tt and 1112.3 against 1108.4 s at ff, inside what the load moves the same decks (-15 to +82%). No deck is run twice, the ring decks already try source stepping first, and putting the dj check first would cost the range fault's rerun more than it saves the replica fault's. These changes were left on their branch and are not in this run.

What is left is simulated time on transistors at steps the ring needs, as before. The divider check's steps sit at their 50 points a period for two thirds of its points, and the spe seed decks spend a third of their points at the clock sources' breakpoints, where any change moves the charges that the figures read. ci-budget stays in the pending list.
