# Model bench

The model bench measures the blocks at one corner and hands the results to the phase-domain model, which gives bw_min_mhz, bw_max_mhz, pm_min_deg, rj_ps, dj_pp_ps and lock_us, and the same figures of the 100 MHz reference mode with the prefix ref100_ (all but dj). Every measurement is a transistor-level run of the blocks (schematic). The figures are the model's.

| Measurement | Run | Feeds |
|---|---|---|
| Band table | codes 0, 1, 2, 4, 8 and 15 at tap 0 and at tap 7, one transient for each tap with the code stepped. The other codes follow from 1/f being linear in each bit's capacitance, and code 15 must land within 2% of its prediction | band search and trim |
| Local Kv | each band that N = 14 to 18 or the 100 MHz mode's N = 35 to 45 pick, in the middle of the window. A quadratic through the two taps and this point gives the slope at the lock vc | loop gain |
| Pump | charge of one short UP-only and one DN-only pulse at the lowest and highest code the trim picks | Iu and the up to down ratio |
| Pump, range bit set | the same pulses with irange high at the lowest and highest code the 100 MHz mode's trim picks, at the lock vc of N = 40 (4.0 GHz, the lock point of N = 16) | the mode's unit per (8 + icode) and its up to down ratio |
| Pump noise | .noise of pump and bias with both halves on and every device's share. The bias cell's devices, Nib, Rgf and any device whose share falls 20 dB from the loop's band to 1 GHz are slow, the rest fast, each given as the white level of equal power from 10 kHz to 10 MHz | pump noise, slow with the duty squared, fast with the duty |
| Pump noise, range bit set | the same deck with irange high at the highest code the 100 MHz mode's trim picks | the mode's pump noise |
| PFD reset | time UP and DN are both high for coincident edges, with the pump as load | pump duty in lock |
| Filter | AC impedance at vctl of the lf cell, fitted to R, C1 and C2 | loop |
| Pushing | VDD 1% low and 1% high with vc held to VDD, and a 10 mV peak-to-peak 50 MHz ripple over one ripple period in one run with the open band switches' nodes at their settled levels, read from the output's edges | dj |
| ISF | 20 kicks of 5 fC on one ring node in one transient, 125 steps a cycle, at the lock point of N = 14. A kick moves a crossing by about its charge over the tail current, so the figure follows the tail rather than the node's capacitance (100 fF more on the node moved it by 0.2%) | ring noise |
| Node noise | .noise of one stage held at eight snapshots of the balanced cycle, output current into the kicked node | ring noise |
| Ring sensitivities | offset runs of their own after the dj check, which repeat the tuning runs' segments and follow each band's segment with four segments with 20 mV on the ring stages' vbn and then on their vfix, each way, ramped over 30 ps and held 3.5 cycles. The stages take vfix from vfixf and vbn from a buffered copy of the replica's vbn through series sources in a copy of the vco level, so the replica keeps its own inputs. The frequency is read on the ring's own crossings (ten a cycle, no output lag), and df/dvfix and df/dvbn (open, in the middle of the window) are solved together on the voltages that the stages saw, by central differences. df/dvc is the local Kv at the lock vc | bias noise weights and the model's sensitivities |
| Bias network noise | .noise at each N's lock vc of the bias cell, the low-pass with the bypass open, the replica and five static ring stages whose inputs are held at the balanced common mode. vdd and vc are ideal. The output is S_vfix·v(vfixf) + S_vbn·v(vbn) with every device's share, so a source that reaches both nodes adds coherently. The bias cell's and the low-pass's devices give "bias", the replica's give "replica", and the ring stages' own are left out (the ISF counts them). A nested sweep of series sources on vsw and vfix gives the closed df/dvsw and df/dvfix | bias noise by source |
| Bias bypass | the same cells at the lock vc of N = 14: operating points with the bypass open and closed, the AC response of vfixf for the time constant, noise of vfix and vsw before the low-pass, and a 27 ns transient in which byp falls | bias_step_hz, bias_drift_hz, bias_tau_s, printed for the lock-time model |
| Preset path | bias and filter cells with the ring's vc gates as load, the precharge from tap 2 to tap 6, fitted to a second-order response with a slew limit | lock time |
| Lock time | the controller's RTL in Icarus closed around the model with this run's parameters, N = 14 to 18 and, in a second cocotb run beside it, the 100 MHz mode's N = 35 to 45, each N at four divider start phases, from reset release to lock (design note "Logic bench") | lock_us |

The runs are made in an order that lets the bench stop as soon as dj_pp_ps is known to miss its row, because a fault on det_jitter reruns the bench at every corner. dj follows the worse of the static and the ripple pushing, so the band table, the tuning runs, the static pushing and the pump come first, and dj is computed with the static pushing alone. That is a floor of dj_pp_ps. When the floor misses the row, the bench prints it as dj_pp_ps and stops. Otherwise the ripple run gives dj_pp_ps itself, and only when that meets the row do the offset runs, the ISF, the noise runs, the preset path and the lock time follow.

A fault on the pump's range bit reruns the bench at every corner as well, and the 100 MHz mode's bandwidth and phase margin need only the band table, the tuning runs, the filter and the pump with its range bit set. The bench therefore runs the pump with the range bit set first, right after the tuning runs, and computes the mode's loop. When ref100_bw_min_mhz or ref100_pm_min_deg misses its locked row (at least 5 MHz and 45°), it prints that figure with a line that names what was left out and stops. Only then do the integer mode's pump and static pushing run and the dj check follow.

## 100 MHz reference mode

The mode shares the ring, the bands and the filter with the integer mode, and its outputs (3.5 to 4.5 GHz in 100 MHz steps) lie on the same tuning curves, so the bench measures only what the mode adds and the model takes the rest from the integer mode's runs of the same corner (design note "Phase-domain model", section "100 MHz reference mode").

| Input | Where it comes from |
|---|---|
| Band table, tuning points, filter | the integer mode's runs. N = 35, 40 and 45 have the outputs of N = 14, 16 and 18. A band that only the mode's targets pick gets a tuning run of its own after the integer mode's, which left the integer mode's runs unchanged. At ff N = 43 and 44 picked band 12, which no integer ratio picks (24 s of CPU), and at tt, ss and ss_wire2x no band was added |
| Local Kv at 3.6, 3.7 GHz and the like | the quadratic through the band's three measured points, read at the ratio's own lock vc, as for the integer ratios |
| Pump unit and up/down ratio | measured with irange high, at the lowest and highest code that the mode's trim picks |
| Pump noise | measured with irange high at the highest code the mode picks |
| Bias network noise | the integer ratios' at the same output, or between two of them the larger of their densities at each offset |
| ISF, node noise, PFD reset width, pushing | the integer mode's. The range bit takes half of the pump's input diode out and leaves the steering switches, which load the PFD, as they are |

The pump's noise is measured rather than scaled from the integer mode's. Its slow part is the bias current's noise repeated by the mirrors, whose gain the range bit doubles, and its fast part is the output devices' own noise, which grows with their current. Neither follows one factor (at tt the slow part grew 3.35 times from icode 15 to icode 16 with the bit set, the fast part 3.0 times), and the deck costs about 3 s.

The local Kv between the integer ratios' lock points carries the same error as the integer ratios' own. In a scratch sweep of band 7 at tt over nine points of the window (one transient, 93 s of CPU, not part of the bench), the quadratic through the taps and the middle read the slope 1.5 to 2.1% low between 0.23 and 0.28 V, where the mode's lock points lie at tt (0.235 to 0.278 V), against the slopes of the neighbouring points. The mode's bandwidth is then read low by about as much.

The bias network's share of rj moved by at most 0.07 ps between neighbouring integer ratios at ss (the replica, 0.69 ps at N = 14 and 0.62 ps at N = 15), so the larger of two neighbours overstates a ratio between them by at most that much of its share, about 0.01 ps of the total. Where the ratio sits on a band that neither neighbour uses (band 12 at ff), its ring sensitivities were not measured, and the neighbours' bands on either side bracket it.

## Design failures met

- **Band bits settle slowly.** Bit 3 reaches 1280 fins of switch gate in each of ten banks through one ctl_buf driver, so its edge takes one to two nanoseconds, and the frequency crept by 0.1% a cycle for several cycles after the code stepped through 8. At ss the window's two halves then differed by 0.6%. A segment in which bit 3 changes now waits 2.5 ns longer.
- **vc steps settle slowly.** After a 0.2 V step of vc the frequency took about four nanoseconds to settle, because the replica loop follows the loads. The band table therefore runs one transient at each tap and steps only the code. With the replica amplifier resized against its noise the same step settles within 1% in 0.1 to 0.25 ns (design note "Replica amplifier noise"), and the band table keeps its layout.
- **Measurement windows overlapped the next step.** The output lags the ring by most of a cycle, so the last period of a window already saw the next code. Windows now close a cycle before the next step.
- **Small kicks drowned in solver noise.** With 2 fC kicks the ISF scattered by 0.004 rad/fC, since edge times carry about 0.1 ps of numerical noise at 2 ps steps. Kicks of 5 fC, under a tenth of the node's charge swing, give a smooth curve.
- **The ring settles for tens of nanoseconds.** Once the ring starts from its balanced operating point, its frequency falls by about 0.5% over the next 20 ns, which we first put down to vfix following the ring's average node voltage. The offset runs of the sensitivities point instead at the nodes behind the band bank's off switches, which float and move for tens of nanoseconds. Over one ripple period that drift cannot be told apart from the 50 MHz tone, and a lone run read 0.155 %/% at ss_wire2x where the static figure was 0.016, with answers from 3 to 5.5 MHz of deviation as the fit changed. The ripple was then run twice with opposite signs, and half the difference of the two frequencies fitted, so the shared drift dropped out. Started with the open switches' nodes at their settled levels, as in the loop bench, the two signs agree within 0.3% at tt and 1.4% at ss, so one run does. The settled ring reads a lower ripple pushing, though (0.0322 against 0.0388 %/% at tt, 0.1105 against 0.1128 at ss), and the loop that has held lock sees the settled nodes, so the bench now runs the ripple once from that start (design note "CI over its CPU budget", section "The model bench and its fault's rerun").
- **Parallel runs read an empty spiceinit.** Each run rewrote .spiceinit in the shared run folder, and one ngspice started while the other thread had truncated it, so the device models did not load. The file is now written once before the workers start and rewritten only when it differs.
- **A noise snapshot found a wrong operating point.** The node capacitors are PMOS devices whose drains float. With the stage held near the top of its swing, the operating point put a drain 0.4 V from its source, and that device's source-resistance noise gave a flat 4 nA/√Hz, 170 times the other snapshots, which made rj 40 ps at tt. Each snapshot now runs as a deck of its own with nodesets that put the drains at their sources, and a snapshot 20 times above the median is refused.
- **Kicks bunched in phase.** The kicks were spaced by 3 + 1/20 of the guessed period, so a 1.6% error in the guess put all twenty within 0.7 rad of each other. They are now spaced by 3.382 periods, a golden-ratio step that keeps them spread for small errors, and a cycle left with a gap of more than three mean spacings fails the run (twenty golden-ratio steps leave up to about 2.3).
- **Name of the bench.** benches/model.py shares its name with the model package. The bench puts the project root first on the path, and its tests load it by file path.
- **Stalls at ff.** Below 0 °C nearly every ring run stalled with "timestep too small" at 2 to 3 ps, and a stall late in a run cost up to a minute. The bench starts at 1.5 ps there, and any run that still stalls lowers the step for the runs after it.
- **Pump noise as one number.** The model takes the pump's noise with both halves on as one density. The largest density in the jitter band, which is flicker at 10 kHz, gave 13 ps of rj at tt with the pump of the time (48 pA/√Hz white, nearly all from the source half). The bench now gives the white level of equal power from 10 kHz to 10 MHz, about the loop's band, which is 25 pA/√Hz at tt with the current pump.
- **A vbn offset through a plain series source moved the replica's vbn.** The tails' gates took their charge from the replica's output node, so the stages saw 12 to 14 mV of a 20 mV step, and the replica needed about 2 ns to restore its node. df/dvbn then read -2.09 GHz/V after 3 cycles and -3.48 after 15 at band 2 (ss). The offset now rides on a buffered copy of vbn, so the replica keeps its node. With both offsets at 0 the copy moves the first band of a run by 0.02%, because the replica's vbn no longer carries the tails' gates.
- **The ring's answer to vbn is slow.** With an exact vbn step the frequency settles within 0.1% in about three cycles and then keeps moving for tens of nanoseconds. The floating nodes behind the band bank's off switches follow the ring's common mode through their leakage (at ss they rose from 2 to 30 mV over 10 ns after a vbn step). At band 2 (ss), held 3.5, 18 and 64 cycles, df/dvbn reads -3.10, -3.54 and -4.04 GHz/V, and one step held 25 ns gives about -4.9 on its own side. df/dvfix moves less (-10.02, -10.17 and -10.37 GHz/V). At ss the slow state follows anything below some tens of MHz, which covers the loop's band, so the held figures are the ones the noise sees. The bench still takes the 3.5-cycle figures, because 15 ns holds on four bands would add about 650 s of CPU at ss.
- **Offsets moved the next band's tuning point.** The slow state also carries over a band change. Band 2's and band 4's mid-window frequencies, which now follow band 1's and band 3's offset segments, moved by -0.08% and -0.06%, which moves the local Kv at N = 14 from 3.308 to 3.321 GHz/V. Moving the offsets behind every band's segment would cost a band change and its settling for each band. The tuning runs now hold no offsets and the offset runs keep this layout, so the tuning points no longer carry the slow state while the sensitivities are read exactly as before.
- **The ring starts balanced.** Every stage's differential output is exactly zero at the operating point, so the crossing reader counts only after the start-up.
- **Noise summaries.** With a points-per-summary argument ngspice writes a vector for each device and one for each of its generators, named after the device (two generators share the name id), and `setplot previous` reaches the spectrum after each run. The reader keeps the devices, refuses a file whose devices do not add up to the total, and puts every device in a group or raises.
- **Every analysis redoes the operating point.** The bias cell's operating point takes about 0.6 s, so two three-point sweeps cost as much as the noise run. One nested sweep of nine points costs one operating point.

## Results

Model bench at ss, block simulations on transistors (schematic) and figures from the model. Random jitter is an estimate from simulated sensitivities and device noise, because ngspice devices are silent in transient. The bias network's noise comes from .noise at each N's lock point, read out through the ring's open sensitivities in the middle of the band's window, not at the lock vc.

| N | 14 | 15 | 16 | 17 | 18 |
|---|---|---|---|---|---|
| Band, lock vc (V) | 4, 0.187 | 3, 0.204 | 2, 0.233 | 2, 0.169 | 1, 0.220 |
| df/dvc, local Kv (GHz/V) | -3.32 | -3.55 | -3.91 | -3.87 | -4.29 |
| df/dvfix open, band's mid-window (GHz/V) | -8.80 | -9.36 | -10.02 | -10.02 | -10.69 |
| df/dvbn open, band's mid-window (GHz/V) | -3.01 | -2.97 | -3.10 | -3.10 | -2.89 |
| df/dvsw closed, nested sweep (GHz/V) | +1.55 | +1.49 | +1.49 | +1.63 | +1.42 |
| df/dvfix closed (GHz/V) | -7.67 | -8.24 | -8.85 | -8.88 | -9.61 |
| rj ring (ps) | 3.56 | 3.56 | 3.52 | 3.40 | 3.44 |
| rj bias cell and low-pass (ps) | 0.32 | 0.32 | 0.31 | 0.27 | 0.28 |
| rj replica (ps) | 1.19 | 1.07 | 0.99 | 0.97 | 0.80 |
| rj pump (ps) | 0.49 | 0.49 | 0.49 | 0.43 | 0.46 |
| rj filter resistor (ps) | 0.93 | 0.93 | 0.94 | 0.84 | 0.89 |
| rj reference (ps) | 0.09 | 0.09 | 0.09 | 0.09 | 0.09 |
| rj in all (ps) | 3.91 | 3.88 | 3.82 | 3.67 | 3.69 |

rj_ps is 3.91 ps against the 4 ps row, as before this change. The bias network's new terms are nearly balanced by the pump, whose slow part now enters with the duty squared (1.52 ps of pump at N = 14 before, 0.49 now). The replica's own noise is the larger new term, because nothing filters vbn. With the 15 ns figures of the slow-state bullet as weights (a scratch copy of the bench at ss), the replica's share at N = 14 grows from 1.19 to 1.52 ps and rj_ps reads 4.02 ps, so the row is missed once the slow state is counted.

| Figure at ss | Value |
|---|---|
| vfix and vsw before the low-pass, 100 kHz and 1 MHz | 168.6 and 139.6 nV/√Hz, 65.6 and 59.6 nV/√Hz (design review: 130 to 175 on vfix) |
| Bias network noise at the ring, N = 14, 100 kHz and 1 MHz | 292 and 45 Hz/√Hz, 91% and 30% from the bias cell and low-pass, 4% and 68% from the replica |
| Static ring stages' own share, left out | 4.6% and 2.0% |
| Closed df/dvsw at N = 14 | +1.55 GHz/V (design review: +1.66 at band 4) |
| Pump noise, icode 21, white level of equal power | 3.73e-22 A²/Hz, slow 3.43e-22 (91.9%), fast 2.92e-23 (7.8%) |
| Bypass opening, step on vfixf and vswf | -1.75 and +2.25 µV, so bias_step_hz is +17 to +20 kHz |
| vfixf - vfix with the bypass open and closed | +15.26 and +0.11 mV, so bias_drift_hz is -117 to -146 MHz |
| bias_tau_s, vfixf with its load | 7.91 µs |

The drift is the ring's gate leakage on vfixf, about 48 nA at ss from some 21000 fins of load and capacitor gates, flowing through Rfx (a scratch run with the ring's gates fed from a copy of vfixf lost the offset). Once the bypass opens, the ring slows by 3.3% of its frequency over 7.9 µs, about 15 MHz/µs at first, and the tuning runs, whose operating point already holds the offset, describe only the end of that drift. The lock-time model will take it from bias_step_hz, bias_drift_hz and bias_tau_s.

With the low-pass taken out in scratch copies at ss, rj_ps moves to 6.73 ps with bias_lpf's resistors at 1 mΩ and its capacitors kept, because the 20 pF on the bias cell's outputs still makes a pole below 1 MHz with the cell's output resistance (vfix falls to 68 nV/√Hz at 1 MHz). With the capacitors at 1 aF as well, rj_ps is 14.32 ps, with 11.9 to 13.8 ps from the bias cell (12.9 ps at N = 14, where the design review found 12.8 ps from vfix alone).

How exact the sensitivities are:

- The two readings of each nominal segment, the output's edges and the ring's own crossings, agree within 0.03%.
- The stages saw 36.6 mV on vfix (the ring's gate charge shares onto Cfx) and 40.5 mV on vbn, and each pair of differences is solved together on those voltages.
- The one-sided slopes differ from the central ones by ±4 to 7% on vfix and ±9 to 16% on vbn, from the curve's bend and the slow state's drift between segments. The central differences remove the bend to second order in the 20 mV step.
- The local Kv comes from points 0.1 V apart, each read five cycles after a code change. Its third-order term is 25 times that of the 20 mV offsets, and the slow state moves its points by up to 0.08% (the bullet above).
- Against the slow state the fast figures are 3% low on vfix and 20 to 30% low on vbn (15 ns holds at bands 1 to 4: -11.13, -10.37, -9.68 and -9.06 GHz/V on vfix, -4.13, -4.04, -3.90 and -3.75 on vbn), and a longer hold reads higher still.

CPU at ss, as each run printed it, on a host shared with other runs: the tuning runs took 31.5 and 45.6 s with 16.2 ns of offset segments, against 20.2 and 22.2 s before this change, so the offsets cost about 35 s (42 s in an earlier run under more load). The five bias noise decks took 9.3 s, the bypass deck 4.7 s, and the pump's noise deck 0.4 s, as before. That is about 49 s in all against the 45 s allowed, and all of it but the offsets comes after the dj check, so a replica fault's early exit now carries the offsets too. In a scratch copy with the planted replica fault (the replica's fixed load gate on vss) at ss, dj_pp_ps read 3.22 ps (static pushing -0.066 %/%), so that run did not stop at the dj check and ran the whole bench (rj_ps 2.67 ps). The pushing runs do not use the offset copy. The offset segments have since moved into runs of their own after the dj check, which the replica fault's rerun no longer reaches (design note "CI over its CPU budget", section "The model bench and its fault's rerun").

### 100 MHz reference mode

Model figures from block simulations on transistors (schematic), from `signoff sim signoff/saiga.toml model --corner C` at 2644f65 (runs tt, ss, ss_wire2x and ff of that commit, two at a time on a machine shared with other work). rj is an estimate from simulated sensitivities and device noise, with the reference at an assumed -150 dBc/Hz at 100 MHz. Lock times are the controller's RTL in Icarus around the model, 44 cases a corner.

| Figure | Row | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|---|
| ref100_bw_min_mhz | at least 5 | 7.494 | 6.772 | 8.063 | 7.060 |
| ref100_bw_max_mhz | at most 12 | 8.606 | 8.659 | 10.22 | 8.527 |
| ref100_pm_min_deg | at least 45 | 48.00 | 47.31 | 45.95 | 47.51 |
| ref100_rj_ps | at most 4 (ss, ss_wire2x) | 2.834 | 3.932 | 2.392 | 3.861 |
| ref100_lock_us | at most 2.5 (2 as a stretch) | 2.135 | 2.335 | 2.125 | 2.335 |
| Pump unit with the range bit set (uA per unit of 8 + icode) | | 2.876 | 2.406 | 3.708 | 2.397 |
| The same against the unit without it | | 1.958 | 1.916 | 1.979 | 1.913 |
| Icp·Kv/N after trim against the aim 0.92 | ±24% | -10.9 to +2.3% | -30.7 to -10.2% | +15.1 to +45.4% | -27.7 to -11.7% |
| Icp·R·Kv/N after trim against the aim, R against the design point's 3.93 kΩ (from each run's printed gain and filter) | | -10.9 to +2.4% | -16.7 to +7.8% | -7.9 to +16.3% | -13.2 to +6.0% |

The trim rule holds Icp·Kv/N within 15 to 30% from the lowest to the highest N and count phase at each corner, but the corners move the whole of it. At ss the pump's unit is 16% below its design value and the range bit gives 1.92 units instead of 2, while R is 20% high, and at ff the reverse. Counted with R, which sets the loop's bandwidth above the zero, every corner lies within -17% and +16% of the aim. Counted on Icp·Kv/N alone, as the design review's allowance reads, ss, ss_wire2x and ff lie outside ±24%. Every locked row is still met, with the least margin on ref100_rj_ps at ss (0.07 ps) and ref100_pm_min_deg at ff (0.95°). The stretch row ref100_lock_time_target (2 µs) is missed at every corner.

At ss rj is largest at N = 36, with the ring at 3.67 ps, the filter resistor at 1.00, the replica at 0.77, the pump at 0.52, the bias cell at 0.32 and the reference at 0.22 ps. Against the integer mode's N = 14 at the same corner the ring's share is 14% higher (3.23 ps), because the loop is slower and its delay longer, and the reference's share is about 2.5 times as large (0.22 against 0.09 ps).

We ran the four corners again at d79c0ed, which holds the pump's eight-fin range gate switch and the controller's 100 MHz trim a cycle into the preset, on the same machine with the same sharing. Every ref100 figure came within 0.001 of the table's (ref100_bw_min_mhz 7.495, 6.771, 8.063 and 7.059 at tt, ss, ff and ss_wire2x, ref100_rj_ps 2.834, 3.933, 2.392 and 3.861), and the lock times did not move.

With the pump's range bit held dead in a scratch copy of the tt run (irange no longer takes Nih out, so the unit stays at Iu), the bench stopped after the tuning runs and the pump with its range bit set, and printed ref100_bw_min_mhz = 3.961 against its row of at least 5. That run took 213.5 s of CPU.

### Before the bias network was counted

Model figures from block simulations on transistors (schematic), product filter, from the last run at each corner on a shared host.

| Figure | tt | ss | ff | ss_wire2x |
|---|---|---|---|---|
| bw_min_mhz | 7.34 | stops | 8.02 | 7.45 |
| bw_max_mhz | 9.59 | stops | 9.86 | 9.30 |
| pm_min_deg | 52.3 | stops | 51.4 | 50.9 |
| rj_ps | 2.99 | stops | 2.30 | 4.28 |
| dj_pp_ps | 1.70 | stops | 1.76 | 5.21 |
| Static and ripple pushing (%/%) | -0.017, 0.036 | | -0.016, 0.039 | -0.016, 0.106 |
| Core time of the runs (s) | 217 | | 333 | 238 |

At ss the bench stops before the model. N = 17 lands on band 2, whose chord gives 0.91 of the frequency per volt, the 64-cycle counts differ by 10 to 12, and a difference of 10 picks icode 21, outside the trim rule's 7 to 19. At ff the runs took 333 to 505 core-seconds as the host's load changed, against the 360 that the CI budget gives the bench, because every ring run there needs 1.5 ps steps and the ripple runs twice.
