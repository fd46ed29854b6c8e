# saiga-ring

saiga-ring is a 4 GHz integer-N charge-pump PLL IP for the forwarded clock of a die-to-die link. It multiplies a 250 MHz reference by N = 14 to 18 (3.5 to 4.5 GHz, 4.0 GHz at N = 16) on the ASAP7 FinFET models at 0.7 V ±5% from -40 to 125 °C. The oscillator is a five-stage differential ring whose swing is held at a constant 175 mV by a replica-biased tail and VDD-referenced PMOS triode loads, after the ring of Miyazaki, Hashimoto and Onodera ("A Performance Prediction of Clock Generation PLLs: A Ring Oscillator Based PLL and an LC Oscillator Based PLL", IEICE Transactions on Electronics, 2005). Every analog block is hand-written transistor SPICE, sized from the gm/ID and delay tables in sizing/.

```
 ref_clk ──►┌─────┐ up/dn ┌──────┐ vctl ┌──────┐ vc  ┌──────────────┐ ring ┌───────┐    ┌────────┐ ck_out
            │ pfd ├──────►│  cp  ├─────►│  lf  ├────►│ ring_stage×5 │─────►│ de2se ├───►│ outbuf ├──────► forwarding
   ┌───────►└──┬──┘       └──▲───┘      └──▲───┘     │ band_bank×5  │      └───────┘    └───┬────┘         driver
   │ div_clk   │lead/lag     │ib, icode   │vpre      │ replica      │                        │
   │           ▼             │            │          └──▲──vsw, vfix┘                        │
   │      controller    ┌────┴────────────┴─────────────┴──┐                                 │
   │   (not built yet)  │ bias: Iu, vsw, vfix, vpre taps   │                                 │
   │                    └──────────────────────────────────┘                                 │
   └──────────────────────────── divider: four div23 cells, N = 14..18 ◄─────────────────────┘
```

## Results

Figures from `signoff run` in .ci/run on a clean clone. Every figure is from transistor-level (schematic) simulation in ngspice with estimated wire loads, except where the run is named as using a behavioural block. No block is drawn yet, so ss_wire2x (ss with every wire load doubled) stands in for layout. "Worst" is the worst of tt, ss, ff and ss_wire2x unless the row names fewer corners.

| Row | Limit | Worst figure | Corner | Run |
|---|---|---|---|---|
| range_low (osc.low_ghz) | ≤ 3.5 GHz | 3.40 GHz | ff | osc bench, transistors |
| range_high (osc.high_ghz) | ≥ 4.5 GHz | 5.66 GHz | ss_wire2x | osc bench, transistors |
| band_overlap (osc.overlap_pct) | ≥ 20% | 46.3% | ss | osc bench, transistors |
| pushing (push.pushing_pct) | ≤ 0.2 %/% | 0.017 %/% | tt | push bench, transistors |
| static_phase_error (spe.worst_ps) | ≤ 20 ps | 10.9 ps | ss_wire2x | spe bench, transistors, 20 seeds |
| lock_tt (loop.settle_err_ps) | ≤ 20 ps | 0.26 ps | tt | loop bench, settling run: transistor PFD, pump, bias and filter, behavioural oscillator and divider fitted to the corner |
| lock (loop.settle_err_ps) | ≤ 20 ps | 0.26 ps at tt, 0.07 ps at ss, no value at ff and ss_wire2x (pending) | tt, ss | the same |
| cycle_count (loop.cycles_count_err) | 0 | 0 at tt and ss, no value at ff and ss_wire2x (pending) | tt, ss | loop bench, transistor run and transistor divider check |
| power (loop.cycles_power_mw) | ≤ 20 mW | 9.20 mW | tt | loop bench, transistor run (target 12 mW met) |
| ref_spur, stretch (loop.cycles_spur_dbc) | ≤ -35 dBc | -57.4 dBc | ss | loop bench, transistor run, a short-run estimate over eight reference cycles |
| bandwidth, phase margin, lock time, jitter | | not built | | model bench (pending) |
| lock_detect, model_agreement | | not built | | need the controller and the model (pending) |
| logic and flow rows | | not built | | controller not written yet (pending) |

Other figures from the same runs:

| Figure | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|
| Band 15 at vc high to band 0 at vc low (GHz) | 2.37 to 7.34 | 1.65 to 5.68 | 3.40 to 9.19 | 1.65 to 5.66 |
| Ring power at 4 GHz, five tails (mW) | 8.47 | 5.31 | 12.2 | 5.33 |
| Kv at 4 GHz (GHz/V) | 4.60 | 3.86 | 5.43 | 3.85 |
| Static phase error with no mismatch, worst of three vc (ps) | 4.8 | 4.4 | 3.9 | 6.0 |
| Pump current at icode 9, middle of the window (µA) | 27.8 | 23.6 | 34.3 | 25.5 |
| Loop power, transistor run (mW) | 9.20 | 5.87 | | |
| Reference spur, transistor run (dBc) | -60.4 | -57.4 | | |

The stretch rows print and gate nothing. pushing_target (0.1 %/%) is met on the schematic.

What is not met or not run is listed in signoff/pending, which .ci/run prints: the phase-domain model and its rows, the controller, its bench and flow, the datasheet, three of the four planted faults, the crossing runs, and the loop bench at ff and ss_wire2x, where its runs stop before giving a figure. The loop bench takes about 25 minutes a corner in CI (its transistor run alone 18 minutes), over the 20 core-minutes that the architecture's CI budget gives it, and the osc bench about 8 minutes at ff against 6.

One planted circuit fault, tests/faults/cp_equaliser_inputs_swapped.patch, swaps the inputs of the pump's equaliser. signoff plants it in a copy of the project and reruns the static phase error row, which it must fail. In the clean-clone run the faulted spe bench found no operating point at ff and exited, which signoff does not count as a catch, so this fault stands in signoff/pending. In design runs the faulted pump gave 290 ps at tt and 379 ps at ss.

## Using the IP

The analog part is the subcircuit `saiga_analog` in levels/saiga_analog.sp, built from the leaf cells in cells/ (one block a file) and the levels vco and divider. The controller that drives its control pins is not built yet, so benches drive them through ctl_buf cells that stand for its standard-cell outputs.

| Pin | Direction | Function |
|---|---|---|
| ref | in | 250 MHz reference |
| ck_out | out | 3.5 to 4.5 GHz clock to the forwarding driver (24 fins a side plus 10 fF) |
| div_clk | out | divided clock to the controller |
| lead, lag | out | PFD flags for lock detection, set for a phase error above about 30 ps |
| vc | inout | control voltage, window VDD - 0.545 V to VDD - 0.345 V |
| b0..b3 | in | band code, 0 fastest (all bank capacitors off), 15 slowest |
| icode0..icode4 | in | pump current, Icp = (8 + icode)·Iu with Iu = 1.5 µA at tt |
| ndiv0..ndiv4 | in | division ratio, binary, 14 to 18 used |
| div_rst | in | holds the divider while nothing is counted |
| psel0..psel2 | in | preset tap, 0 at the window's low end, 7 at its high end |
| pre_vc, pre_fil, loop_en | in | drive vc from the tap, precharge the filter from the tap, close the loop |
| vdd, vss | supply | 0.665 to 0.735 V |

Note that frequency rises as vc falls, and an UP pulse pulls vc down. The bias cell needs about 0.9 µs after power-up before vsw and vfix settle, so the controller should leave reset after that.

## Set-up and commands

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 models under $PDK_ROOT, GNU make, Python 3 with venv, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failed item is on the pending list, which is printed at the end of every test run.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | The main job: the loop bench at the typical corner (tuning fit, settling run, transistor run, divider check), which prints its figures and writes the lock-transient plot to build/lock_tt.png |
| `make test` | Builds the sizing tables, runs the unit tests, then `signoff run` on each configuration in signoff/ and prints signoff/pending. CI runs this through .ci/run |

Both create a Python environment in .venv from requirements.txt. While designing, one bench at one corner is run with `signoff sim signoff/saiga.toml BENCH --corner tt`.

## Benches

Every bench is a command bench in benches/ that includes the corner header and the cells from signoff, writes only in its own run folder and prints its figures. Each runs at tt, ss, ff and ss_wire2x (ss with every wire load doubled, in place of a drawn layout).

| Bench | Blocks on transistors | Figures |
|---|---|---|
| osc | ring, replica, band banks, bias, de2se, outbuf, ctl_buf, forwarding-driver load | low_ghz, high_ghz, overlap_pct, Kv, ring power, each band's two ends |
| push | the same | pushing_pct at 4.0 GHz for VDD ±1% with vc held relative to VDD |
| spe | PFD, pump, bias, filter load, ctl_buf, with 20 fixed seeds of threshold mismatch in the PFD and pump | worst_ps over the seeds at three vc |
| loop | every block | settle_err_ps, cycles_count_err, cycles_power_mw, cycles_spur_dbc |

The loop bench first measures f(vc) and Kv near 4.0 GHz on the band a search would pick, and Icp, and sizes the filter from them (C2 = C1/10, loop arithmetic in benches/loopcalc.py). The settling run uses the transistor PFD, pump, bias and filter with a behavioural oscillator and divider fitted to that corner's tuning curve, because the whole loop on transistors would take hours a corner. It starts 100 ps from lock. The transistor run has every block on transistors, starts in lock and runs fourteen reference cycles: four to measure the free-running offset, then a 30 ps reference step and ten cycles. The divider check runs the transistor divider at N = 14 to 18 at 4 GHz and at 1.2 times the top band's highest frequency, and its count error is added to cycles_count_err.

The ring's random jitter and phase noise are not reported yet. ngspice devices are silent in transient, so these will be estimates from simulated sensitivities and device noise in the phase-domain model, which is not built yet.

## Files

| Folder | Contents |
|---|---|
| cells/ | leaf cells, one hand-written subcircuit a file |
| levels/ | vco, divider and saiga_analog, included by the benches |
| sizing/ | build.py, which builds the gm/ID, current-per-fin, ft, Cgg and ring-stage delay tables from ngspice sweeps, and its generated summary tables.md |
| benches/ | the command benches and their measurement code |
| tests/ | unit tests of the measurement code, cases/ (inputs written here), faults/ (planted faults) |
| signoff/ | the locked limits, the configuration saiga.toml and the pending list |
| doc/ | design review table, design notes (doc/notes/, one for each design failure met), plots |
