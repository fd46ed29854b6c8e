Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
specification and the plan. They worked concrete cases by hand (headroom, range, stability, start-up,
the controller's sequences and the CPU time of the longest run) and reported only faults they could
show with a failing case. The plan was fixed before any block was drawn. A second reading of the plan
and the specification added cases S1 to S4, which were then checked against the built blocks where a
short run could show them.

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
     - push bench at every corner. The model's ripple run and dj_pp_ps are pending.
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
     - Band span in the osc bench (overlap_pct). The search itself is pending with the controller.
   * - R4
     - Band 0 is never counted and one count at band 15 cannot tell a reachable target from one just
       out of reach, so cal_fail is wrong on one side and acquire can hang.
     - Breaks the calibration-failure sequence
     - Reachability from the trim's two edge counts, cal_fail at band 0 or 15, acquire gives up after
       256 cycles.
     - Pending with the controller and its bench.
   * - R5
     - Ring noise budgeted at the typical corner's power. At ss the ring draws less and the search picks
       a band with less capacitance, so random jitter exceeds 4 ps at N = 14.
     - Breaks rand_jitter at ss
     - Ring sized for at least 5 mW at ss and 3.5 GHz.
     - Ring power printed by the osc bench at every corner. rj_ps is pending with the model.
   * - R6
     - A Kv trim over 48 cycles reads a difference of 6 to 8 counts, each ±1, which spends the whole
       bandwidth window.
     - Uses the whole bandwidth window
     - 64-cycle counts from a free-running Gray counter read at the window edges.
     - Pending with the controller and the model.
   * - R7
     - Lock at ss and N = 14 takes 1.78 to 2.08 µs because the filter starts at the last trim tap.
     - Breaks lock_time at ss
     - Trim taps drive vc alone while the filter holds the middle tap, then the filter is charged to the
       tap nearest the interpolated lock point.
     - The lf cell has separate pre_vc and pre_fil switches. lock_us is pending with the model.
   * - R8
     - The benches' budgets add up to 320 core-minutes, and a 1 mV preset error in the ten-cycle run
       drifts 26 ps, the whole agreement margin.
     - Misses CI's aim, makes model_agreement fragile
     - The loop bench refits only f(vc), Kv and Icp. Four cycles before the step measure the
       free-running offset.
     - Run times printed by each bench and CI's wall time. cycles_model_err_pct is pending with the model.
   * - S1
     - A control window fixed above vss lets a supply drop after lock push vc below the pump's
       compliance. Calibrated at 0.735 V with vc = 0.145 V, the same frequency at 0.665 V needs
       vc near 0.075 V, and the UP current collapses.
     - Loses lock after an allowed supply change
     - The window and the eight vpre taps are defined from VDD, as the loads' VSG of 0.345 to 0.545 V,
       so a lock point inside the window stays inside it at any supply. The pump's sink is sized to
       stay in saturation at vc = 0.12 V at ss.
     - The osc, push and spe benches use the VDD-referenced window. The run that calibrates at 0.735 V
       and holds lock at 0.665 V, and the reverse, is pending with the controller.
   * - S2
     - No run proves the division ratio. A chain that divides by 15 when set to 14 locks at 3.75 GHz
       with lock high, and the count row cannot see it because a locked loop makes the edge counts
       equal at any ratio.
     - Wrong output frequency with every row met
     - The loop bench runs the transistor divider at N = 14 to 18, at 4 GHz and at 1.2 times the top
       band's highest frequency, counts input cycles per output period and adds any error to
       cycles_count_err.
     - loop bench (cycle_count). At ff and ss_wire2x the bench stops before this check, which is
       listed as pending.
   * - S3
     - The band code's direction was not defined. Read as code 15 fastest, the search walks the wrong
       way on the real bank and ends in cal_fail.
     - Breaks calibration
     - Code 0 has every bank capacitor off and is the fastest band, code 15 the slowest. This is the
       band_bank cell's convention and the osc bench's.
     - osc bench (band frequencies printed by code). The model bench's frequency-against-code table,
       which the search and lock time will use, is pending with the model.
   * - S4
     - Pushing could pass without the bias circuits that set it, because the fixed-load bias and vsw
       would come from bench sources that follow VDD exactly. A real bias that follows 80% of a VDD
       change adds about 0.2 %/%.
     - Hides a failure of a binding row
     - The bias cell makes vfix and vsw, ring_stage and replica take vfix as a port, and the osc and
       push benches include the transistor bias cell with only vc forced relative to VDD.
     - push bench at every corner.
