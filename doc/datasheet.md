# saiga-ring datasheet

saiga-ring is an integer-N charge-pump PLL for the forwarded clock of a die-to-die link. It multiplies a 250 MHz reference by N = 14 to 18 to give 3.5 to 4.5 GHz, 4.0 GHz at N = 16, on the ASAP7 FinFET models at 0.7 V ±5% from -40 to 125 °C. The oscillator is a five-stage differential ring with its swing held at 175 mV by a replica-biased tail and VDD-referenced PMOS triode loads, after the ring of Miyazaki, Hashimoto and Onodera ("A Performance Prediction of Clock Generation PLLs: A Ring Oscillator Based PLL and an LC Oscillator Based PLL"). A 16-band capacitor bank covers the range over corners, and a small controller on the reference clock searches the band, trims the pump current from a counted Kv, presets the filter, closes the loop and reports lock.

Every analog block is hand-written transistor SPICE on the kit's BSIM-CMG models. No analog block is drawn, so every local net carries an estimated 0.15 fF, and the ss_wire2x corner (ss with every wire load doubled) stands in for layout. The controller goes through the kit's stock OpenROAD flow to a routed block.

## Block diagram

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

## Operating conditions

| Parameter | Value |
|---|---|
| Supply (analog vdd and logic) | 0.665 to 0.735 V |
| Junction temperature | -40 to 125 °C |
| Reference | 250 MHz, square, full swing |
| Division ratio N | 14 to 18 |
| Output | 3.5 to 4.5 GHz, full swing at ck_out |
| Output load | the forwarding driver's input, taken as an inverter of 24 fins a side plus 10 fF of wire |
| Corners simulated | tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R +20%, C +10%), ff (0.735 V, -40 °C, R -20%, C -10%), ss_wire2x (ss with 0.30 fF on every local net) |

## Pins

The analog macro is the subcircuit `saiga_analog` in levels/saiga_analog.sp.

| Pin | Direction | Function |
|---|---|---|
| ref | in | 250 MHz reference, or 100 MHz in the 100 MHz reference mode |
| ck_out | out | 3.5 to 4.5 GHz clock to the forwarding driver |
| div_clk | out | divided clock to the controller |
| lead, lag | out | PFD flags for lock detection, set when the phase error exceeds the lock window |
| vc | inout | control voltage, window VDD - 0.545 V to VDD - 0.345 V |
| b0..b3 | in | band code, 0 fastest (all bank capacitors off), 15 slowest |
| icode0..icode4 | in | pump current, Icp = (8 + icode)·Iu·(1 + irange) with Iu = 1.5 µA at tt |
| irange | in | pump range, high in the 100 MHz reference mode to double the current of each unit, low in the integer mode |
| ndiv0..ndiv5 | in | division ratio, binary, 8 to 63 |
| div_rst | in | holds the divider while nothing is counted |
| psel0..psel2 | in | preset tap, 0 at the window's low end, 7 at its high end |
| pre_vc, pre_fil, loop_en | in | drive vc from the tap, precharge the filter from the tap, close the loop |
| bias_byp | in | closes the bypass of the ring bias low-pass (high in reset and in the controller's start state) |
| vdd, vss | supply | 0.665 to 0.735 V |

The controller is the module `saiga_ctl` in rtl/saiga_ctl.sv. Its outputs band, icode, ndiv, div_rst, psel, pre_vc, pre_fil and loop_en drive the macro's pins of the same names, and its inputs div_clk, lead and lag come from the macro. Its other ports are ref_clk, rst_n (active low), the register bus (reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0]) and lock. ndiv is six bits wide, and irange, high in the 100 MHz mode, doubles the pump's unit. Both drive the macro's pins of the same names (ndiv0 to ndiv5 and irange).

## Registers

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

## Operation

After reset the controller drives vc and the filter to the middle tap on band 8, and holds bias_byp high so that the ring's filtered bias nodes follow the bias cell. bias_byp falls when the search begins. It searches the band over four bits with 32-cycle counts of div_clk and keeps the nearer of the two bands that bracket the target. It then holds the filter, drives vc to tap 0 and to tap 7 and counts 64 cycles at each. The difference delta of the two counts is the band's Kv, and the pump code is set to 8 + icode = 294/delta, rounded half up, so that Icp·Kv/N stays near the filter's design point. The filter is precharged to the tap nearest the interpolated lock point and the loop is closed. Lock is asserted after 16 reference cycles with neither lead nor lag, and 4 flagged cycles in 32 clear it and set loss_of_lock. The PFD sets lead or lag when its phase error exceeds the lock window, a delay through a copy of the ring's fixed load biased from vfix, which lies between 50 and 81 ps over the corners (spe bench window search, schematic) against the 40 to 100 ps that the rows allow. A target outside the band at either end of the code sets cal_fail, and the loop is then closed on the end band.

With the mode register's ref100 bit set the controller runs from a 100 MHz reference at N = 35 to 45 (3.5 to 4.5 GHz in 100 MHz steps). It holds ndiv at 16 while it starts, searches and trims, counts over 16 and 32 reference cycles against N and 2N, and sets 8 + icode = 677·N/(64·delta), rounded half up, with irange high so that the pump's unit is doubled. N goes to the divider from the preset on. The fixed waits take the same time as in the integer mode (start 4, search wait 2, trim wait 3 and preset 4 cycles). The mode's settling run closes the loop on the transistor PFD, pump, bias and filter with the controller's RTL at ss (loop bench), and the model bench runs its bandwidth, margin, jitter and lock time at every corner.

If the reference stops, a watchdog clocked by div_clk (the ring keeps running on its band) clears lock after 64 div_clk cycles without a reference edge, plus three for its synchroniser, and holds the controller in its start state. The filter is then precharged and vc driven from the middle tap, so the pump's stuck DN current goes into the tap buffer and vc stays within about 1.2 mV of the tap (DC operating point of the bias and filter cells with 30 to 40 µA, schematic). loss_of_lock and reference_lost read 1 at once and stay set until cleared. ndiv and the control bits are kept and the divider keeps running. When the reference returns, the sequence restarts from the start state and locks again through search, trim and acquire (logic bench, 1.66 µs after the return at tt).

The ring's vfix and vsw pass the bias_lpf cell, a low-pass to VDD near 30 kHz at tt (53 kΩ and 100 pF on vfix, 2.65 MΩ and 2 pF on vsw), so the bias cell's noise stays out of the loop's band while both nodes still follow VDD above the pole. While bias_byp is high a follower drives the filtered vfix and a switch shorts the vsw resistor. Once it falls, the gate leakage of the ring's loads lifts the filtered vfix by up to 3.6 mV over about 5 µs, and with the follower's offset the ring moves by -3 to -36 MHz, which vc takes up after lock (`make bias-lpf`, schematic).

The loop filter is C1 = 27.4 pF, C2 = 2.74 pF and R = 3.93 kΩ, sized once at tt and N = 16 for Icp = 30 µA and Kv = 4.6 GHz/V, and spread at the corners only by the resistor and capacitor tolerances. Note that frequency rises as vc falls, and an UP pulse pulls vc down.

## Performance

Every row of the specification at every corner. The table was generated by doc/margins.py (`--corners`) from the recorded values of the clean-clone CI run of 4a9b657. A positive margin is met, and the least margin is over the corners that the row is judged at. "schematic" figures are transistor-level ngspice runs with estimated wire loads, "phase-domain model" figures come from the model in model/ with parameters that the same bench measured at the same corner, and rand_jitter is an estimate from the ISF and .noise because ngspice devices are silent in transient. Stretch rows gate nothing. Rows the specification sets at fewer corners have no figure at the others, and the rows of the fractional mode, which is not built, print none. doc/margins.md gives the margins at ss and ss_wire2x side by side.

| Row | Limit | tt | ss | ff | ss_wire2x | Least margin | Run |
|---|---|---|---|---|---|---|---|
| range_low | ≤ 3.5 GHz | 2.339 | 1.632 | 3.376 | 1.631 | 0.124 | osc bench, schematic |
| range_high | ≥ 4.5 GHz | 7.276 | 5.643 | 9.167 | 5.621 | 1.121 | osc bench, schematic |
| band_overlap | ≥ 20 % | 71.68 | 46.9 | 85.24 | 47.05 | 26.9 | osc bench, schematic |
| pushing | ≤ 0.2 %/% | 0.01578 | 0.003897 | 0.0235 | 0.004318 | 0.1765 | push bench, schematic |
| pushing_target (stretch) | ≤ 0.1 %/% | 0.01578 | 0.003897 | 0.0235 | 0.004318 | 0.0765 | push bench, schematic |
| static_phase_error | ≤ 20 ps | 10.24 | 12.12 | 8.148 | 14.61 | 5.39 | spe bench, schematic |
| bandwidth_low | ≥ 6 MHz | 7.509 | 7.492 | 7.78 | 7.378 | 1.378 | model bench, phase-domain model |
| bandwidth_high | ≤ 12 MHz | 9.581 | 9.339 | 9.351 | 9.079 | 2.419 | model bench, phase-domain model |
| phase_margin | ≥ 45 deg | 52.26 | 50.82 | 51.2 | 51.16 | 5.82 | model bench, phase-domain model |
| phase_margin_target (stretch) | ≥ 50 deg | 52.26 | 50.82 | 51.2 | 51.16 | 0.82 | model bench, phase-domain model |
| lock_time | ≤ 2 us | 1.634 | 1.746 | 1.626 | 1.754 | 0.246 | model bench, phase-domain model |
| lock_time_target (stretch) | ≤ 1.5 us | 1.634 | 1.746 | 1.626 | 1.754 | -0.254 | model bench, phase-domain model |
| det_jitter | ≤ 10 ps | 1.512 | 5.422 | 1.781 | 5.411 | 4.578 | model bench, phase-domain model |
| det_jitter_target (stretch) | ≤ 5 ps | 1.512 | 5.422 | 1.781 | 5.411 | -0.422 | model bench, phase-domain model |
| rand_jitter | ≤ 4 ps |  | 3.475 |  | 3.519 | 0.481 | model bench, phase-domain model |
| rand_jitter_stretch (stretch) | ≤ 3 ps |  | 3.475 |  | 3.519 | -0.519 | model bench, phase-domain model |
| lock_tt | ≤ 20 ps | 15.03 |  |  |  | 4.97 | loop bench, schematic |
| lock | ≤ 20 ps | 15.03 | 14.6 | 10.03 | 17.37 | 2.63 | loop bench, schematic |
| lock_detect | ≥ 1 | 1 | 1 | 1 | 1 | 0 | loop bench, schematic |
| cycle_count | ≤ 0 cycles | 0 | 0 | 0 | 0 | 0 | loop bench, schematic |
| model_agreement | ≤ 20 % | 3.023 | 0.6235 | 7.14 | 0.6086 | 12.86 | loop bench, schematic |
| power | ≤ 20 mW | 9.356 |  |  |  | 10.64 | loop bench, schematic |
| power_target (stretch) | ≤ 12 mW | 9.356 |  |  |  | 2.644 | loop bench, schematic |
| ref_spur (stretch) | ≤ -35 dBc |  | -60.87 |  | -61.5 | 25.87 | loop bench, schematic |
| logic_bench | ≤ 0 | 0 |  |  |  | 0 | logic bench, RTL in Icarus |
| logic_reset | ≤ 0 | 0 |  |  |  | 0 | logic bench, RTL in Icarus |
| setup_slack | ≥ 0 ps | 254 |  |  |  | 254 | flow bench, OpenROAD flow |
| hold_slack | ≥ 0 ps | 17.9 |  |  |  | 17.9 | flow bench, OpenROAD flow |
| route_clean | ≤ 0 | 0 |  |  |  | 0 | flow bench, OpenROAD flow |
| lock_window_low | ≥ 40 ps | 56.25 | 71.25 | 51.25 | 80 | 11.25 | spe bench, schematic |
| lock_window_high | ≤ 100 ps | 58.75 | 71.25 | 50 | 80 | 20 | spe bench, schematic |
| ref100_bandwidth_low | ≥ 5 MHz | 7.495 | 6.771 | 8.063 | 7.059 | 1.771 | model bench, phase-domain model |
| ref100_bandwidth_high | ≤ 12 MHz | 8.607 | 8.658 | 10.22 | 8.526 | 1.78 | model bench, phase-domain model |
| ref100_phase_margin | ≥ 45 deg | 48 | 47.31 | 45.95 | 47.51 | 0.95 | model bench, phase-domain model |
| ref100_rand_jitter | ≤ 4 ps |  | 3.933 |  | 3.861 | 0.067 | model bench, phase-domain model |
| ref100_lock_time | ≤ 2.5 us | 2.135 | 2.335 | 2.125 | 2.335 | 0.165 | model bench, phase-domain model |
| ref100_lock_time_target (stretch) | ≤ 2 us | 2.135 | 2.335 | 2.125 | 2.335 | -0.335 | model bench, phase-domain model |
| ref100_lock | ≤ 20 ps |  | 17.78 |  |  | 2.22 | loop bench, schematic |
| frac_rand_jitter | ≤ 5 ps |  | not measured |  | not measured |  | model bench, phase-domain model |
| frac_rand_jitter_target (stretch) | ≤ 4 ps |  | not measured |  | not measured |  | model bench, phase-domain model |
| frac_spur | ≤ -40 dBc | not measured | not measured | not measured | not measured |  | model bench, phase-domain model |
| frac_spur_target (stretch) | ≤ -50 dBc | not measured | not measured | not measured | not measured |  | model bench, phase-domain model |
| frac_lock | ≤ 20 ps |  | not measured |  |  |  | loop bench, schematic |

The settling run (lock, lock_tt, lock_detect) has the transistor PFD, pump, bias and filter with a behavioural oscillator and divider fitted to the corner, and the controller's RTL co-simulated. The transistor run (cycle_count, model_agreement, power, ref_spur) has every analog block on transistors for twelve reference cycles. range_low has the least margin of the gating rows, 124 MHz at ff, then ref100_rand_jitter, 0.067 ps at ss, and ref100_phase_margin, 0.95° at ff. rand_jitter has 0.48 ps of margin at ss_wire2x. The 100 MHz mode's settling run (ref100_lock) is made at ss only, and `make ref100-settle` gave 14.48, 9.317 and 18.73 ps at tt, ff and ss_wire2x on 04ea22d (design runs, design note "Settling run of the 100 MHz reference mode").

### Doubled wire loads

doc/margins.md gives every row's margin at ss and at ss_wire2x from the same run.

The rows that the specification sets at tt alone were run at ss_wire2x too where their bench runs there. In the clean-clone run of 2d5b995 the loop bench's settling run gave settle_err_ps 17.34 ps at ss_wire2x against 14.96 ps at tt (lock_tt's figure), and its transistor run 6.05 mW at ss_wire2x (the power row's figure is 9.36 mW at tt). The logic and flow benches run once, with no circuit corner.

Every row that is met at ss is also met at ss_wire2x. det_jitter_target (5 ps, stretch) is missed at both (5.42 and 5.41 ps), since the pushing under the 50 MHz ripple rose once the ring's bias nodes followed VDD through the low-pass's capacitors. The smallest margin of a gating row at ss_wire2x is rand_jitter's, 0.48 ps, then lock's, 2.66 ps.

## Power

Power by block is from the loop bench's transistor run, where the supply of each block is metered through a 0 V source while the loop tracks a 30 ps reference step at N = 16 (about 4 GHz). Figures are in mW, from the clean-clone run of 2d5b995 (schematic).

| Block | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|
| ring, five stages | 8.517 | 5.421 | 11.711 | 5.437 |
| replica | 0.298 | 0.195 | 0.415 | 0.195 |
| de2se | 0.258 | 0.172 | 0.394 | 0.173 |
| outbuf | 0.033 | 0.029 | 0.039 | 0.030 |
| divider | 0.012 | 0.012 | 0.015 | 0.016 |
| pump (cp) | 0.142 | 0.121 | 0.179 | 0.119 |
| bias | 0.091 | 0.071 | 0.120 | 0.071 |
| pfd | 0.004 | 0.004 | 0.005 | 0.005 |
| filter (lf) | 0.000 | 0.000 | 0.000 | 0.000 |
| analog total (cycles_power_mw) | 9.356 | 6.024 | 12.88 | 6.045 |

The power row of the specification (20 mW, target 12 mW) is judged at tt. The forwarding driver's input and the ctl_buf cells are on the benches' separate logic supply and are not counted.

The controller's power from the OpenROAD flow is 0.51 mW at the slow Liberty corner and 0.82 mW at the fast one, with the flow's default switching activity, since no workload is given (flow bench in the same run, an estimate of the tool and not a simulation). Its cell area is 305.0 µm², with cells padded by two sites each side, which shortened the router's pin access search (design note "Controller flow"). Before the padding the estimate read 0.49 and 0.80 mW for 301.5 µm², and 1.34 and 2.17 mW for 299.9 µm² in the clean-clone run of 000b6ba, before the reference watchdog went in. We have not traced why it fell then. With the 100 MHz reference mode the estimate reads 2.28 and 3.67 mW for 352.7 µm² (run M in the design note "Controller flow", and the same in the clean-clone CI run of 4a9b657), mostly from the compares of the counts against N and 2N, which are registers now.

## Plots

- doc/tuning.png: tuning lines of every band at each corner (osc bench, schematic).
- doc/lock_tt.png: the settling run at tt, phase error and vc at each reference edge against the cycle model (`make lock`, loop bench, schematic PFD, pump, bias and filter with the fitted oscillator and divider).
- doc/phase_noise_ss.png: output phase noise by source at ss, the bias network as its own curve (model bench at ss in the clean-clone run of 000b6ba, the run that `make noise-plot` makes; an estimate from the ISF, the measured sensitivities and .noise).
- doc/controller_routed.png: the routed controller (flow bench, drawn by flow/draw.py).

## Integration

- Supplies. The benches feed the analog vdd through 0.2 Ω and drive the control bits through ctl_buf cells on a separate logic supply, which stand for the controller's standard-cell outputs. A supply shared with the controller or with other logic was not simulated, so the analog vdd should have a supply of its own.
- Reset and start-up. The bias cell needs about 0.9 µs after power-up before vsw and vfix settle, so rst_n should be released after that. bias_byp must stay high until then, which the controller's reset does. From reset release to lock took at most 1.75 µs in the model bench over every N, corner and divider start phase, with the bias bypass's step and drift measured at each corner.
- Pump code changes. The pump's mirror gates sit behind a 2 MHz filter, so a change of icode takes about 250 ns to settle. The controller sets icode 36 ns before it closes the loop, and the effect on acquisition has not been simulated.
- Output load. ck_out was sized for the forwarding driver's input of 24 fins a side plus 10 fF, and every bench runs with that load. A heavier load was not simulated.
- Supply steps. The control window and the preset taps are defined from VDD, so a lock point inside the window stays inside it at any supply in range. No run yet calibrates at one supply and holds lock after a step to the other.

## Not met

The stretch rows rand_jitter_stretch (3 ps, 3.52 ps at ss_wire2x), lock_time_target (1.5 µs, 1.75 µs at ss_wire2x) and det_jitter_target at ss and ss_wire2x (5 ps, 5.42 and 5.41 ps) are missed. They gate nothing.

These items are open in the project's pending list, each with its reason:

| Item | State |
|---|---|
| CI CPU time | .ci/run took 178 core-minutes and 48 minutes of wall time in the clean-clone run of 2d5b995, alone on an 8-core machine, within the budget of 200 but over the 130 that the integer mode may take to leave room for the two modes still to come (design note "CI over its CPU budget") |
| Supply step after lock | no run calibrates at 0.735 V and holds lock after a step to 0.665 V, or the reverse |
| Pump compliance | at the window's low end the pump gives 6 to 7% (tt) and 11 to 14% (ss) less than (8 + icode)·Iu |
| Bias supply tracking | the bias cell's taps follow VDD by up to 0.06 %/% at ss |
| Filter hold during trim | the filter's drift while the trim holds it (up to about 70 mV in the logic bench's loop model) has not been measured on transistors |
| icode settling | the pump's mirror filter settles in about 250 ns after an icode change, which the logic bench and the model do not simulate |
| Fractional mode | not built, so its rows (frac_*) print no value; the modulator exists as a standalone block that the controller does not yet drive |
| Pump compliance with the range bit | with irange high at icode 28 the pump gives 13.3% (tt), 27.8% (ss), 8.0% (ff) and 27.9% (ss_wire2x) less at the window's low end; the 100 MHz mode's lock points lie above it |
| Loop at the crossings | the blocks pass at four crossings of process, temperature, supply and passive spread (design note "Crossings"), but the loop and model benches have not been run there |

No analog block is drawn. The ss_wire2x corner, with every local wire load doubled, stands in for layout. The controller's `make lvs` fails as installed, so no LVS is run on the routed block, and only the detailed router's DRC count judges its wiring.
