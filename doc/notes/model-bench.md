# Model bench

The model bench measures the blocks at one corner and hands the results to the phase-domain model, which gives bw_min_mhz, bw_max_mhz, pm_min_deg, rj_ps, dj_pp_ps and lock_us. Every measurement is a transistor-level run of the blocks (schematic). The figures are the model's.

| Measurement | Run | Feeds |
|---|---|---|
| Band table | codes 0, 1, 2, 4, 8 and 15 at tap 0 and at tap 7, one transient for each tap with the code stepped. The other codes follow from 1/f being linear in each bit's capacitance, and code 15 must land within 2% of its prediction | band search and trim |
| Local Kv | each band that N = 14 to 18 pick, in the middle of the window. A quadratic through the two taps and this point gives the slope at the lock vc | loop gain |
| Pump | charge of one short UP-only and one DN-only pulse at the lowest and highest code the trim picks | Iu and the up to down ratio |
| Pump noise | .noise of pump and bias with both halves on, as the white level of equal power from 10 kHz to 10 MHz | pump noise |
| PFD reset | time UP and DN are both high for coincident edges, with the pump as load | pump duty in lock |
| Filter | AC impedance at vctl of the lf cell, fitted to R, C1 and C2 | loop |
| Pushing | VDD 1% low and 1% high with vc held to VDD, and a 10 mV peak-to-peak 50 MHz ripple over one ripple period in two runs of opposite sign, read from the output's edges | dj |
| ISF | 20 kicks of 5 fC on one ring node in one transient, 125 steps a cycle, at the lock point of N = 14. A kick moves a crossing by about its charge over the tail current, so the figure follows the tail rather than the node's capacitance (100 fF more on the node moved it by 0.2%) | ring noise |
| Node noise | .noise of one stage held at eight snapshots of the balanced cycle, output current into the kicked node | ring noise |
| Preset path | bias and filter cells with the ring's vc gates as load, the precharge from tap 2 to tap 6, fitted to a second-order response with a slew limit | lock time |
| Lock time | the controller's RTL in Icarus closed around the model with this run's parameters, N = 14 to 18 at four divider start phases each, from reset release to lock (design note "Logic bench") | lock_us |

## Design failures met

- **Band bits settle slowly.** Bit 3 reaches 1280 fins of switch gate in each of ten banks through one ctl_buf driver, so its edge takes one to two nanoseconds, and the frequency crept by 0.1% a cycle for several cycles after the code stepped through 8. At ss the window's two halves then differed by 0.6%. A segment in which bit 3 changes now waits 2.5 ns longer.
- **vc steps settle slowly.** After a 0.2 V step of vc the frequency took about four nanoseconds to settle, because the replica loop follows the loads. The band table therefore runs one transient at each tap and steps only the code.
- **Measurement windows overlapped the next step.** The output lags the ring by most of a cycle, so the last period of a window already saw the next code. Windows now close a cycle before the next step.
- **Small kicks drowned in solver noise.** With 2 fC kicks the ISF scattered by 0.004 rad/fC, since edge times carry about 0.1 ps of numerical noise at 2 ps steps. Kicks of 5 fC, under a tenth of the node's charge swing, give a smooth curve.
- **The ring settles for tens of nanoseconds.** Once the ring starts from its balanced operating point, its frequency falls by about 0.5% over the next 20 ns, likely because vfix (13 kΩ with several pF) follows the shift in the ring's average node voltage. Over one ripple period that drift cannot be told apart from the 50 MHz tone, and a lone run read 0.155 %/% at ss_wire2x where the static figure was 0.016, with answers from 3 to 5.5 MHz of deviation as the fit changed. The ripple is now run twice with opposite signs, and half the difference of the two frequencies is fitted, so the shared drift drops out.
- **Parallel runs read an empty spiceinit.** Each run rewrote .spiceinit in the shared run folder, and one ngspice started while the other thread had truncated it, so the device models did not load. The file is now written once before the workers start and rewritten only when it differs.
- **A noise snapshot found a wrong operating point.** The node capacitors are PMOS devices whose drains float. With the stage held near the top of its swing, the operating point put a drain 0.4 V from its source, and that device's source-resistance noise gave a flat 4 nA/√Hz, 170 times the other snapshots, which made rj 40 ps at tt. Each snapshot now runs as a deck of its own with nodesets that put the drains at their sources, and a snapshot 20 times above the median is refused.
- **Kicks bunched in phase.** The kicks were spaced by 3 + 1/20 of the guessed period, so a 1.6% error in the guess put all twenty within 0.7 rad of each other. They are now spaced by 3.382 periods, a golden-ratio step that keeps them spread for small errors, and a cycle left with a gap of more than three mean spacings fails the run (twenty golden-ratio steps leave up to about 2.3).
- **Name of the bench.** benches/model.py shares its name with the model package. The bench puts the project root first on the path, and its tests load it by file path.
- **Stalls at ff.** Below 0 °C nearly every ring run stalled with "timestep too small" at 2 to 3 ps, and a stall late in a run cost up to a minute. The bench starts at 1.5 ps there, and any run that still stalls lowers the step for the runs after it.
- **Pump noise as one number.** The model takes the pump's noise with both halves on as one density. The largest density in the jitter band, which is flicker at 10 kHz, gave 13 ps of rj at tt with the pump of the time (48 pA/√Hz white, nearly all from the source half). The bench now gives the white level of equal power from 10 kHz to 10 MHz, about the loop's band, which is 25 pA/√Hz at tt with the current pump.

## Results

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
