# Static phase error testbench over its time budget

## Cause

One reference cycle of the PFD, the pump, the bias cell and the filter load at three vc costs about 12 s of ngspice time, and the operating point of every mismatched copy went through gmin or source stepping, which cost about 10 s more. Device evaluation is over 90% of it. The first version of the testbench warmed up for three cycles and then searched with two runs of two skews each, which came to about 40 minutes a corner.

Threshold mismatch was first drawn for every device of the testbench, the bias cell included. At tt the operating point of seed 20 failed inside the bias cell, and at ss the run reached its 10-minute limit after seed 19.

## Fix

- Every run starts from its own operating point, which is the pump's steady state, so the first cycle is measured at once. At tt its charge agrees with the fourth cycle's within 0.3%.
- Only the nominal circuit is bracketed, with one cycle each at -25, 0 and +25 ps of skew. The charge is linear in skew on each side of zero, so the crossing between the two points of opposite sign is exact.
- Each seed runs one cycle at the nominal crossing and takes one Newton step with the nominal slope. Its error is the seed's change of pump current (a few percent) times its distance from the nominal crossing (a few picoseconds).
- The KLU solver, a charge tolerance of 30 aC and a largest step of 500 ps. Each run stops 200 ps after its last charge window.
- Mismatch is drawn for the PFD and the pump only. A threshold shift in the bias cell scales Iu, which the sink and the source share, so it moves no static phase error.
- The operating point of the nominal circuit is solved once and handed to every run as a .nodeset of all its nodes (internal device nodes left out). It is read from the first point of a 1 ps transient with the same .ic nodes as the other runs, because a plain op without them fails at ff in every kind of stepping and then hangs in its transient fallback. The operating point then converges in 6 Newton iterations instead of about 450 through gmin stepping, and a seed run drops from about 25 s to 12 to 15 s. The nominal figures agree within 0.1 ps, and Icp within 1%, with those of a run that solves its own operating point (tt and ss, schematic).

A corner now takes 328 s at ss, 342 s at ss_wire2x and 348 s at tt (schematic), inside the 6 minutes that the architecture budgets for this testbench. At ff it takes 400 s, because the one operating point still needs 38 s of source stepping and each seed run takes about 16 s.

## Quiet starts and the lock window's last cycle

Every run of the testbench spends its time at the reference edges. A seed deck (seven cases, about 2030 devices) took 264 time points and 829 Newton iterations at tt, with device evaluation 91% of its CPU. Of its 228 accepted points, 125 lie within 0.4 ns of the rising edge and 72 around the falling edge, and about 40 at each edge lie within the 25 ps of the clock sources' breakpoints, because the three vc run at skews a fraction of a picosecond apart and ngspice cuts its step to a tenth of the gap after each breakpoint. Those points set the charge, so they stay. We cut three things that run where nothing is read:

- The first time step. ngspice makes it a hundredth of the print step (0.1 ps here, so 1 fs) and doubles it while nothing moves, which took about 20 points before the quiet start reached 500 ps steps. The seed and lock window runs now give 500 ps as their print step and start at about 0.5 to 5 ps. wrdata writes every time point either way.
- The 1 ps transient after each operating point. The operating point decks read only its first point, but ran 59 points at a 0.1 ps step (120 iterations against 7 for the operating point itself at tt). They now run 1 ps at 1 ps steps, which takes 16 points and gives the same node voltages to the last digit written.
- The lock window's last cycle. Each window run went on for a whole reference cycle after its last flag, with both edges of the extra cycle. It now stops 200 ps after the last flag and 200 ps before the next rising edge.

The nominal run keeps the 0.1 ps print step. With the longer first step its charges moved by up to 3e-20 C in the third cycle at ff (1.2e-3 ps of skew), which was enough to turn the last printed digit of one Icp (icode 21, low vc, 52.36504 against 52.36445 µA). The seed charges moved by at most 1.1e-21 C at tt (5e-5 ps), in a scratch run of seed 1's deck.

A pause after the operating point (stop after 1) would have taken no transient points at all. At tt it gave the same node voltages, but at ff ngspice logged "Too many iterations without convergence" after the paused run although its gmin stepping had completed, so the testbench took it for a failed operating point, ramped the supplies (201 s of CPU) and failed. It was dropped.

### CPU and figures

Every run is `signoff sim signoff/saiga.toml spe --corner C` on the schematic, two at a time, on one machine that other sessions shared (load average 6 to 11 on 8 cores). Seconds of ngspice CPU by deck kind, from the testbench's "ngspice ... s of CPU" lines, and the testbench's own cpu_s:

| Decks | tt before | tt after, first form | tt after | ff before | ff after, second form | ff after |
|---|---|---|---|---|---|---|
| guide operating point | 5.3 | 3.9 | 3.7 | 7.3 | 5.9 | 6.3 |
| full operating point | 6.8 | 1.9 | 2.8 | 7.9 | 2.7 | 3.5 |
| nominal leak | 3.4 | 3.0 | 2.6 | 3.8 | 3.4 | 3.2 |
| nominal run | 70.2 | 69.2 | 64.5 | 82.1 | 81.0 | 82.4 |
| 20 seed leak decks | 2.7 | 3.0 | 2.3 | 3.1 | 2.7 | 2.3 |
| 20 seed runs | 493.3 | 484.3 | 466.3 | 547.5 | 507.4 | 451.4 |
| 3 lock window runs | 93.3 | 84.6 | 88.4 | 93.3 | 91.9 | 82.1 |
| cpu_s | 678.4 | 652.6 | 633.5 | 747.8 | 697.8 | 634.1 |

Before is bf57569 and after is f61d7c0. The first form (bede0af) paused the operating point decks and started the nominal run at 500 ps, and the second (bef51c5) ran them at 1 ps steps and still started the nominal run at 500 ps. Those two ran beside the before runs, each pair started together. The runs of f61d7c0 ran beside other runs of this round, at tt beside the ss_wire2x run and at ff beside the tt run, so they are not a pair with the before runs.

Time points do not depend on the load. Rows written by wrdata, summed over the decks of each kind:

| Decks | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| 20 seed runs | 4554 | 4374 | 4920 | 4740 |
| nominal run | 460 | 460 | 509 | 509 |
| 3 lock window runs | 4675 | 4288 | 5128 | 4721 |

Two runs of bf57569 at tt gave 647.7 and 678.4 s of CPU, so the load alone moves a run by 5%. In the pairs that ran together the testbench took 3.8% less at tt and 6.7% less at ff. The time points, which the load does not move, fell by 4% in the seed runs and 8% in the window runs, and the operating point decks lost about 6 s a corner.

Every printed figure and every nominal, per-seed and window line was the same before and after at tt and ff, to the printed digit:

| Figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| worst_ps | 10.24 | 10.24 | 8.148 | 8.148 |
| worst_low_code_ps | 9.395 | 9.395 | 7.572 | 7.572 |
| worst_high_code_ps | 10.24 | 10.24 | 8.148 | 8.148 |
| worst_range_code_ps | 8.442 | 8.442 | 6.825 | 6.825 |
| nominal_ps | 5.599 | 5.599 | 4.658 | 4.658 |
| window_min_ps | 56.25 | 56.25 | 51.25 | 51.25 |
| window_max_ps | 58.75 | 58.75 | 50 | 50 |
| power_uw | 213.7 | 213.7 | 310.5 | 310.5 |
| reset_ps | 76.12 | 76.12 | 58.55 | 58.55 |

The nominal run of f61d7c0 gave the same charges as that of bf57569 to the last digit that wrdata writes, at tt and at ff. A second run of bf57569 at tt, earlier in the same session, gave the same figures and lines at 647.7 s of CPU.

At ss and ss_wire2x the testbench ran after only, on bef51c5, whose nominal run started at 500 ps: 611.8 and 628.2 s of CPU, worst_ps 12.12 and 14.61 ps and the doubled range's worst 10.23 and 11.97 ps, the same as the runs in the note "Pump range bit", with window_min_ps 71.25 and 80 ps and window_max_ps 71.25 and 80 ps.

The pump fault's rerun (cp_equaliser_inputs_swapped, scratch copies of bf57569 and f61d7c0 with the patch applied, tt) stops after the nominal run, which this round leaves as it was. It took 85.5 and 82.4 s of CPU in two runs before and 69.2 s after, none of them beside its counterpart, and every run failed static_phase_error at 104.5 ps with the same figures (nominal_ps 104.5, worst_high_code_ps 78.14). Only its operating point decks changed, by 1 to 3 s, so most of the difference is the load.

### Left as they are

- The breakpoint clusters at each clock edge, about a third of a seed deck's time points. Shifting each vc's ref and div together, so that their breakpoints fall whole skews apart, would move every time point inside the charge windows, and the testbench's step-control noise is 0.1 to 0.7 ps (note "Static phase error testbench at both trim codes").
- The control buffers of the static bits, 88 of the seed deck's devices, which the drive rule of the specification keeps.
- The falling clock edges, a third of the time points, which put charge into the filter in the product too.
- The coarse lock window skews from 80 to 130 ps, which only check that each flag stays set. The window figures would not move without them, but the check would go.
- Source stepping for the guide deck's operating point, which could find another state of the PFD's latches. Not tried.
