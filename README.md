# saiga-ring

saiga-ring is a 4 GHz integer-N charge-pump PLL IP for the forwarded clock of a die-to-die link. It multiplies a 250 MHz reference by N = 14 to 18 (3.5 to 4.5 GHz, 4.0 GHz at N = 16) on the ASAP7 FinFET models at 0.7 V ±5% from -40 to 125 °C. The oscillator is a five-stage differential ring whose swing is held at a constant 175 mV by a replica-biased tail and VDD-referenced PMOS triode loads, after the ring of Miyazaki, Hashimoto and Onodera ("A Performance Prediction of Clock Generation PLLs: A Ring Oscillator Based PLL and an LC Oscillator Based PLL", IEICE Transactions on Electronics, 2005). Every analog block is hand-written transistor SPICE, sized from the gm/ID and delay tables in sizing/. The ring's bias nodes vfix and vsw reach the ring through a 30 kHz low-pass to VDD (cell bias_lpf), which keeps the bias cell's noise out of the loop's band, and the controller closes its bypass while the loop starts.

```
 ref ──────►┌─────┐ up/dn ┌──────┐ vctl ┌──────┐ vc  ┌──────────────┐ ring ┌───────┐    ┌────────┐ ck_out
            │ pfd ├──────►│  cp  ├─────►│  lf  ├────►│ ring_stage×5 │─────►│ de2se ├───►│ outbuf ├──────► forwarding
   ┌───────►└──┬──┘       └──▲───┘      └──▲───┘     │ band_bank×5  │      └───────┘    └───┬────┘         driver
   │ div_clk   │lead/lag     │ib, icode   │vpre      │ replica, lpf │                        │
   │           │             │            │          └──▲──vsw, vfix┘                        │
   │           │        ┌────┴────────────┴─────────────┴──┐                                 │
   │           │        │ bias: Iu, vsw, vfix, vpre taps   │                                 │
   │           │        └────▲─────────────────────────────┘                                 │
   │           ▼             │ icode, irange, psel, pre_vc, pre_fil, loop_en, band           │
   │      ┌──────────────────┴─────────────────────┐                                         │
   │      │ saiga_ctl (ref_clk): mode, search,     │◄── register bus                         │
   │      │ trim, preset, lock detect, registers   │──► lock                                 │
   │      └──────────────────▲─────────────────────┘                                         │
   │                         │ div_clk, ndiv[5:0], div_rst                                   │
   └─────────────────────────┴──── divider: five div23 cells, N = 8..63 ◄────────────────────┘
```

## Results

Figures from `signoff run` in .ci/run on a clean clone of 4a9b657 (8 cores, alone on the machine), unless a row names another run. Its spec check was OPEN with 30 of 33 items passed, the 3 open ones being the rows of the fractional mode in signoff/pending, and faults passed 5 of 5. Every block is transistor-level (schematic) in ngspice with estimated wire loads. No analog block is drawn, so ss_wire2x (ss with every wire load doubled) stands in for layout. Figures marked "model" come from the phase-domain model in model/, whose parameters are block simulations that the same bench made at the same corner. Random jitter is an estimate from simulated sensitivities (the impulse sensitivity function) and device noise (.noise), because ngspice devices are silent in transient. "Worst" is the worst of tt, ss, ff and ss_wire2x unless the row names fewer corners. The datasheet (doc/datasheet.md) gives every row at every corner with its margin, and doc/margins.md the margins at ss and ss_wire2x.

| Row | Limit | Worst figure | Corner | Run |
|---|---|---|---|---|
| range_low (osc.low_ghz) | ≤ 3.5 GHz | 3.38 GHz | ff | osc bench |
| range_high (osc.high_ghz) | ≥ 4.5 GHz | 5.62 GHz | ss_wire2x | osc bench |
| band_overlap (osc.overlap_pct) | ≥ 20% | 46.9% | ss | osc bench |
| pushing (push.pushing_pct) | ≤ 0.2 %/% | 0.024 %/% | ff | push bench |
| static_phase_error (spe.worst_ps) | ≤ 20 ps | 14.6 ps | ss_wire2x | spe bench, 20 seeds at icode 6 and 21 and at icode 28 with irange high, every current into the filter and vc counted (the switches' leak at most 0.1 ps) |
| bandwidth_low (model.bw_min_mhz) | ≥ 6 MHz | 7.38 MHz | ss_wire2x | model bench, model after trim, N = 14 to 18 |
| bandwidth_high (model.bw_max_mhz) | ≤ 12 MHz | 9.58 MHz | tt | the same |
| phase_margin (model.pm_min_deg) | ≥ 45° | 50.8° | ss | the same |
| det_jitter (model.dj_pp_ps) | ≤ 10 ps | 5.42 ps | ss | model bench, pushing from its static runs and a 50 MHz ripple run with the band switches' nodes settled |
| rand_jitter (model.rj_ps) | ≤ 4 ps at ss | 3.52 ps | ss_wire2x | model bench, estimate, 10 kHz to 100 MHz, every node that sets the ring counted (3.47 ps at ss) |
| lock_tt (loop.settle_err_ps) | ≤ 20 ps | 15.0 ps | tt | loop bench, settling run |
| lock (loop.settle_err_ps) | ≤ 20 ps | 17.4 ps | ss_wire2x | loop bench, settling run (15.0 at tt, 14.6 at ss, 10.0 at ff) |
| cycle_count (loop.cycles_count_err) | 0 | 0 | every corner | loop bench, transistor run and divider check |
| power (loop.cycles_power_mw) | ≤ 20 mW | 9.36 mW | tt | loop bench, transistor run (target 12 mW met) |
| ref_spur, stretch (loop.cycles_spur_dbc) | ≤ -35 dBc | -60.8 dBc | ff | loop bench, transistor run, eight reference cycles (-60.9 at ss, -61.5 at ss_wire2x) |
| model_agreement (loop.cycles_model_err_pct) | ≤ 20% | 7.1% (3.0 at tt, 0.62 at ss, 0.61 at ss_wire2x) | ff | loop bench, transistor run started with the band switches' nodes settled, against the cycle model |
| lock_time (model.lock_us) | ≤ 2 µs | 1.75 µs (1.63 at tt, 1.75 at ss, 1.62 at ff) | ss_wire2x | model bench, the controller's RTL closed around the model with the bias bypass's measured step and drift, every N at four divider phases (target 1.5 µs missed) |
| lock_detect (loop.settle_lock) | ≥ 1 | 1 | every corner | loop bench, settling run with the controller's RTL co-simulated (Verilator) |
| lock_window_low (spe.window_min_ps) | ≥ 40 ps | 51.3 ps | ff | spe bench, one PFD loaded by the pump, div stepped against ref to 1.25 ps: the least skew that set lead or lag |
| lock_window_high (spe.window_max_ps) | ≤ 100 ps | 80.0 ps | ss_wire2x | the same, the largest skew that left a flag clear |
| logic_bench (logic.failures) | 0 | 0 of 91 cases | one run | logic bench, RTL in Icarus around the model with every corner's parameters and lead and lag threshold, bias_byp checked in every case, the reference stopped after lock and in mid-search |
| logic_reset (logic.reset_unknowns) | 0 | 0 | one run | logic bench, reset test in Icarus |
| setup_slack (flow.setup_slack_ps) | ≥ 0 ps | 254.0 ps | slow | flow bench, routed controller with the reference watchdog, slow and fast Liberty corners with a 5% derate |
| hold_slack (flow.hold_slack_ps) | ≥ 0 ps | 17.9 ps | fast | the same |
| route_clean (flow.violations) | 0 | 0 | one run | the same, routing DRC errors plus max-slew and max-capacitance violations |
| ref100_bandwidth_low (model.ref100_bw_min_mhz) | ≥ 5 MHz | 6.77 MHz (7.49 at tt, 8.06 at ff, 7.06 at ss_wire2x) | ss | model bench, model after the mode's trim, N = 35 to 45, pump measured with irange high |
| ref100_bandwidth_high (model.ref100_bw_max_mhz) | ≤ 12 MHz | 10.22 MHz | ff | the same |
| ref100_phase_margin (model.ref100_pm_min_deg) | ≥ 45° | 45.95° (48.0 at tt, 47.3 at ss, 47.5 at ss_wire2x) | ff | the same, with 5 ns of sampling delay |
| ref100_rand_jitter (model.ref100_rj_ps) | ≤ 4 ps at ss | 3.93 ps (3.86 at ss_wire2x) | ss | model bench, estimate, every source of rj_ps with the pump's noise measured with irange high and the reference at -150 dBc/Hz taken up by N² |
| ref100_lock_time (model.ref100_lock_us) | ≤ 2.5 µs | 2.34 µs (2.14 at tt, 2.13 at ff) | ss, ss_wire2x | model bench, the controller's RTL closed around the model, N = 35 to 45 at four divider phases (target 2 µs missed) |
| ref100_lock (loop.ref100_settle_err_ps) | ≤ 20 ps at ss | 17.8 ps (14.5 at tt, 9.3 at ff, 18.7 at ss_wire2x from make ref100-settle on 04ea22d, design runs) | ss | loop bench, the mode's settling run at N = 35 in the clean-clone CI run of 4a9b657, transistor PFD, pump with irange high, bias and filter, fitted oscillator and divider, controller co-simulated |

The settling run has the transistor PFD, pump, bias and filter with a behavioural oscillator and divider fitted to the corner's tuning curve, because the whole loop on transistors would take hours a corner. It starts 100 ps from lock, and its phase node keeps its charge for far longer than the run. The bench also runs the cycle model from the same start and stops when the two part by more than 20 ps, a fifth of the start lag. In the clean-clone run they parted by 5.1 to 9.6 ps. With UP and DN swapped in a scratch copy of the tt deck, the error grew from 100 to 718 ps in fifteen cycles and the bench stopped. The controller's RTL runs in the same deck through Verilator and ngspice's d_cosim, started in acquire on the bench's band, pump code and tap, and drives the pump, bias and filter through ctl_buf cells. settle_lock is its lock output at the end of the run. In the clean-clone run lock rose after 24, 23, 24 and 22 cycles at tt, ss, ff and ss_wire2x. With the earlier PFD, whose window was 22 ps at ff, it rose only after 52 cycles there, because the lag flag stayed set through the undershoot. With the controller's lead input tied high (scratch copy, tt) settle_lock read 0.

Random jitter is an estimate that counts every node that sets the ring's frequency. The model bench measures the ring's sensitivity to vfix and vbn at the stages on every band that N = 14 to 18 pick, takes the bias network's noise from one .noise of the bias cell, its low-pass, the replica and five static ring stages, read out as the sensitivity-weighted sum, and adds it through the loop's error transfer beside the ring's own noise (ISF and .noise), the pump (slow part with the square of the duty, fast part with the duty), the filter resistor and the reference. Until this round the ring's noise deck held vfix, vsw and vbn with ideal sources, so the largest source was left out and the 3.91 ps reported at ss was untrue (design note "Bias nodes held ideal in the noise estimate"). Counted, the bias cell's noise alone gives 12.5 ps at ss without the low-pass (scratch copy of the bias noise deck, model bench at ss). With the 30 kHz low-pass and a quieter replica amplifier, rj_ps is 3.47 ps at ss and 3.52 ps at ss_wire2x (clean-clone CI run of 2d5b995, within 0.02 ps of the runs of 000b6ba and c694c96), of which the ring gives about 3.2 ps, the replica 0.6 to 0.7, the bias cell and low-pass 0.25, the pump 0.4 to 0.55 and the filter resistor 0.9. The sensitivities come from offsets held 3.5 ring cycles, which read vbn's low by up to a third against a 25 ns hold, and scaled by hand with the slower figure rj at ss would be about 3.6 ps. The plot doc/phase_noise_ss.png shows each source at ss, the bias network as its own curve.

The 100 MHz reference mode's rows come from the clean-clone CI run of 4a9b657, whose model bench gave the same figures as the design runs of 2644f65 (tt, ff, ss_wire2x) and 1fa2856 (ss). The mode uses the same ring, bands and filter. Writing 1 to the mode register selects it, loads N = 40 and restarts the sequence, and ndiv then accepts 35 to 45. The pump's range bit (irange) doubles its unit, and the controller counts with the divider at 16 over 16 and 32 reference cycles and sets 8 + icode = (677/64)·N/delta, which aims at 0.92 of the integer mode's loop gain (design review R24). Its fixed waits are set in time (R25). After trim the loop gain spans the bandwidths above, and the least phase margin, 45.95° at ff, is the thinnest margin of the mode. The lock time is over the 2 µs target at every corner.

Other figures, from the run each row names:

| Figure | tt | ss | ff | ss_wire2x | Run |
|---|---|---|---|---|---|
| Band 15 at vc high to band 0 at vc low (GHz) | 2.34 to 7.28 | 1.63 to 5.64 | 3.38 to 9.17 | 1.63 to 5.62 | osc bench, c694c96 |
| Ring power at 4 GHz, five tails (mW) | 8.54 | 5.40 | 12.3 | 5.42 | osc bench, c694c96 |
| Ring power at 3.5 GHz (mW) | 8.32 | 5.69 | 11.0 | 5.70 | osc bench, c694c96 |
| Band and icode the trim picks at N = 16 | 7, 12 | 2, 17 | 13, 8 | 2, 15 | loop bench, c694c96 |
| Kv at the lock point (GHz/V) | 4.56 | 3.89 | 5.80 | 3.88 | loop bench, c694c96 |
| Icp up and down, charge of one 100 ps pulse (µA) | 29.4, 29.3 | 31.5, 31.3 | 30.3, 30.3 | 28.9, 28.8 | loop bench, c694c96 |
| Product filter at the corner: C1, R | 27.4 pF, 3.93 kΩ | 30.1 pF, 4.72 kΩ | 24.7 pF, 3.14 kΩ | 30.1 pF, 4.72 kΩ | lf cell |
| Closed-loop f-3dB at N = 16 (MHz) | 8.15 | 8.60 | 8.83 | 7.95 | loop bench, model's loop, c694c96 |
| Loop power, transistor run (mW) | 9.36 | 6.02 | 12.9 | 6.05 | loop bench, c694c96 |
| PFD lock window, lead and lag set at (ps) | 56.3, 60.0 | 71.3, 72.5 | 51.3, 51.3 | 81.3, 80.0 | spe bench, c694c96 |
| Loop bench CPU (core-minutes) | 15.7 | 15.9 | 24.6 | 13.8 | loop bench, 2d5b995 |

The stretch rows print and gate nothing. pushing_target (0.1 %/%) and phase_margin_target (50°) are met. det_jitter_target (5 ps) is now missed at ss (5.42 ps) and ss_wire2x (5.41 ps): the model bench's pushing under the 50 MHz ripple rose from 0.097 to 0.11 %/% at ss once the ring's bias nodes followed VDD through the low-pass's capacitors, while the bias cell's own vfix ripples by 0.4 to 1.2% of VDD - vfix at 50 MHz (`make bias-lpf`). We have not traced which term that ripple used to cancel. rand_jitter_stretch (3 ps) and lock_time_target are not met.

What is not met or not built is listed in signoff/pending, which .ci/run prints. CI is over the 200 core-minutes of its budget (ci-budget). The clean-clone run of 4a9b657, alone on this 8-core machine, took 309 core-minutes and 80 minutes of wall time: the loop bench 121.6 (40.3 of it at ff), the model bench 52.5, spe 39.4, the flow 22.4, osc 15.8, push 6.1 and logic 2.3, and the fault reruns 43.8, of which the model bench's two took 34.2. The osc and push benches, unchanged since the run of 2d5b995 (178 core-minutes), took 1.46 and 1.22 times as long, so this machine runs the same decks about a third slower than that one, and the 100 MHz reference mode added the rest: the five-cell divider in every whole-loop deck and in the divider check, the mode's settling run at ss, the doubled range in the spe bench, its pump runs and lock cases in the model bench and the range bit's fault. make test prints that table by bench and corner at the end of every run, and the design note "CI over its CPU budget" has the cuts made and tried. The settling run starts the controller in acquire on preset codes, and no run yet calibrates at one supply and holds lock at the other (supply-step-lock). The blocks pass at four crossings of process, temperature, supply and passive spread (design note "Crossings"), but the loop and model benches have not been run there (crossings-loop).

`signoff run signoff/saiga.toml --release` was run once, on a clean clone of e9aee88, and its last line was SIGNOFF PASS. That run's rand_jitter left out the bias network, so its pass does not stand. The lock has since gained rows for the lock detector's window, which are now met, and for the 100 MHz and fractional modes. The 100 MHz mode's rows are met, and the fractional mode's are not built and stand in signoff/pending, so no release can be cut now.

Five faults are planted as patches that signoff applies to a copy and reruns (the circuit faults at every corner). Each is caught by its row's figure, not by a crash:

| Fault | Slip | Row | Faulted figure |
|---|---|---|---|
| cp_equaliser_inputs_swapped | the pump equaliser's inputs swapped | static_phase_error | 104.5, 146.6, 84.0 and 183.7 ps at tt, ss, ff and ss_wire2x in the nominal circuit, so the seeds and the lock window search are not run (clean 8.1 to 14.6 ps, 4a9b657) |
| replica_load_gate_on_vss | the replica's fixed load gate tied to vss, so the swing follows VDD | det_jitter | 21.3, 12.0, 18.1 and 13.0 ps at tt, ss, ff and ss_wire2x (4a9b657), a floor from the static pushing alone, so the ripple, offset, noise, preset and lock-time runs are not made (clean 1.5 to 5.4 ps) |
| search_keeps_wrong_bit | the band search's count compare reversed in the controller | logic_bench | 91 failed cases of 91 (clean 0, 4a9b657) |
| div_clk_period_in_ns | div_clk's period written as 1.6 in the controller's ps SDC | setup_slack | -619.1 ps after the floorplan (4a9b657), so the block is not placed or routed (clean 254.0 ps routed) |
| cp_range_bit_tied_low | the pump's range decoder tied low, so irange never doubles the unit | ref100_bandwidth_low | 3.96, 3.60, 4.35 and 3.74 MHz at tt, ss, ff and ss_wire2x (clean-clone CI run of 4a9b657; clean 7.50, 6.77, 8.06 and 7.06), the bench stopping after the tuning and the doubled-range pump |

## Using the IP

The analog part is the subcircuit `saiga_analog` in levels/saiga_analog.sp, built from the leaf cells in cells/ (one block a file) and the levels vco and divider. The controller `saiga_ctl` in rtl/saiga_ctl.sv drives its control pins, and benches drive them through ctl_buf cells that stand for the controller's standard-cell outputs. The design note "Controller" gives its ports, sequence and special cases.

| Pin | Direction | Function |
|---|---|---|
| ref | in | 250 MHz reference, or 100 MHz in the 100 MHz reference mode |
| ck_out | out | 3.5 to 4.5 GHz clock to the forwarding driver (24 fins a side plus 10 fF) |
| div_clk | out | divided clock to the controller |
| lead, lag | out | PFD flags for lock detection, set for a phase error above 50 to 51 ps at ff, 56 to 60 ps at tt, 71 to 72 ps at ss and 79 to 81 ps at ss_wire2x (spe bench, PFD loaded by the pump) |
| vc | inout | control voltage, window VDD - 0.545 V to VDD - 0.345 V |
| b0..b3 | in | band code, 0 fastest (all bank capacitors off), 15 slowest |
| icode0..icode4 | in | pump current, Icp = (8 + icode)·Iu·(1 + irange) with Iu = 1.5 µA at tt, picked by the trim rule below |
| irange | in | pump range, high in the 100 MHz reference mode to double the current of each unit, low in the integer mode |
| ndiv0..ndiv5 | in | division ratio N, binary, 8 to 63 (14 to 18 in the integer mode, 35 to 45 in the 100 MHz reference mode and 16 while it counts), loaded three input periods before each output edge for the next period |
| div_rst | in | holds the divider while nothing is counted |
| psel0..psel2 | in | preset tap, 0 at the window's low end, 7 at its high end |
| pre_vc, pre_fil, loop_en | in | drive vc from the tap, precharge the filter from the tap, close the loop |
| bias_byp | in | closes the bypass of the ring bias low-pass (high in reset and in the controller's start state) |
| vdd, vss | supply | 0.665 to 0.735 V |

Note that frequency rises as vc falls, and an UP pulse pulls vc down. The bias cell needs about 0.9 µs after power-up before vsw and vfix settle, so the controller should leave reset after that. The ring's copies of vfix and vsw pass the bias_lpf cell (53 kΩ and 100 pF on vfix, 2.65 MΩ and 2 pF on vsw, both about 30 kHz at tt). While bias_byp is high a follower drives the filtered vfix and a switch shorts the vsw resistor, so both settle with the bias cell. The controller holds bias_byp high in reset and in its start state and releases it when the band search begins. The gate leakage of the ring's loads and capacitors (15 to 56 nA) then lifts the filtered vfix by up to 3.6 mV over the filter's 5 µs, and with the follower's offset the ring moves by -3 to -36 MHz after the search (`make bias-lpf`, design note "Ring bias low-pass"). The lock-time cases of the model bench carry that as a frequency drift measured at their corner. The pump's mirror gates sit behind a 2 MHz filter, so a change of icode takes about 250 ns to settle. The controller sets icode 36 ns before it closes the loop, and the effect of that on acquisition has not been simulated (icode-settle in the pending list).

The loop filter is the product's own, in the lf cell: C1 = 27.4 pF, C2 = 2.74 pF and R = 3.93 kΩ, sized once at tt and N = 16 for Icp = 30 µA and Kv = 4.6 GHz/V, and spread at the corners only by the resistor and capacitor tolerances. The trim keeps Icp·Kv/N near that design point. The controller counts divider cycles over 64 reference cycles with vc driven to tap 0 and to tap 7 on the chosen band, and takes delta as the difference of the two counts. It then sets 8 + icode = 294/delta, rounded half up, which model/trim.py and the benches use too. The codes that rule can pick run from 7 to 21. In the 100 MHz reference mode the counts run with the divider at 16 over 16 and 32 reference cycles, delta no longer carries 1/N, and the rule becomes 8 + icode = 677·N/(64·delta), rounded half up, with the pump's unit doubled by irange (design note "Controller").

The controller runs on ref_clk. After reset it starts the loop on band 8 with the filter at the middle tap and the bias low-pass bypassed, searches the band over four bits with 32-cycle counts and keeps the nearer of the two bands that bracket the target, trims icode from 64-cycle counts at tap 0 and tap 7, presets the filter to the tap nearest the lock point and closes the loop. Lock is asserted after 16 cycles with neither lead nor lag, and 4 flagged cycles in 32 clear it. A target outside the band at either end of the code sets cal_fail, and the loop is then closed on the end band. A watchdog on div_clk, which keeps running on the free-running ring, clears lock and holds the controller in its start state when no reference edge has come for 64 div_clk cycles. The filter and vc then sit on the middle tap, loss_of_lock and reference_lost are set, and the sequence restarts when the reference returns, with ndiv kept.

| Addr | Register | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | control | 0 start, 1 relock, 2 auto_relock, 3 manual_band | R/W, bits 0 and 1 read 0 | 0 |
| 1 | ndiv | 5:0 N, 14 to 18 accepted in the integer mode and 35 to 45 in the 100 MHz mode, any other value refused and bad_write set | R/W, a valid write restarts the sequence | 16 |
| 2 | band | 3:0 | reads the band in use, a write sets the manual band | 8 |
| 3 | icode | 4:0 | R | 12 |
| 4 | status | 0 lock, 1 loss_of_lock, 2 cal_fail, 3 bad_write, 6:4 state, 7 reference_lost | R, writing 1 to bit 1, 3 or 7 clears it | 0 |
| 5 | kv_count | 7:0 delta of the last trim | R | 0 |
| 6 | search_count | 7:0 last search count | R | 0 |
| 7 | version | 7:0 | R | 8'h04 |
| 8 | mode | 0 ref100 (100 MHz reference), 1 fractional (not built: a write with bit 1 set is refused, bad_write set and nothing changed) | R/W, a valid write loads the mode's default ratio into ndiv (16, or 40 with ref100) and restarts the sequence | 0 |
| 9 to 15 | none | | read 0 | |

## Set-up and commands

The project needs these tools on the machine: ngspice 45 with OSDI and its vlnggen script, the ASAP7 models under $PDK_ROOT, GNU make, Python 3 with venv, Icarus Verilog and Verilator 5 for the controller's benches, and `signoff`, the project's sign-off command. .ci/run installs Icarus and Verilator from the distribution where they are missing. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failed item is on the pending list, which is printed at the end of every test run.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | The main job: the loop bench at the typical corner (band search, trim, tuning fit, settling run, transistor run, divider check), which prints its figures and writes the lock-transient plot to build/lock_tt.png. signoff sim reports the rows that wait for the controller as unmeasured, so its status is not the job's, but the job fails when the bench does not run through |
| `make test` | Builds the sizing tables, runs the unit tests, then `signoff run` on each configuration in signoff/, prints signoff/pending and prints a table of each bench's core-minutes at each corner, with the faults' reruns (every bench prints its own CPU time at exit, and the table fails when a bench's line is missing). CI runs this through .ci/run, which also prints its wall time, CPU time and core count. signoff runs half as many jobs as there are cores (two at the least), because the loop and model benches run two decks at once |

Both create a Python environment in .venv from requirements.txt. While designing, one bench at one corner is run with `signoff sim signoff/saiga.toml BENCH --corner tt`. More targets make recorded runs outside CI. `make noise-plot` runs the model bench at ss and copies its plot of phase noise by source to doc/phase_noise_ss.png. `make crossings` runs each block's bench at four crossings of process, temperature, supply and passive spread that the signoff corners do not pair (slow and cold, slow and hot with resistors low, fast and hot at 0.665 V, fast and cold with resistors high), and `make crossings-spe` runs the whole spe bench with its seeds there. `make crossings-leadlag` measures the PFD's lead and lag threshold at the signoff corners and the crossings (design note "PFD lead and lag threshold over corners"). The results, failures included, are in the design note "Crossings". `make sdm-synth` maps the modulator to the ASAP7 cells with Yosys and times the netlist in OpenSTA (no place and route). `make bias-lpf` checks the ring bias low-pass (its drops, poles, bypass, the step when the bypass opens and a supply step) at the signoff corners and the crossings, and records them in the design note "Ring bias low-pass".

## Benches

Every bench is a command bench in benches/ that includes the corner header and the cells from signoff, writes only in its own run folder and prints its figures. Each runs at tt, ss, ff and ss_wire2x (ss with every wire load doubled, in place of a drawn layout), except the logic bench, which runs once.

| Bench | Blocks on transistors | Figures |
|---|---|---|
| osc | ring, replica, band banks, bias, bias low-pass, de2se, outbuf, ctl_buf, forwarding-driver load | low_ghz, high_ghz, overlap_pct, Kv, ring power, each band's two ends |
| push | the same | pushing_pct at 4.0 GHz for VDD ±1% with vc held relative to VDD |
| spe | PFD, pump, bias, filter and ctl_buf for each of six cases (icode 6 and 21, three vc), with 20 fixed seeds of threshold mismatch in the PFD, pump and filter switches; every current into the filter and vc (pump, filter switches with vpre at the tap farthest from vc, the ring's and replica's gates) counted; one PFD loaded by the pump stepped across skews for the lead and lag threshold | worst_ps over codes, seeds and vc, window_min_ps and window_max_ps |
| model | every block, measured one at a time | bw_min_mhz, bw_max_mhz, pm_min_deg, rj_ps, dj_pp_ps from the phase-domain model, and lock_us from the controller's RTL closed around it |
| loop | every block, with the controller's RTL co-simulated (Verilator) in the settling runs: the integer mode's at every corner and the 100 MHz mode's at ss (`make ref100-settle` runs it alone at tt, ff and ss_wire2x) | settle_err_ps, settle_lock, cycles_count_err, cycles_model_err_pct, cycles_power_mw, cycles_spur_dbc, ref100_settle_err_ps |
| logic | none: the controller's RTL in Icarus, closed around the loop model with each corner's parameters (cocotb), and its reset test | failures, reset_unknowns, once |
| flow | none: the controller through the kit's stock OpenROAD flow (flow/run.sh) to a routed block, timed at the slow and fast Liberty corners with a 5% derate | setup_slack_ps, hold_slack_ps, violations, once |

The model bench measures frequency against band code at both ends of the window (codes 0, 1, 2, 4, 8 and 15, the rest from the bit weights with 1/f linear in the bank capacitance), the local Kv on the bands that N = 14 to 18 pick, the pump's charge per 100 ps UP-only and DN-only pulse, the filter from its AC impedance, static pushing and pushing under a 10 mV peak-to-peak 50 MHz ripple, the impulse sensitivity function from 20 charge kicks in one transient, the node noise from .noise at eight points of the cycle, the ring's open sensitivity to vfix and vbn on each band that N = 14 to 18 pick (±20 mV offset segments at the stages after each band's tuning segment), the bias network's noise at each N's lock point (one .noise of the bias cell, the low-pass, the replica and five static ring stages, read out as the sensitivity-weighted sum of vfixf and vbn and split by device into the bias cell with its low-pass and the replica), the pump's noise split by device into a slow part behind the sink's gate filter (entering with the square of the duty) and a fast part (entering with the duty), and the step and drift of the ring's frequency when the bias bypass opens. The model then runs the band search and the trim for every N, with both phase outcomes of each count, and gives the bandwidth, phase margin, random jitter (10 kHz to 100 MHz, every source through its own transfer, printed by source at every N) and deterministic jitter. The ring's phase noise from the ISF is printed beside the ring equation of the ring-versus-LC study (Section 2.2.2, Eq. 3) at the same power and swing. Last, the bench measures how fast the bias cell's precharge path charges the filter, and closes the controller's RTL (Icarus, cocotb) around the loop model with this corner's measured parameters, from reset release to lock for every N at four start phases of the divider. lock_us is the worst of those lock times.

The loop bench searches the band as the controller will, picks icode by the trim rule, fits f(vc) near 4.0 GHz on that band and measures the pump's charge per pulse. The settling run and its comparison with the cycle model are described under Results. The transistor run has every block on transistors, starts in lock and runs twelve reference cycles: two to measure the ring's offset from the fitted f(vc), then a 30 ps reference step and ten cycles, which the cycle model predicts from the same start for cycles_model_err_pct. The nodes between the band capacitors and their open switches are pumped up by the ring's swing over hundreds of nanoseconds and slow the ring by about 1.3 MHz (tt) as they rise, so the alignment and transistor runs start with them at the levels where they settle, found from a deck of band banks under the ring's fitted waveform. The model holds the ring's offset from the fit over the last free cycle, and the pump's net charge at zero error is taken from the free cycles. The divider check runs the transistor divider at N = 14 to 18 at 1.2 times the top band's highest frequency, one output period each, and its count error is added to cycles_count_err. N = 16 at 4 GHz is counted over the whole transistor run.

## Files

| Folder | Contents |
|---|---|
| cells/ | leaf cells, one hand-written subcircuit a file |
| levels/ | vco, divider and saiga_analog, included by the benches |
| sizing/ | build.py, which builds the gm/ID, current-per-fin, ft, Cgg and ring-stage delay tables from ngspice sweeps, and its generated summary tables.md |
| rtl/ | the controller, saiga_ctl.sv, and the fractional mode's modulator, saiga_sdm.sv, which stands alone until the controller's fractional registers are built (design note "Fractional modulator") |
| flow/ | the controller's OpenROAD flow: run.sh, config.mk, the SDC, the per-corner report and the drawing script |
| tb/ | the controller's cocotb cases, the loop model they close around, its own check and the reset test |
| benches/ | the command benches and their measurement code |
| model/ | the phase-domain model: linear loop, band search and trim rule, cycle model, oscillator and loop noise, ripple jitter, and the modulator's bit-exact sequence and spectrum |
| tests/ | unit tests of the measurement code, cases/ (inputs written here), faults/ (planted faults) |
| signoff/ | the locked limits, the configuration saiga.toml and the pending list |
| doc/ | the datasheet, the margin table at ss and ss_wire2x (doc/margins.md, generated by doc/margins.py), the design review table, design notes (doc/notes/, one for each design failure met), plots (tuning at every corner and at tt, lock transient at tt, phase noise by source at ss, each drawn by the bench named in its title, and the routed controller drawn by flow/draw.py) |
