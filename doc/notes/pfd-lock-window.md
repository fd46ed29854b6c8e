# PFD lock window from the ring's load bias

The lock detector needs lead and lag to stay clear up to 40 ps of phase error and to be set beyond 100 ps, at every corner. The first PFD took its threshold from copies of its reset path plus inverter delays, and the threshold followed the logic's speed and the wire load, from 20 to 25 ps at ff to 70 to 100 ps at ss_wire2x.

## Design

The PFD core is unchanged: two flip-flops with the data tied high, the NAND reset through about 40 ps of delay, and the matched up/upb and dn/dnb outputs. The lead and lag section is new and has 48 devices where the old one had 138, so the cell has 148 devices against 238.

The lead flop samples uq, delayed by the window, on the rising edge of dq. lead is therefore set when ref leads div by more than the delay, and it holds until the next cycle's dq edge. The lag flop samples the delayed dq on the rising edge of uq. Each flop is a static master-slave pair of transmission gates with weak keepers, clocked by two local inverters (see the note "Lead and lag flops set at every skew").

Each delay is one rising edge. A copy of the ring's fixed load (pmos_slvt, 40 nm, source on vdd, gate on vfix at a VSG of 0.45 V) sits above a switch, and when uq rises the switch lets the load charge a 40 nm PMOS gate capacitor of 28 fins. Two inverters restore the edge. The reset empties the node at once through a 4-fin NMOS. The load is slow at ss and fast at ff, and the PMOS gate capacitance moves the other way (Cgg per fin of pmos_lvt at 40 nm is 76.5 aF at ss and 123.7 aF at ff in the sizing tables), so the window spreads about 1.4 to 1 from ss to ff (71 against 50 to 51 ps). The same load into an NMOS gate capacitor gave about 1.7 to 1 in a trial of the PFD alone. The capacitor is large against the wire load, and doubling the wires still adds 9 to 10 ps at ss.

vfix comes from the bias cell, which holds VDD − vfix near 0.45 V at every supply. The PFD gains one port for it.

| Port | Direction | Function |
|---|---|---|
| ref, div | in | reference and divider clocks, rising edges compared |
| up, upb | out | ref ahead: up high for the phase error plus the reset width |
| dn, dnb | out | div ahead: dn high for the phase error plus the reset width |
| lead, lag | out | phase error above the window in the last cycle, ref ahead or div ahead |
| vfix | in | the bias cell's fixed-load gate bias, the same tap that biases the ring's loads |

levels/saiga_analog.sp connects vfix to the bias cell's output. The spe bench's decks, the loop bench's settling run, the model bench's reset-width deck and `make crossings-leadlag` connect it to their own bias cell, and the crossings deck gained a bias cell for it. The loop and model benches start the PFD with every logic node held at its cleared level (note "Whole-loop operating point failed with the new PFD").

The delay follows the ring's loads and the bias cell's tap, not the ring's period. At lock the band makes up for the process, and a delay that tracked the period itself would need the band code and the ring's tail bias in the PFD. The spe bench would then need the lock band and vc at every corner, which takes the oscillator runs of a band search. We have not built that.

## Results

Schematic runs. The spe bench steps div against ref one reference cycle at a time with the PFD loaded by the pump at icode 21, its bias cell and the filter at the middle vc. It runs 13 skews from -130 to +130 ps and then narrows each side's bracket twice, to 1.25 ps. window_min_ps is the smallest skew that set a flag and window_max_ps the largest that left one clear. The window is measured on the nominal circuit only, without mismatch seeds.

| Corner | lead: clear, set (ps) | lag: clear, set (ps) | window_min_ps | window_max_ps | worst_ps | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 55.0, 56.2 | 58.8, 60.0 | 56.2 | 58.8 | 10.7 | 404 |
| ss | 70.0, 71.2 | 71.2, 72.5 | 71.2 | 71.2 | 12.0 | 350 |
| ff | 50.0, 51.2 | 50.0, 51.2 | 51.2 | 50.0 | 8.6 | 424 |
| ss_wire2x | 80.0, 81.2 | 78.8, 80.0 | 80.0 | 80.0 | 14.3 | 379 |

The old PFD in the same window deck gave 33.6 and 34.4 ps at tt (spe bench), and 23.8 and 22.5 ps at ff and 78.8 and 81.2 ps at ss_wire2x (window search alone on the spe bench's deck), so the rows missed at tt and ff. worst_ps is 10.7 ps at tt against 9.7 ps for the old PFD in the same bench, and 8.6 to 14.3 ps over the corners against 8.2 to 12.9 ps in the last clean-clone run. The delay switches hang on uqb and dqb with 8 fins of gate each, which slows the flops' output latches, and we have not checked how much of the rise that explains.

`make crossings-leadlag` (PFD with its bias cell and 2 fF loads, 10 ps grid) gives 50 to 60 ps at ff_hot_r1.2 and ff_cold_r1.2, 60 to 70 ps at ss_cold_r0.8 and 70 to 80 ps at ss_hot_r0.8 (note "PFD lead and lag threshold over corners").

Two faults in scratch copies at tt, with the spe bench's window search alone on its deck:

- The load's gate tied to vss instead of vfix, so the load is fully on and the delay is mostly the capacitor and the inverters: lead 45.0 ps and lag 46.2 ps (window_min_ps and window_max_ps both 45, against 56.2 and 58.8).
- ref and div swapped at the PFD's ports (with the first cut of this PFD, 20-fin capacitor): the search refused the reading ("the wrong flag is set"), and the bench fails.

With the pump's equaliser inputs swapped (the planted fault, scratch copy, tt) the spe bench gave worst_ps 104.6 ps from the nominal circuit, so the seeds were skipped and the row failed, and it still measured the window at 56.2 and 58.8 ps.

## Loop

The loop bench at tt with this PFD gave settle_err_ps 15.03 ps, settle_lock 1 (lock rose at cycle 24), cycles_model_err_pct 4.74%, cycles_power_mw 9.35 mW and cycles_spur_dbc -62.3 dBc (schematic). The run before it in the same folder, with the old PFD, gave 15.68 ps, 1, 5.74%, 9.25 mW and -61.8 dBc. The bench was not run at ss, ff or ss_wire2x.

## CPU

Measured beside other workers' runs on the same machine. The spe bench took 350 to 424 s a corner with the new PFD, window search included (47 to 56 s of it). With the old PFD the bench took 815 s at tt, of which about 200 s was its window search at 1 ps resolution, so about 615 s without it, against 606 to 712 s a corner in the last clean-clone runs. A seed run fell from 23 to 28 s (tt, old PFD) to 11 to 21 s (every corner, new PFD). The loop bench at tt took 1530 s of CPU against 1780 s for the old PFD's run, with the settling run at 404 s against 514 s and the transistor run at 652 s against 723 s. Its step windows still hold 1.8 ps around every edge, and we have not tried longer steps with this PFD.
