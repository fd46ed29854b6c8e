# Filter switch leak in the static phase error

## What we saw

The filter's three preset switches (Npvc, Npf2 and Npf1 in cells/lf.sp, nmos_slvt of 20, 20 and 80 fins) are off while the loop is closed, and vpre can sit at any tap, up to 0.2 V from vc. At 125 °C they passed about 40 nA into or out of the filter at ss and up to 89 nA at ff_hot_r1.2. In lock the pump must cancel that current with a net charge every reference cycle, which moves the static phase error by I·T/Icp, about 0.2 ps for every nA at icode 6. The spe bench never saw it. The datasheet gives 10.66 ps at ss from the pump alone (clean-clone run of 000b6ba). Counted with the slvt switches, the spe bench at ss gave 18.09 ps (seed 14, icode 6, vc 0.32 V, vpre at tap 0), of which the leak alone was 9.17 ps, with 1.9 ps of the row left.

## Cause

The spe bench held vctl and vc on 10 nF and integrated only the current of the ammeter at the pump's output, so any other current into the filter was left out. The switches had been sized for their on-resistance alone. An off NMOS with its gate at vss sees a VGS of -vc, only -0.12 V at the bottom of the window, and slvt is the leakiest flavour.

## Metering

Every run of the spe bench (the nominal circuit and each seed) now makes one more operating point, the leak deck, beside its transient:

- lf is copied with an ammeter at every terminal by which one of its elements reaches vctl, x or vc. The elements are found from the netlist, so a device added to lf is metered without a change to the bench. Capacitors and R1, which joins two filter nodes, carry no current out of the filter and are not metered.
- Each vc of the window gets its own lf, with vctl and vc held by sources at that vc and vpre from a bias cell at the tap farthest from it (tap 7 at the low vc, tap 0 at the high vc, and both at the middle vc).
- The ring's gate load on vc is five ring_stage cells and the replica on a metered vc, with each stage's inputs held at VDD and VDD - 175 mV, so that half the load devices sit at each end of the swing.
- The header's rshunt is set out of the way in this deck. At 1 GΩ it would add V/1 GΩ (0.1 to 0.4 nA) of false current at every metered node.
- The seeds draw threshold mismatch in lf as well as in the PFD and pump. lf follows cp in the netlist, so the pump's draws of each seed are unchanged.

The steady current into the filter is added, as charge per reference cycle, to the pump's charge in the nominal bracket and in each seed's Newton step. At the middle vc the worse of the two taps is kept. The bench prints the current of every source in every case of the nominal circuit, the total of every case for each seed, and three new figures: worst_tap, worst_leak_ps (how far the counted current moved the worst case) and leak_na (the largest total of the nominal circuit).

## Fix

The preset switches are now nmos_rvt, sized to the on-resistance of the slvt devices they replace at ss. At the window top an rvt device passes about a fifteenth of the off current of an slvt device of the same on-resistance at 125 °C, and the preset barely depends on the switch resistance, because the precharge buffer's slew sets it. Per fin, with the on-resistance at VGS 0.345 V and the off current at VGS -0.12 V and VDS 0.2 V (the window's worst case):

| Device | Ron at ss (kΩ) | Ron at ss_cold_r0.8 (kΩ) | Ioff at ss (nA) | Ioff at ff_hot_r1.2 (nA) | Ron·Ioff at ss (µV) |
|---|---|---|---|---|---|
| nmos_slvt, 20 nm | 12.4 | 10.7 | 0.33 | 0.75 | 4.1 |
| nmos_lvt, 40 nm | 27.2 | 27.7 | 0.024 | 0.054 | 0.64 |
| nmos_rvt, 20 nm | 35.0 | 65.0 | 0.008 | 0.019 | 0.28 |
| nmos_rvt, 40 nm | 56.9 | 111 | 0.004 | 0.008 | 0.20 |

| Switch | Before | After |
|---|---|---|
| Npf1, into C1 | nmos_slvt, 80 fins | nmos_rvt, 240 fins (about 150 Ω at ss, 270 Ω at -40 °C) |
| Npf2, into C2 | nmos_slvt, 20 fins | nmos_rvt, 60 fins (about 600 Ω at ss) |
| Npvc, into vc | nmos_slvt, 20 fins | nmos_rvt, 20 fins (about 3 kΩ at -40 °C into the ring's gates) |
| Nlen | nmos_slvt, 80 fins | unchanged, since it is on whenever the loop is closed |

The ports of lf did not change, so no deck or level was touched.

We also tried the plan's T-switch with a guarded middle node, with an ideal guard in a scratch deck. With the guard's offset at zero only the junction currents are left, but the inner device's leak follows the offset: ±3 mV gave ±3 nA at ss and ±6.7 nA at ff_hot_r1.2 with slvt inner devices of 80 fins, and 0.2 to 0.3 and 0.5 to 0.6 nA with lvt 40 nm ones. A guard amplifier of 1.5 mV sigma needs input devices of about 800 fins, its own bias inside lf and a stable loop at every corner, and it would still leave the offset in every seed. Making vpre follow vc in the bias cell meets the same offset in the precharge buffer (about 10 mV sigma) and needs a switch from vc into the tap tree, which leaks in turn. Both are left for a later round, should the remaining nA matter.

## Results

Current into the filter by source, nominal circuit, from the spe bench's leak deck (schematic). Positive currents flow into the filter.

| Case | Source | ss before (nA) | ss after (nA) | ff_hot_r1.2 before (nA) | ff_hot_r1.2 after (nA) |
|---|---|---|---|---|---|
| low vc, tap 7 | Npf1 | +26.16 | +1.85 | +59.07 | +4.31 |
| | Npf2 | +6.56 | +0.46 | +14.89 | +1.08 |
| | Npvc | +6.56 | +0.15 | +14.89 | +0.36 |
| | Nlen | +0.06 | +0.06 | +0.06 | +0.06 |
| | ring and replica | +1.49 | +1.49 | +1.81 | +1.81 |
| | total | +40.84 | +4.02 | +90.71 | +7.62 |
| middle vc, tap 0 | total | -34.74 | -0.49 | -77.45 | -3.03 |
| middle vc, tap 7 | total | +3.83 | +1.92 | +6.65 | +2.37 |
| high vc, tap 0 | Npf1 | -27.76 | -2.05 | -61.01 | -4.59 |
| | Npf2 | -6.94 | -0.51 | -15.26 | -1.15 |
| | Npvc | -6.94 | -0.17 | -15.26 | -0.38 |
| | Nlen | +0.01 | +0.01 | +0.01 | +0.01 |
| | ring and replica | +1.79 | +1.79 | +1.98 | +1.98 |
| | total | -39.85 | -0.94 | -89.53 | -4.13 |

The switches now leak about a fifteenth as much at the hot corners, and the ring's gates, which the fix does not touch, give about half of what is left. At tt and ff the switches pass at most 0.21 and 0.38 nA after the change, against 0.34 and 0.09 nA before, and the ring's gate current of +0.5 to +1.1 nA is the largest term. At ff the rvt switches pass more than the slvt ones did, because at -40 °C the off current is mostly gate and junction current, which follows the fin count. It is a few hundredths of a picosecond.

The spe bench after the change, 20 seeds at icode 6 and 21, three vc and the leak counted (signoff sim at each corner at 6bbc3d4, schematic, beside other work on the machine). A second run at ss at 40fd47c, whose seeds start their leak decks from the nominal node voltages, gave the same figures and 496 s of CPU. The last column is the pump alone in the datasheet.

| Corner | worst_ps | at icode, seed, vc (V), tap | worst_leak_ps | leak_na | cpu_s | Pump alone, 000b6ba (ps) |
|---|---|---|---|---|---|---|
| tt | 9.659 | 21, 14, 0.155, 7 | +0.093 | +1.02 | 655 | 9.661 |
| ss | 10.72 | 21, 4, 0.320, 0 | -0.095 | +4.02 | 543 | 10.66 |
| ff | 8.165 | 21, 14, 0.190, 7 | +0.044 | +0.59 | 638 | 8.209 |
| ss_wire2x | 13.35 | 21, 4, 0.320, 0 | -0.096 | +4.02 | 602 | 12.94 |
| ss, slvt switches | 18.09 | 6, 14, 0.320, 0 | -9.17 | +40.8 | 635 | |

The seeds' single-cycle runs are now centred on the nominal errors with the leak counted, so a seed's Newton step starts a few tenths of a picosecond from where it used to, which moves the pump's own part by up to 0.3 ps (ss_wire2x). The 21 leak decks of a corner took 16 s of CPU at ss and ss_wire2x and 40 s at ff.

The precharge is unchanged. The model bench's preset run (bias and lf cells with the ring's vc gates as load, tap 2 to tap 6) was run alone with each lf and fitted as the model bench fits it (schematic):

| Corner | Slew, slvt / rvt (V/µs) | Natural frequency (MHz) | Damping | vctl within 1 mV of vpre (ns) |
|---|---|---|---|---|
| tt | 2.609 / 2.625 | 10.99 / 11.02 | 0.373 / 0.365 | 125.1 / 124.7 |
| ss | 1.733 / 1.741 | 7.09 / 7.19 | 0.413 / 0.395 | 196.8 / 197.0 |
| ff | 3.851 / 3.872 | 17.53 / 17.51 | 0.348 / 0.345 | 78.8 / 78.8 |
| ss_cold_r0.8 | 3.846 / 3.900 | 16.15 / 15.95 | 0.392 / 0.406 | 83.9 / 83.8 |

The bias bench's precharge run (benches/bias_check.py, tap 2 to tap 6, then the loop closed with no pump current) was run alone with each lf. The larger rvt gates inject more charge when pre_fil and pre_vc fall, but the step is still far below a millivolt:

| Figure | ss, slvt | ss, rvt | ff_hot_r1.2, slvt | ff_hot_r1.2, rvt |
|---|---|---|---|---|
| filter precharge to 1 mV (ns) | 197.7 | 196.1 | 182.9 | 182.5 |
| vc step when the loop closes (mV) | +0.010 | -0.040 | +0.004 | -0.055 |
| vc drift over the next 100 ns (mV) | -0.009 | -0.008 | -0.010 | -0.009 |

In a scratch copy with Npf1 put back to nmos_slvt of 80 fins, the spe bench at ss gave worst_ps 14.69 ps (against 10.72), worst_leak_ps -5.79 ps (against -0.095) and leak_na +28.3 nA (against +4.02), with Npf1 at +26.16 nA at the low vc and tap 7 (against +1.85).

The figures at the four crossings are in the note on the crossings. The worst of them is 12.19 ps at ss_cold_r0.8, and at ff_hot_r1.2 the leak moves the worst case by 0.32 ps.

## Not covered

- The loop and model benches and `make crossings-bias` were not rerun with the rvt switches. The model bench's preset run and the bias bench's precharge run were run alone (tables above).
- make crossings-pump still judges the pump's nominal error alone, as its script says.
- The ring's gate load is held static. A running ring moves its load devices' drains across the swing, which we take to average out between the two held levels.
- The pump's own off current flows through its ammeter and was always counted. The ideal wiring capacitors carry no current in an operating point.
