Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification and the plan. They worked concrete cases by hand (headroom, range, stability, start-up,
the controller's sequences and the CPU time of the longest run) and reported only faults they could
show with a failing case. The plan was fixed before any block was drawn. A second reading of the plan
and the specification added cases S1 to S4, which were then checked against the built blocks where a
short run could show them.

A review of the built loop, made once the model, the controller, the flow and the datasheet were in,
added R17 to R20, which are repaired. A review of the plan for the two modes added R21 to R25. R21,
R24 and R25 concern the divider and the 100 MHz reference mode, which are built. R22 and R23 concern
the fractional mode, which is not.

"Pending" means that the part which covers the case is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A swing held at VDD/4 across triode loads pushes at -0.27 to -0.8 %/%, because the loads'
       chord conductance falls as the swing rises with VDD. Pushing and deterministic jitter both fail.
     - Breaks two binding rows
     - Swing held at a constant 175 mV against VDD - Iu·Rs with Iu supply-independent. Fixed load part
       gated from a VDD-referenced bias (vfix). The model takes the worse of static and 50 MHz pushing.
     - push bench at every corner, and the model bench's static and ripple runs (dj_pp_ps) at every corner.
   * - R2
     - A band cover of 2.8 to 6.0 GHz at tt meets 3.5 and 4.5 GHz with no margin once the transistor
       and capacitor spreads are applied.
     - Breaks range_low and range_high
     - Cover 2.4 to 6.9 GHz at tt, with transistor and capacitor spread budgeted apart.
     - osc bench at tt, ss, ff and ss_wire2x.
   * - R3
     - The binary search keeps the last band counted, which can leave the target a full step plus a
       count from the band's middle and outside the control window.
     - Breaks the loop
     - Keep the nearer of the two bracketing bands. Each band spans at least 20% of its frequency.
       The trim's edge counts check the window.
     - Band span in the osc bench (overlap_pct). The logic bench runs the RTL's search around the loop
       model for N = 14 to 18 at each corner's parameters and checks the band it keeps against the rule.
   * - R4
     - Band 0 is never counted and one count at band 15 cannot tell a reachable target from one just
       out of reach, so cal_fail is wrong on one side and acquire can hang.
     - Breaks the calibration-failure sequence
     - Reachability from the trim's two edge counts, cal_fail at band 0 or 15, acquire gives up after
       256 cycles.
     - Logic bench cases with the reference below the lowest band and above the highest (cal_fail set,
       loop closed on the end band), and a reference step out of the band that acquire gives up on.
   * - R5
     - Ring noise budgeted at the typical corner's power. At ss the ring draws less and the search picks
       a band with less capacitance, so random jitter exceeds 4 ps at N = 14.
     - Breaks rand_jitter at ss
     - Ring sized for at least 5 mW at ss and 3.5 GHz.
     - Ring power printed by the osc bench at every corner, and the model bench's rj_ps at ss and
       ss_wire2x (an estimate from the ISF and .noise).
   * - R6
     - A Kv trim over 48 cycles reads a difference of 6 to 8 counts, each ±1, which spends the whole
       bandwidth window.
     - Uses the whole bandwidth window
     - 64-cycle counts from a free-running Gray counter read at the window edges.
     - The controller's Gray counter (rtl/saiga_ctl.sv). The model bench's bw_min_mhz and bw_max_mhz over
       both count outcomes, and the logic bench's lock cases with the divider's start phase stepped, which
       check the icode picked against the rule.
   * - R7
     - Lock at ss and N = 14 takes 1.78 to 2.08 µs because the filter starts at the last trim tap.
     - Breaks lock_time at ss
     - Trim taps drive vc alone while the filter holds the middle tap, then the filter is charged to the
       tap nearest the interpolated lock point.
     - The lf cell has separate pre_vc and pre_fil switches. The model bench's lock_us at every corner and
       N, with the precharge path's measured response, and the logic bench's lock cases.
   * - R8
     - The benches' budgets add up to 320 core-minutes, and a 1 mV preset error in the ten-cycle run
       drifts 26 ps, the whole agreement margin.
     - Misses CI's aim, makes model_agreement fragile
     - The loop bench refits only f(vc), Kv and Icp. Cycles before the step measure the ring's offset
       from the fit, which the model is given.
     - Run times printed by each bench and CI's wall and CPU time. cycles_model_err_pct at every corner.
   * - S1
     - A control window fixed above vss lets a supply drop after lock push vc below the pump's
       compliance. Calibrated at 0.735 V with vc = 0.145 V, the same frequency at 0.665 V needs
       vc near 0.075 V, and the UP current collapses.
     - Loses lock after an allowed supply change
     - The window and the eight vpre taps are defined from VDD, as the loads' VSG of 0.345 to 0.545 V,
       so a lock point inside the window stays inside it at any supply. The pump's sink is sized to
       stay in saturation at vc = 0.12 V at ss.
     - The osc, push and spe benches use the VDD-referenced window. The run that calibrates at 0.735 V
       and holds lock at 0.665 V, and the reverse, is pending (supply-step-lock).
   * - S2
     - No run proves the division ratio. A chain that divides by 15 when set to 14 locks at 3.75 GHz
       with lock high, and the count row cannot see it because a locked loop makes the edge counts
       equal at any ratio.
     - Wrong output frequency with every row met
     - The loop bench runs the transistor divider at N = 14 to 18 at 1.2 times the top band's highest
       frequency, counts input cycles per output period and adds any error to cycles_count_err. N = 16
       at 4 GHz is counted over the whole transistor run.
     - loop bench (cycle_count) at every corner.
   * - S3
     - The band code's direction was not defined. Read as code 15 fastest, the search walks the wrong
       way on the real bank and ends in cal_fail.
     - Breaks calibration
     - Code 0 has every bank capacitor off and is the fastest band, code 15 the slowest. This is the
       band_bank cell's convention and the osc bench's.
     - osc bench (band frequencies printed by code), and the model bench's frequency-against-code table,
       which its search, trim and lock time use.
   * - S4
     - Pushing could pass without the bias circuits that set it, because the fixed-load bias and vsw
       would come from bench sources that follow VDD exactly. A real bias that follows 80% of a VDD
       change adds about 0.2 %/%.
     - Hides a failure of a binding row
     - The bias cell makes vfix and vsw, ring_stage and replica take vfix as a port, and the osc and
       push benches include the transistor bias cell with only vc forced relative to VDD.
     - push bench at every corner.

Review of the first loop
------------------------

The first loop was reviewed after it landed, by reading its netlists, benches, notes and pending list and by
rerunning its settling decks. Cases R9 to R16 came from that review. Figures below name the bench and corner
that gave them. All are from transistor-level (schematic) runs unless the model is named.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The settling run's fitted oscillator held its phase on a 1 aF node, which the header's rshunt of 1 GΩ
       drained in 1 ns. The 100 ps start lag was gone within two cycles whatever the pump did, so lock_tt read
       0.26 ps and a reversed pump would have passed.
     - A binding row's figure was untrue
     - The phase node is scaled up 10¹² times with its current, so it leaks over about 1000 s. The settling
       run is compared cycle by cycle with the cycle model's prediction of the same run, and the bench fails
       when they part by more than the stated bound.
     - loop bench, settle_err_ps at every corner and its model comparison. A reversed pump in a scratch copy
       fails lock_tt.
   * - R10
     - During a lone DN pulse the equaliser lowered the source's gate, so the source gave up to twice the
       sized current and the loop moved about twice as fast as the filter was sized for.
     - Loses phase margin
     - The capacitor on the dummy node is 20 times larger, so the equalising loop settles in 1 to 2 ns and
       a pulse moves the source by about 1%. Icp is measured as charge per 100 ps UP-only and DN-only pulse
       (benches/pumpq.py) and the model and the loop bench use the measured charges.
     - pumpq at tt, ss and ff, icode 7 and 21, three vc, and an eight-pulse train. The loop and model
       benches print the charges.
   * - R11
     - At slow transistors, resistors 20% low and 0.665 V the bias string lost regulation (VDD - vsw 202.8 mV,
       a tap 76 mV off).
     - Pushing, preset and trim fail on an allowed die
     - Iu and the string now follow the threshold gap of an rvt and an slvt device, which spreads by about 1%
       over corners, and the cell's MOS capacitors are ideal capacitors of the filter's kind.
     - ``make crossings-bias``: VDD - vsw 174.5 to 175.6 mV and every tap within 2.1 mV at the four
       crossings.
   * - R12
     - The ten cycles after the transistor run's 30 ps step were printed and never judged, so a loop with
       UP and DN swapped passed.
     - A loop that cannot lock passes
     - The cycle model predicts the same ten cycles from the same start state, with the ring's offset
       over the last free cycle, the ring's drift from the oscillator block run at the lock vc (the bias
       cell's outputs settle for tens of nanoseconds after the start) and the pump's charge at zero
       error. cycles_model_err_pct is the largest difference as a share of the step.
     - loop bench, cycles_model_err_pct at every corner: 3.8 (tt), 2.2 (ss), 5.0 (ff) and 1.5%
       (ss_wire2x) in the clean-clone run of 62e78b2. With UP and DN swapped at the pump (scratch copy,
       tt) it read 163.7.
   * - R13
     - The loop bench sized C1, C2 and R at each corner from that corner's Icp and Kv, a perfect trim the
       product does not have, and spe ran only icode 9.
     - Bandwidth, lock and spe figures were not the product's
     - One filter in the lf cell (C1 27.4 pF, C2 2.74 pF, R 3.93 kΩ), sized once at tt and N = 16 and
       spread only by rscale and cscale. icode comes from the trim rule on counted taps. spe runs at the
       lowest and highest code that rule can pick (7 and 21).
     - loop and model benches at every corner print the band and code they use; spe worst over both codes.
   * - R14
     - With the equaliser fault planted, the spe bench found no operating point at ff and exited, which is
       no catch.
     - A planted fault was not caught
     - The spe bench finds the operating point directly and falls back to a supply ramp from zero.
     - The fault's spe rerun at every corner.
   * - R15
     - A clean-clone CI took 34 minutes on 8 cores and about 200 core-minutes, with the loop bench stopping
       early at two corners and the model bench still to come.
     - CI would not land on a 2-core machine
     - Every oscillator run gets a complete nodeset (6 Newton iterations instead of 900 to 3000), stalled
       runs step down a ladder of steps, spe shares its operating point between seeds, and the loop bench
       keeps only the vectors it reads.
     - Wall time, CPU time and core count printed by .ci/run: 182, 202 and 232 core-minutes (44, 39 and
       41 minutes on 8 cores) in three clean-clone runs of the first loop. With the drift run, two free
       cycles, one counted period a divider case and half the cores as jobs, 234 core-minutes (56
       minutes). With the spe bench stopping after a nominal circuit that misses its row, the divider
       counted at the top frequency only and the controller's benches added, 212 core-minutes
       (50 minutes) in the clean-clone run of 5d6d4cc and 194 in that of 4b12beb. With KLU in the loop
       bench, the model bench finding dj first, the flow bench added and its fault stopped after CTS, 316
       core-minutes (80 minutes) in the clean-clone run of e9aee88, which shared the machine with a release
       run. Still over the budget (ci-budget in the pending list, design note "CI over its CPU budget").
   * - R16
     - ``make lock`` stopped with an error because signoff sim returns non-zero while rows that wait for the
       controller print no value, so the lock plot was never drawn.
     - A newcomer's first command fails
     - The lock target runs the loop bench, prints its figures and draws the plot, and fails only when the
       bench itself fails or the plot cannot be drawn.
     - ``make lock`` on a clean clone.
   * - R17
     - The ring's noise deck held vc, vfix, vbn and vdd with ideal sources, so the bias cell's noise on vfix
       and vsw and the replica amplifier's on vbn never reached rj. At ss the ring moves -7.65 GHz/V with
       vfix, and vfix carries 130 to 175 nV/√Hz from 100 kHz to 1 MHz, which alone gives 10 to 13 ps
       through the loop against the 3.91 ps reported and the 4 ps row.
     - The signed-off rand_jitter was untrue
     - The model bench measures the ring's sensitivity to vfix and vbn on every band that N = 14 to 18
       pick and takes the bias network's noise from one .noise of the sensitivity-weighted sum of vfixf and
       vbn, split by device into the bias cell with its low-pass and the replica. The pump's noise is split
       into a slow part (duty squared) and a fast part (duty). The ring's vfix and vsw pass a 30 kHz
       low-pass to VDD (bias_lpf) whose bypass the controller closes in reset and in its start state, and
       the replica amplifier runs on eight times the current with larger devices.
     - Model bench rj_ps and its parts by source at every N, at ss and ss_wire2x (3.46 and 3.54 ps in the clean-clone CI run of 000b6ba). With the
       low-pass taken out of the bias noise deck (scratch copy, ss) rj_ps read 12.91 ps.
       Unit tests of the coherent sum (ngspice, tests/cases/coherent_noise.sp), the duty and duty-squared
       pump parts and a white density through a known error transfer.
   * - R18
     - Every flop of the controller except the Gray counter runs on ref_clk, so when the reference stops
       after lock, lock stays asserted while the PFD's DN flop drives vc to its rail.
     - Loss of lock is missed for a lost reference
     - A watchdog on div_clk counts div_clk cycles between toggles of a ref_clk bit. After 64 without one it
       clears the sequencer at once (lock low, loss-of-lock and reference_lost set, the filter preset to
       tap 4 with the loop open), and the sequence restarts from its start state when the reference
       returns.
     - Logic bench cases reference_lost_after_lock (cleared after 67 div_clk cycles, lock again 1.66 us
       after the return) and reference_lost_in_search, and the reset test with ref_clk stopped for 100
       div_clk cycles. With the watchdog's flag held low in a scratch copy both cases failed.
   * - R19
     - The spe bench meters only the pump's current. The filter's off preset switches leak from vpre into
       vctl, x and vc, about 35 nA at ss and 79 nA at the fast-hot crossing, which is 7 to 17 ps of static
       phase error on top of the figure reported.
     - A binding row's figure leaves out a current
     - The spe bench meters every current into vctl, x and vc (pump, every lf element, the ring's and the
       replica's gates) with vpre at the tap farthest from vc, at both codes and three vc for the nominal
       circuit and every seed, and adds it to the pump's charge. The preset switches are rvt devices of the
       slvt devices' resistance, which leak about a fifteenth as much.
     - spe bench at every corner and ``make crossings-spe`` (design notes "Filter switch leak in the static phase error" and
       "Crossings"). At ss the leak at low vc fell from 40.8 to 4.0 nA and at the fast-hot crossing from
       90.7 to 7.6 nA. With Npf1 back to slvt (scratch copy, ss) worst_ps moved from 10.72 to 14.69 ps.
   * - R20
     - The lead and lag threshold follows the process, 20 to 25 ps at ff and 70 to 100 ps at ss_wire2x, so
       lock chatters at ff and is asserted with 80 ps of error at ss_wire2x.
     - Lock detection is unreliable at both ends
     - Each flag flop samples the other side's output delayed by one rising edge, pulled up through a copy
       of the ring's fixed load (gate on vfix, VSG 0.45 V) into a PMOS gate capacitor. The load slows at ss
       where the capacitor shrinks, so the window spreads 1.6 to 1 over the corners instead of 4 to 1. It
       follows the ring's load bias rather than the ring's period, which would need the band code and the
       tail bias in the PFD. The logic bench takes each corner's measured threshold.
     - spe bench window_min_ps and window_max_ps at every corner (rows lock_window_low and
       lock_window_high; 50 to 81 ps in design runs) and ``make crossings-leadlag`` (50 to 80 ps at the
       crossings). With the load's gate on vss (scratch copy, tt) the window fell from 56 to 45 ps.
   * - R21
     - The divider cannot take a new ratio every cycle. A cell outside the active chain kept dividing
       by 2, so a sequence that crossed from 15 to 16 let it rejoin at an arbitrary phase, and the ratio
       bits were read on the first to eighth ring edge after the output pulse.
     - Breaks the fractional mode
     - Five div23 cells give 8 to 63. Cells outside the active chain are held in reset, and the ratio
       bits pass seven latches that load on the rising edge of cell 2's mod output, three input edges
       before each output edge and after the last read of the current period.
     - The loop bench's divider check at every corner: 14 to 18 at 1.2 times the top band, 35 and 45 at
       5.4 GHz, and a 16, 15, 16 sequence at 5.4 GHz set by a transistor toggle on the output, every
       period counted against the ratio read back from the pins (cycles_count_err 0 at tt, ss, ff and
       ss_wire2x, divider check alone at each corner and the loop bench at tt). With the idle cells
       dividing by 2 (scratch copy, tt) the sequence read 16, 15, 8, and with the load on the output
       edge 16, 16, 16. The first period after the chain grows still lacks the swallow of each joining
       cell (8·p3 + 16·p4 short). No ratio change that the modes make hits it (design note "Divider").
   * - R24
     - Counting at a fixed ratio of 16 makes delta independent of N, so icode = C/delta leaves the
       loop gain going as 1/N over 35 to 45, and the bandwidth and margin rows break at the ends.
     - Breaks two binding rows
     - The rule is 8 + icode = C·N/delta with C = 677/64, which aims at 0.92 of the integer mode's
       Icp·Kv/N, in the controller (a six-step divide from kv_count during the preset) and in
       model/trim.py with the same integer arithmetic. The pump's range bit doubles its unit.
     - Model bench ref100_bw_min_mhz, ref100_bw_max_mhz and ref100_pm_min_deg at every corner (6.77 to
       10.22 MHz and at least 45.95° in design runs, the least margin 45.95° at ff). The controller's rule
       equals pick_icode_ref100 for every N and every delta from 1 to 1023 (tb/ctl_check.py). With the
       range decoder tied low (fault cp_range_bit_tied_low, scratch run at tt) ref100_bw_min_mhz fell to
       3.96 MHz.
   * - R25
     - The sequence's fixed waits were counted in reference cycles, so at 100 MHz lock came to 2.42 to
       2.5 µs.
     - Leaves no margin on ref100_lock_time
     - The waits are set in time (start 4, search wait 2, trim wait 3, preset 4 cycles at 100 MHz), and a
       mode write loads the mode's default ratio (16 or 40) and restarts the sequence.
     - Model bench ref100_lock_us, the controller's RTL closed around the model with the corner's
       measured blocks over N = 35 to 45 at four divider start phases (2.13 to 2.34 µs in design runs),
       and the logic bench's 100 MHz cases at every corner's parameter set (within 2.24 µs).
