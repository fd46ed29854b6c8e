# Logic bench

The logic bench runs the controller's RTL in Icarus under cocotb and closes it around a model of the analog loop. Each reference cycle, the model takes the controller's outputs as they stand after the ref_clk edge and returns the div_clk edges, and the lead and lag changes, up to the next edge. The bench prints `failures` (cases that missed) and `reset_unknowns` (from the controller's own reset test). The reset test also checks that bias_byp reads 1 in reset and in start, and a miss there counts as one more failure. Near its end it stops ref_clk for 100 div_clk cycles, so that the watchdog trips, and samples every output and register bit during the outage and after the reference returns. Both rows hold at one corner, since the cases carry every corner's parameters themselves. The same harness gives the model bench its lock_us at each corner, from that run's own measurements.

## Loop model

The model (tb/analog.py) follows the loop one reference period at a time.

- **Ring.** The band table gives each band's frequency at tap 0 and tap 7. Between the two taps a band follows the quadratic shape of the nearest band that has a measured tuning point in the middle of the window. Beyond the window the curve runs on straight with its end slope for 50 mV and is flat after that.
- **Closed loop.** With loop_en high and both preset switches off, the PFD, pump, filter and ring run in the cycle model of the model package, which steps from one reference edge to the next with the filter solved exactly. Icp = (8 + icode)·Iu is split between UP and DN by the measured up to down ratio, and both are on for the PFD's reset width. The filter may leave the window by 0.1 V before the pump is taken to run out of headroom.
- **Preset path.** While vpre drives the filter (pre_fil high), it moves toward the selected tap as a second-order response whose rate is limited. The three numbers are fitted to the bias bench's precharge run at each corner (table below). When pre_fil rises, vpre first takes the charge-weighted voltage of the two plates. With pre_fil low, vpre drives the ring's gates alone and settles with 2 ns.
- **Hold.** A filter that nothing drives keeps its charge, and vc floats when neither pre_vc nor loop_en is high.
- **Pump range.** With irange high (the 100 MHz mode) Icp = (8 + icode)·iu_ref100, split by up_to_down_ref100, the pump's unit and up to down ratio measured with irange high. Both keys are optional in a parameter set, both or neither. A set without them fails any case that runs the 100 MHz mode, at its start and again wherever the pump runs with irange high, and never falls back on the integer mode's unit.
- **Ratio change.** The divider takes each new ndiv at its next edge: the cycle in progress ends at the old ratio and every later cycle runs at the new one, with no ring cycle lost or added. That is the five-cell divider with its idle cells held in reset, which loads the ratio at the end of a cycle. The 100 MHz mode changes from 16 to N at the preset, with the loop open.
- **Divider.** div_clk rises each time the integrated ring phase passes N cycles, and falls half a divider period later. It is held while div_rst is high and leaves reset with a share of N already counted, which each case sets differently.
- **Bias filter.** From the reference edge at which bias_byp falls, the ring runs faster by f_off(t) = step·exp(-t/tau) + drift·(1 - exp(-t/tau)), with t taken from that edge. The step is the charge injection of the bypass switches and the drift the offset that the gate leakage of the ring's loads builds up through the filter resistors. While bias_byp is high the offset is 0, since the bypass settles within about 100 ns. The open-loop counts integrate the offset on the phase grid, and the closed loop holds it at its mean over each reference period, which keeps the phase at the period's end exact.
- **Lead and lag.** Each flag is sampled when its own pulse rises, its threshold past the reset width, so lead is set when the divider edge comes more than the lead threshold after the reference edge, and lag when it comes more than the lag threshold before it. Each corner's parameter set carries its own thresholds (table below). A set without them, such as the model bench's own, takes 30 ps on both sides.
- **Stopped reference.** The harness can hold ref_clk low for a while. The model then runs in steps of 0.5 ns with no reference edge, the ring keeps running on the band and vc that the controller drives, so div_clk keeps toggling, and any change of the controller's outputs is taken up at the next step. A DN pulse that no reference edge follows stays set and charges the filter up to the pump's headroom.

| Corner | Slew (V/µs) | Natural frequency (MHz) | Damping |
|---|---|---|---|
| tt | 2.61 | 10.9 | 0.38 |
| ss, ss_wire2x | 1.76 | 6.9 | 0.45 |
| ff | 3.85 | 17.5 | 0.35 |

The thresholds are the PFD cell's own on transistors, from `make crossings-leadlag` as recorded in the design note "PFD lead and lag threshold over corners". Each side is written as a bracket, the largest skew that left the flag clear and the smallest that set it, under the key lead_lag_threshold with its source, and the model takes the bracket's middle. A single measured figure, such as the spe bench's threshold of a new PFD, goes in as a bracket of two equal numbers. A bracket that is not two positive numbers in seconds below 1 ns, in rising order, or an entry without its source, is refused.

| Corner | Lead, clear to set (ps) | Lag, clear to set (ps) | Taken (ps) |
|---|---|---|---|
| tt | 30 to 35 | 30 to 35 | 32.5, 32.5 |
| ss | 40 to 50 | 40 to 50 | 45, 45 |
| ff | 20 to 25 | 20 to 25 | 22.5, 22.5 |
| ss_wire2x | 70 to 80 | 80 to 100 | 75, 90 |

The parameter sets (tests/cases/logic_params_*.json) hold the band table, tuning points, pump unit and ratio, PFD reset width and filter that the model bench printed at each corner in the clean-clone CI run of commit 908ac99. Each file names its source. The bias filter's three numbers (bias_step_hz, bias_drift_hz and bias_tau_s) are optional keys, and a set without them has no offset. A set that holds only some of them, a number that is not finite or a tau that is not positive is refused. The preset numbers come from the bias bench's precharge run of the same cells, which we ran once at each corner for this purpose. The model bench now makes the same run itself (about 16 s at tt) and writes its parameters in the same layout before it measures lock time.

## Cases

Each case starts from reset and is a test of its own. Every case that locks is checked against the rules of the model package, on the counts that the controller read:

- lock within 2 µs of the event that started the sequence (reset release, ndiv or mode write, or reference step), 2.5 µs in the 100 MHz mode (the specification's ref100_lock_time)
- in the 100 MHz mode, the counts are those of the divider at 16 over 16 and 32 reference cycles against N and 2N, icode is pick_icode_ref100 of N and kv_count, ndiv is 16 in start, search and trim and N from the preset on, and irange is high. In the integer mode ndiv is N and irange low throughout. In every case a record with irange high has ndiv 16 in start, search and trim and a ratio of 35 to 45 elsewhere.
- the bands visited are the binary search's path for those counts, and the band kept is search_band's with counts in place of frequencies
- the band after the trim is one that window_band allows for either reading of the band's and its neighbours' edge counts
- kv_count lies within the readings that the band's edge counts allow, and icode is pick_icode of kv_count (integer mode)
- the expected counts include the bias filter's offset. The search's takes its mean over the search, and the trim's readings span the lowest to the highest offset over the trim.
- vc at lock lies inside the window, the model's phase error is within the corner's lead and lag thresholds for the 16 cycles before lock and for the 100 cycles after it, and lock holds for those 100 cycles
- vc stays inside the window for the cycles after lock
- in every case, each rising edge of lock follows at least 14 cycles with no flag, as driven
- in every case, reference_lost reads 0 until the reference has stopped once
- in every case, bias_byp is 1 in every cycle spent in reset or start and 0 in every other, and it reads 1 at least once in reset. This covers its fall as the search begins, the trim, preset, acquire and lock, and its return to 1 after a restart. ndiv_while_locked and reset_in_search also check it in the start state after their restart.

| Case | Corner | What it does | Passes when |
|---|---|---|---|
| lock_<corner>_n<N> | each, N = 14 to 18 | reset, ndiv written, run to lock | the checks above |
| below_lowest_band_tt, _ss | tt, ss | reference at 0.9 of band 15's slow end over 14 | fail state within 1000 cycles, held for 300 with cal_fail set, the loop closed on band 15 |
| above_highest_band_tt, _ff | tt, ff | reference at 1.1 of band 0's fast end over 18 | the same on band 0 |
| bad_write_13, _19 | tt | lock, then 13 or 19 written to ndiv | ndiv still 16, bad_write set, lock held, bad_write cleared by a write of 1 |
| ndiv_while_locked | tt | lock at 16, then 15 written | the sequence restarts and locks at 15 with the checks above |
| reset_in_search | ss | N = 17, rst_n low for 3 cycles 60 cycles into the search | reset values on every output, ndiv back to 16, relock with the checks above |
| phase_step_acquire | tt | lock, then one reference period 1 ns longer | loss_of_lock set, acquire locks again, loss_of_lock sticky and cleared by a write |
| phase_step_auto_relock | ss | the same with auto_relock | search again and relock with the checks above |
| frequency_step_auto_relock | tt | lock, then the reference 2% faster | the same |
| frequency_step_out_of_band | tt | lock, then the reference 30% faster, beyond the band | acquire gives up, fail state held with cal_fail and the loop closed |
| pump_into_held_filter_ss, _ff | ss, ff | as a lock case, with the pump charging the held filter | the checks above |
| bias_drift_fast_tt, _slow_tt | tt | N = 16, bias filter with a drift of +20 or -20 MHz (0.5% of 4 GHz), a step of 0.3 MHz of the same sign and tau = 5.3 µs (265 kΩ and 20 pF) | the checks above, with lock held for 5000 cycles (3.8 tau) |
| reference_lost_after_lock | tt | N = 15, lock, then the reference stopped for 2 µs | cleared within 64 + 3 div_clk cycles, pump held off the filter with vc on its tap, ndiv kept, loss_of_lock and reference_lost set, then a restart from start and a lock with the checks above (design note "Reference watchdog") |
| reference_lost_in_search | ss | N = 17, the reference stopped for 1 µs 60 cycles into the search | the same, with no lock while it is stopped |
| bad_write_40 | tt | lock at 16, then 40 written to ndiv | as bad_write_13, and the mode still 0 |
| lock100_<corner>_n<N> | each, N = 35 to 45 | 100 MHz reference, reset, mode and ndiv written, run to lock | the checks above in the 100 MHz mode |
| below_lowest_band_ref100_tt | tt | 100 MHz mode, N = 35, reference at 0.9 of band 15's slow end over 35 | as below_lowest_band_tt |
| bad_write_ref100_34, _46, _16 | tt | lock at 40 in the 100 MHz mode, then 34, 46 or 16 written to ndiv | ndiv still 40, the mode still 1, bad_write set, lock held, bad_write cleared |
| fractional_mode_refused | tt | lock at 40 in the 100 MHz mode, then 0x02 written to the mode | the same |
| mode_to_ref100_while_locked | tt | lock at 16, then the mode written to 1 and the reference switched to 100 MHz from the next cycle | restart, ndiv 40, lock at 40 with the checks of the 100 MHz mode from the write |
| mode_to_integer_while_locked | tt | lock at 40 at 100 MHz, then the mode written to 0 and the reference switched to 250 MHz | restart, ndiv 16, lock at 16 with the checks of the integer mode |
| reference_lost_after_lock_ref100 | ss | 100 MHz mode, N = 38, lock, then the reference stopped for 2 µs | as reference_lost_after_lock, with ndiv at 16 while the sequencer is held in start and the ndiv register at 38 |

The tt, ss, ff and ss_wire2x parameter sets carry no measured pump range yet, so every case that runs the 100 MHz mode takes the synthetic set tests/cases/logic_range_synthetic.json (option pump_range). It holds twice each corner's integer unit and its up to down ratio, an exact doubling that no bench has measured, and a case's summary names it. A 100 MHz sequence gives up as hung after 500 cycles (5 µs, twice its lock time row).

The controller's clock is the reference, so a step moves ref_clk itself. The divider keeps its phase, and the PFD sees the step as a phase error of 1 ns (or a growing one), which sets the flags for many cycles.

The share of N that the divider holds when it leaves reset steps by the golden ratio from one case to the next. Each count therefore starts at a different phase of the divider, and a window can read either its floor or its ceiling. In the last run the trim's delta read the low end of its possible readings in 10 cases and the high end in 10, of 30.

## Results

Figures from the RTL closed around the model (logic bench, `signoff sim signoff/saiga.toml logic`, one start phase per case), with each corner's lead and lag thresholds. The bands and codes are the same as with 30 ps at every corner, since the thresholds move only acquisition, and the largest phase error over the 100 cycles after lock shows how much error the detector lets through.

| Corner | Lock time, N = 14 to 18 (µs) | With 30 ps at every corner (µs) | Bands | icode | Largest error after lock (ps) |
|---|---|---|---|---|---|
| tt | 1.57 to 1.63 | 1.57 to 1.63 | 9, 7, 6, 5, 4 | 12, 12, 10, 10, 10 | 8.0 to 10.3 |
| ss | 1.57 to 1.72 | 1.60 to 1.77 | 4, 3, 2, 2, 1 | 17 | 20.7 to 22.4 |
| ff | 1.51 to 1.57 | 1.45 to 1.57 | 15, 15, 14, 13, 11 | 7, 7, 9, 8, 9 | 3.6 to 18.4 |
| ss_wire2x | 1.41 to 1.63 | 1.51 to 1.74 | 4, 3, 2, 2, 1 | 17, 17, 13, 19, 17 | 35.7 to 45.3 |

At ss_wire2x the 75 and 90 ps thresholds let lock rise while the loop is still pulling in, with up to 45 ps of error in the 100 cycles after it. At ff the 22.5 ps threshold did not make lock chatter in any case, since the model has no noise, no pump mismatch beyond its measured up to down ratio and no static phase error, and its largest error after lock was 18.4 ps. A die with the 28 ps of error that the rows allow at ff would sit beyond the threshold, which the model cannot show.

Eight start phases for every N at ss gave 1.41 to 1.77 µs, and at tt 1.39 to 1.66 µs. The model bench at tt, with its own run's parameters and four start phases for every N, gave lock_us = 1.634 µs. The sequence up to the close takes about 1.25 µs, and acquisition, with its 16 clean cycles, the remaining 0.2 to 0.5 µs. Its length depends on the divider's phase against the reference when the loop closes, which is arbitrary.

| Case | Lock (µs) | Band, icode | Offset at lock, after the hold (MHz) | vc over the hold (V) |
|---|---|---|---|---|
| lock_tt_n16, no bias filter | 1.570 | 6, 10 | 0, 0 | 0.2933 to 0.2935 |
| bias_drift_fast_tt | 1.586 | 6, 10 | +5.27, +19.66 | 0.2945 to 0.2973 |
| bias_drift_slow_tt | 1.398 | 6, 12 | -4.74, -19.65 | 0.2894 to 0.2924 |

Both drift cases keep the band of the case without the filter, and the loop takes up the whole drift with vc moving by 3 mV, far inside the window. About a quarter of the drift has built up at lock. icode differs in the slow case because its start phase reads delta one lower (15, within 14 to 16). Every case passes (failures = 0 of 38 and the reset test's bypass check, reset_unknowns = 0). The whole bench took 101 s on the shared machine, and the two drift cases with their long hold about 24 s of it.

We checked that the figures can fail, each on a scratch copy:

- the planted fault (the search keeps a bit when the trial is slow) fails all 38 cases
- the controller's lead and lag inputs tied low fail all 34 cases of the time, most by a lock edge that follows flagged cycles and a phase error of 1 to 3 ns
- psel left out of the reset gives reset_unknowns = 3 and fails every case on an unknown output
- the watchdog's flag never set fails both stopped-reference cases, and a trip count of 100 fails both on the count (design note "Reference watchdog")
- 100 more start cycles in the controller move lock_us at ss from 1.76 to 2.16 µs
- bias_byp left out of the reset gives reset_unknowns = 1 and bias_byp not 1 in all 3 samples of the reset test. A reset value of 0 leaves reset_unknowns at 0 and the same 3 samples wrong.
- bias_byp not set again by a restart fails ndiv_while_locked alone, the one case that restarts without a reset
- bias_byp never cleared fails all 36 cases
- a drift of 10% in place of 0.5% fails both drift cases. The fast one loses lock and vc leaves the window while lock should hold, and the slow one drops lock with a phase error just over 30 ps.

### 100 MHz reference mode

Figures from the RTL closed around the model in the 100 MHz mode (logic bench, `signoff sim signoff/saiga.toml logic`, one start phase per case), with the synthetic pump range, so they show the controller's sequence and rule and not the product's loop gain.

| Corner | Lock time, N = 35 to 45 (µs) | Bands | icode | delta | Largest error after lock (ps) |
|---|---|---|---|---|---|
| tt | 1.95 to 2.09 | 9 to 4 | 13 to 15 | 17 to 23 | 0.5 to 1.6 |
| ss | 1.93 to 2.24 | 4 to 1 | 18 to 22 | 14 to 18 | 8.5 to 11.7 |
| ff | 1.90 to 2.10 | 15 to 11 | 10 to 13 | 20 to 25 | 0.6 to 4.8 |
| ss_wire2x | 1.90 to 2.22 | 4 to 1 | 19 to 24 | 12 to 17 | 11.4 to 13.6 |

Every case of the bench passes, 91 and the reset test's bypass check (failures = 0, reset_unknowns = 0). The 38 integer cases printed the same summaries as the bench on c3a1fec, before the mode, to the last digit (lock times, bands, codes, deltas, vc and errors). The sequence up to the close takes 1.51 µs at 100 MHz and acquisition the rest, so the 2.5 µs row keeps about 0.26 µs at the worst case here. mode_to_ref100_while_locked locked 2.04 µs after the write and mode_to_integer_while_locked 1.44 µs after it. In reference_lost_after_lock_ref100 the watchdog cleared the sequencer 67 div_clk cycles after the last reference edge, the limit of 64 plus its synchroniser, with div_clk at f/16.

We checked that the 100 MHz figures can fail, each on a scratch copy, with lock100_tt_n40 and lock100_ss_n35 (lock_tt_n16 alongside passed every time):

- ndiv left at N while the controller counts: both fail calibration (state fail on band 0, no lock within 5 µs), and both flag ndiv 40 with irange high in start
- the integer rule in place of the 100 MHz one: both lock, and both miss on icode (7 for delta 19 where the rule gives 14, and 13 for 14 where it gives 18)
- the synthetic pump range taken off the cases: lock100_tt_n40 fails at its start on the parameter set without iu_ref100
- the planted search fault (tests/faults/search_keeps_wrong_bit.patch) fails all 91 cases

The model bench's lock time in the 100 MHz mode comes from a second list in tb/test_lock.py, lock100_n<N>_phase<k> for N = 35 to 45 and four start phases of the divider each, spread over a period as in the integer list. A run registers one mode's list, chosen by SAIGA_LOCK_MODE (integer by default, or ref100), and test_lock.cases(mode) gives the same list by name. With the tt parameter set and the synthetic pump range (a scratch run of the whole list through the logic bench's runner), all 44 locked within 1.83 to 2.10 µs, and the four phases of one N spread by 10 to 260 ns, the worst phase a different one from N to N, so the list keeps four. It took 55 s of CPU, so a model bench at four corners would spend about 4 core-minutes more on it.

## Limits of the model

- The pump's current follows icode at once. In the pump's gate filter a code change dips the sink by up to 21% and takes about 210 ns to come within 1% (design note "Pump noise"), so the first part of acquisition runs at a lower gain than the model's.
- By default the model holds the filter while the trim counts, as the controller's design note ("Controller", Sequence) has it. The PFD and pump keep running then, because the divider is counted. With the model's pump on a held filter, the tap 0 count drives vctl to the pump's headroom and the tap 7 count back past the middle tap, and the filter ends the trim up to about 70 mV from where it started. The two pump_into_held_filter cases run this way and still lock within 1.71 µs, since the preset recharges the filter. The compliance limit of 0.1 V beyond the window is our estimate.
- When the reference stops, a DN pulse that began within the lag threshold before the missing edge keeps the lag level it was given for that edge. Only the controller's lag synchroniser on the stopped ref_clk reads the flag, so the cases do not depend on it.
- Noise, supply ripple and the band bank's settling are left out. The ring's frequency follows a band change at once.
- The bias filter's step, drift and tau in the two drift cases are our own choices (the step from the plan's few hundred kHz, tau from the cell's R and C at tt). No parameter set from the model bench carries them yet, so every other case runs without the filter. The closure of the bypass is taken as instant, and the frequency change it causes in start is not modelled, since nothing is counted there.

## Design failures met

- **Trim code off by a factor of two.** The controller's first icode thresholds were 294/(2u - 1) where pick_icode needs 2·294/(2u - 1). The bench read icode 1 for delta = 16, where pick_icode gives 10, and lock at tt and N = 16 did not hold, with the phase error reaching 39 ps. The thresholds were corrected in the RTL, and every case passes since.
- **Preset slower than the bias cell's recorded figures.** The design note "Bias cell and loop filter" (Results) gives 36 ns for the precharge's first 0.1 V at tt. The current cell takes 42.5 ns and settles to 1 mV in 126 ns with 18% overshoot, and at ss 64 and 198 ns. The 8-cycle preset thus covers about two thirds of a four-tap move at tt and 40% at ss. The lock cases still pass with margin of 0.23 µs at ss, so nothing was changed, but a longer preset would also cover the pump's settling after the icode change, as the controller's note suggests.

## Run time of a failing bench

The planted search fault fails every case, and each failing case used to wait 3000 reference cycles (12 us) for a lock and then run its hold, up to 5000 more cycles in the bias drift cases. The faulted bench took 295 s against 102 s for the clean one in the clean-clone run of c694c96. A sequence now counts as hung after 1000 cycles, twice the 2 us of the lock time row, and a case that has no lock by then skips its hold. Any lock that the old limit would have found after 4 us missed the lock time row already, so no case changes its verdict. With both changes the clean bench took 112.7 s (0 failures) and the faulted one 127.8 s (38 failures), run side by side beside other work.

The 100 MHz cases doubled the bench's CPU time. A 100 MHz reference cycle costs the model about 2.5 times an integer one, since the closed loop steps its phase every 10 ps and the open-loop counts integrate on a 1 ps grid over a period 2.5 times longer, and each lock case runs about 210 cycles to lock and its 100-cycle hold. Each lock100 case takes about 1.8 s of CPU. On this machine, one after the other with nothing else running, the bench took 120.1 s of CPU before the mode (38 cases) and 168.9 s with it (91 cases), and the faulted rerun 224.2 s with 91 failures. The hold stays at 100 cycles in both modes, as the lock detection does.
