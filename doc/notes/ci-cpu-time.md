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
