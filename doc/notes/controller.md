# Controller

The controller (rtl/saiga_ctl.sv, module saiga_ctl) is synthesisable SystemVerilog on ref_clk, 250 MHz in the integer mode and 100 MHz in the 100 MHz reference mode. It starts the loop, searches the band, trims the pump current from the measured Kv, presets the filter, closes the loop and reports lock. A watchdog on div_clk restarts it when the reference stops (design note "Reference watchdog"). Every output comes from a flop except reg_rdata, which is a multiplexer over registers, and ndiv, which selects between the ndiv register and 16 under a flop of the sequencer. Icarus (-g2012), Verilator 5 and yosys with read_slang all read the file.

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | reference clock |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released on the second ref_clk edge |
| div_clk | in | 1 | divider output, asynchronous to ref_clk, up to about 620 MHz |
| lead, lag | in | 1 each | PFD flags, asynchronous, each through two flops |
| reg_addr | in | 4 | register address |
| reg_wdata | in | 8 | write data |
| reg_we | in | 1 | write strobe, one ref_clk cycle |
| reg_rdata | out | 8 | read data of reg_addr |
| band | out | 4 | band code, 0 fastest |
| icode | out | 5 | pump code, Icp = (8 + icode)·Iu·(1 + irange) |
| irange | out | 1 | pump unit doubled, high in the 100 MHz mode |
| ndiv | out | 6 | division ratio, binary |
| div_rst | out | 1 | divider reset |
| psel | out | 3 | vpre tap, 0 at the window's fast end, 7 at its slow end |
| pre_vc, pre_fil, loop_en | out | 1 each | vc driven from vpre, filter precharged from vpre, filter joined to vc |
| bias_byp | out | 1 | bypass of the ring bias low-pass closed |
| lock | out | 1 | lock detected |

## Counting

A 10-bit binary counter on div_clk drives a Gray-coded register, so a read catches at most one bit in motion. Two flops carry the Gray value into the ref_clk domain, where it is converted to binary. A window's count is the difference of the reads at its two edges, modulo 1024. Every read has the same latency of two flops, so nothing waits on a handshake, and a window of W reference cycles reads W·f/(R·fref) rounded either way, R being the ratio that the divider runs at (N, or 16 while the 100 MHz mode counts). Ten bits hold every window: the largest count is about 200, from 32 cycles of 10 ns with the top band at ff divided by 16 (about 620 MHz). The counter is reset straight from rst_n. div_rst holds the divider through the reset and for two cycles after the internal release, so no div_clk edge comes near the counter's release.

## Sequence

| Code | State | Outputs | Length |
|---|---|---|---|
| 0 | start | band 8, icode 12, psel 4, pre_vc and pre_fil high, loop_en low, bias_byp high | 10 cycles (4) |
| 1 | search | psel 4, pre_vc and pre_fil high, band on trial | 36 cycles a step (18), 4 or 5 steps |
| 2 | trim | pre_fil low, pre_vc high, psel 0 then 7 | 144 cycles, 288 with a band step (70, 140) |
| 3 | preset | psel at the interpolated tap, pre_vc and pre_fil high | 8 cycles (4) |
| 4 | close | pre_vc and pre_fil low, loop_en high | 1 cycle |
| 5 | acquire | as close | up to 256 cycles |
| 6 | locked | as close, lock high | |
| 7 | fail | as close, cal_fail set | |

Lengths in parentheses are those of the 100 MHz mode, whose counts and targets are given below. The search tries band | bit for bit = 8, 4, 2, 1, starting from band 0. Each trial waits 4 cycles and counts over 32. A count of 32 or more means the trial is not slower than the target, and the bit is kept. The search thus ends on the slowest band that is still fast enough, and the band after it has always been counted as the last slow trial, unless the search ends on band 15. When every trial is slow, band 0 is counted in a fifth step. Of the two, the band whose count lies nearer 32 is kept, and the faster on a tie. This is the rule of search_band in model/trim.py with counts in place of frequencies.

The trim holds the filter at the middle tap (pre_fil low) while pre_vc drives vc to tap 0 and then to tap 7. Each tap waits 8 cycles and counts over 64. If tap 7 still counts more than 64, the target lies below the band and the band steps up by one. If tap 0 counts fewer than 64, the target lies above it and the band steps down. The trim then runs again on the new band. The two counts give delta = count0 - count7, which kv_count reports, and

icode = clamp((2·294 + delta) / (2·delta) - 8, 0, 31)

with integer division, the rule of pick_icode in model/trim.py. No divider is built. The quotient reaches u exactly when delta ≤ 2·294/(2u - 1), so the code is found by 31 comparisons with constants. The preset tap is round(7·(count0 - 64)/delta) with halves rounded up, found the same way by seven comparisons.

bias_byp closes the bypass switches across the resistors of the ring's bias low-pass (cells/bias_lpf.sp), so that vfix and vsw settle with the bias cell while the controller is in reset and in start. It is high in those two and low in every other state. Its flop resets to 1 and falls on the edge that leaves start, so the search's first count already runs with the filter in. Every entry into start closes it again (reset, a start write, a valid ndiv write). A relock and the auto-relock after a loss of lock go straight to search, so they leave the filter in, and the bias nodes keep the charge they settled to. With PRESET_CLOSED the controller leaves reset in acquire, and bias_byp is 0 from reset on.

When the bypass opens, the ring's frequency takes a step from the switches' charge injection and then drifts with the filter's RC (5.3 µs at tt) toward the offset set by the gate leakage of the ring's loads through the resistors. The search and the trim see the part of this that has built up by then as part of the band, and the loop removes the rest after lock.

After the preset and the one-cycle close, acquire waits for 16 consecutive cycles with neither lead nor lag, then asserts lock. In the locked state a 32-cycle history of the flags is kept. When 4 of the last 32 cycles carry a flag, lock drops and loss_of_lock is set.

When no reference edge reaches div_clk's side for 64 div_clk cycles, the watchdog clears the sequencer at once through the reset synchroniser, which holds it in start (lock low, pre_vc and pre_fil high, loop_en low, vc on tap 4) and sets loss_of_lock and reference_lost. The registers and the divider hold keep running on rst_n alone, so ndiv is kept and div_clk keeps running. The first reference edge after the outage releases the clear, and the sequence restarts from start two ref_clk edges later.

In the controller check, where the ring settles as soon as the loop closes, a write of ndiv is followed by lock 324 cycles (1.30 µs) later. A real loop adds its acquisition time beyond the 16 clean cycles. A search that ends on band 0 adds 36 cycles, and a trim step adds 144.

## 100 MHz reference mode

With the mode register's bit 0 set, the reference is 100 MHz and N runs from 35 to 45 (3.5 to 4.5 GHz in 100 MHz steps, 40 by default). The ring, bands and filter are the integer mode's. The counts would be 2.5 times shorter at ratio N, so the divider runs at 16 while the controller counts, and ndiv only takes N from the preset on:

| State | ndiv in the 100 MHz mode |
|---|---|
| start, search, trim | 16 |
| preset, close, acquire, locked, fail | N |

The search counts over 16 reference cycles against N, and the trim over 32 at each tap against 2N, which keeps the counts near those of the integer mode (delta about 18 ± 1 against 13 ± 1). The preset tap is taken from (count0 - 2N) and delta with the same rule as before. The select of ndiv is a flop (divide16) that every entry into start or search sets and the entries into preset and fail clear. Its reset value is 1, so a clear by the watchdog puts ndiv at 16 at once in this mode, while the integer mode keeps N through an outage.

The divider takes a new ratio at the end of the cycle in progress, with the cells outside the active chain held in reset (architecture, section Modes). The change from 16 to N at the preset therefore gives one clean cycle at 16 and then N, which the logic bench's loop model assumes too. The loop is open then, and acquire takes the divider's phase as it finds it.

### Trim rule

At ratio 16 the count difference no longer carries 1/N, so the rule takes N in:

8 + icode = (2·677·N + 64·delta) // (128·delta), clamped to icode 0 to 31

which is C·N/delta rounded with halves up, C = 677/64, the same integer arithmetic as pick_icode_ref100 in model/trim.py. The constant aims the loop gain Icp·Kv/N at 0.92 of the integer mode's on the same filter (design review R24). With the taps 0.2 V apart, the integer mode's delta is 64·0.2·Kv/(N·250 MHz) and its rule 294/delta holds Icp·Kv/N at 294·Iu·19.53 MHz. In the 100 MHz mode delta is 32·0.2·Kv/(16·100 MHz), so Kv/delta is 250 MHz and the doubled unit gives Icp·Kv/N = 2·Iu·C·250 MHz. 0.92 of the integer gain needs C = 10.57, and 677/64 = 10.58 is the nearest step of 1/64 above it.

The controller finds the code without a divider of general width. With M = 677·N // 32 the quotient equals (M + delta) // (2·delta), and a fixed six-step restoring divide gives it. M is a table of the eleven ratios (740 to 952). Every N gives code 0 from delta = 57 up, so delta enters saturated at 63. We compared the ways to build it with yosys on the slow ASAP7 Liberty files alone (read_slang, synth, abc, cell area):

| Form | Cell area (µm²) |
|---|---|
| 31 comparisons 32·(2u - 1)·delta ≤ 677·N with constant multiplies | about 2300 generic gates, not mapped |
| 31 comparisons of delta with thresholds tabulated by N | 27.4 |
| six-step restoring divide with M tabulated | 22.7 |
| the divide run sequentially over the preset's cycles, with its first step in the trim's last edge | 35.3 |

The sequential divide needs the first step (M - 15·delta and two comparisons) at the trim's last edge anyway, and its registers cost more than the rest of the array, so the combinational divide is the smallest. At first it set icode at the preset's entry from the counts, as the integer mode does, but that path (Gray to binary, the window's count, delta, then the divide) took 4.5 ns at the slow corner, and the flow stopped after the floorplan at -513.5 ps of setup slack. The divide now starts from kv_count, the register that already holds delta, and sets icode on the first edge inside the preset. icode thus changes 40 ns before the loop closes in the 100 MHz mode (36 ns in the integer mode), both short against the 250 ns that the pump's mirror gates take to settle (icode-settle in the pending list).

### Fixed waits

The waits are set in time, so that the 100 MHz sequence is not 2.5 times longer (design review R25):

| Wait | Integer mode, cycles of 4 ns | 100 MHz mode, cycles of 10 ns |
|---|---|---|
| start | 10 (40 ns) | 4 (40 ns) |
| search, before each count | 4 (16 ns) | 2 (20 ns) |
| trim, before each count | 8 (32 ns) | 3 (30 ns) |
| preset | 8 (32 ns) | 4 (40 ns) |

Lock detection is the same in cycles (16 clean cycles, 4 flags in 32, 256 cycles of acquire), so it takes 2.5 times longer in time. Start counts up from 0 to its mode's last cycle rather than down, because the watchdog's asynchronous clear cannot load a length that depends on the mode. The sequence up to the close takes 151 cycles (1.51 µs), 169 with a fifth search step and 221 with a trim step.

The watchdog's 64 div_clk cycles are unchanged. div_clk runs at 100 MHz or faster in this mode, and a 50 MHz reference toggle aliases only for a div_clk period near a multiple of 20 ns, which no band reaches.

## Registers

| Addr | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0 | control | 0 start, 1 relock, 2 auto_relock, 3 manual_band | R/W, bits 0 and 1 read 0 | 0 |
| 1 | ndiv | 5:0 N | R/W, 14 to 18 accepted in the integer mode, 35 to 45 in the 100 MHz mode | 16 |
| 2 | band | 3:0 | reads the band in use, a write sets the manual band | 8 |
| 3 | icode | 4:0 | R | 12 |
| 4 | status | 0 lock, 1 loss_of_lock, 2 cal_fail, 3 bad_write, 6:4 state, 7 reference_lost | R, a 1 written to bit 1, 3 or 7 clears it | 0 |
| 5 | kv_count | 7:0 delta of the last trim, 0 when not positive, 255 at most | R | 0 |
| 6 | search_count | 7:0 last search count, 255 at most | R | 0 |
| 7 | version | 7:0 | R | 8'h04 |
| 8 | mode | 0 ref100, 1 fractional (not built) | R/W, a write with bit 1 set is refused | 0 |
| 9 to 15 | | | read 0 | |

The version was raised to 8'h02 when bias_byp joined the ports, to 8'h03 with the watchdog, when the state field moved to bits 6:4 and bit 7 became reference_lost, and to 8'h04 with the mode register, irange and the sixth ndiv bit. A valid mode write loads that mode's default ratio into ndiv (16, or 40 with ref100) and restarts the sequence from start, so that a restart never aims outside the bands. Bits 7:2 of a mode write are ignored. The parameters PRESET_MODE and PRESET_NDIV set the reset values of the mode and ndiv registers, so that a settling run can leave reset closed in the 100 MHz mode (PRESET_CLOSED). PRESET_NDIV must be a ratio of PRESET_MODE. In the 100 MHz mode the rule's table gives code 0 for any other N. While the reference is stopped, bits 1 and 7 read 1 from the watchdog's own flag, since no ref_clk edge can set them. Writing 1 to start, a valid ratio to ndiv or a valid mode restarts the sequence from start. Writing 1 to relock restarts it from search. Writes in the two cycles after rst_n rises are ignored, because the internal reset is still held.

## Special cases

- Calibration fails (cal_fail set, state fail) when the trim misses on band 0 or band 15, misses again after its one step, or measures delta ≤ 0, and when acquire sees no lock within 256 cycles.
- In fail the loop is closed on the band reached, and lock is asserted only after 16 clean cycles. cal_fail is cleared by the next start or relock.
- On loss of lock the controller goes back to search if auto_relock is set, and to acquire otherwise. loss_of_lock stays set until it is cleared by a write.
- A stopped reference sets loss_of_lock and reference_lost in any state, mid-search included, and the sequence always restarts from start when it returns, whatever auto_relock says. With PRESET_CLOSED the restart, like reset, goes to acquire with the loop closed.
- An ndiv write outside the mode's ratios (14 to 18, or 35 to 45) leaves ndiv and the sequence alone and sets bad_write until it is cleared. The whole byte is compared, so 0x2E (low bits 14) is refused. 40 is refused in the integer mode and 16 in the 100 MHz mode.
- A mode write with bit 1 set leaves the mode, ndiv and the sequence alone and sets bad_write.
- With manual_band set the search is skipped and the trim runs on the band register's value. The trim does not step away from a manual band, so a miss there sets cal_fail.

## Design failures met

- The first icode comparisons used 294/(2u - 1) as the threshold instead of 2·294/(2u - 1). The controller picked icode 1 for delta = 16, where pick_icode gives 10. A check of every delta from 1 to 1023 against pick_icode now runs with the controller's own check.
- The first reset test clocked the controller before rst_n fell. With reset_n unknown the state decoder took its default branch, which loads band, icode, psel and lock, so a copy with the reset of icode removed still read reset_unknowns = 0. The test now asserts reset before the first clock edge, and the same copy reads 10.
- The first 100 MHz trim divided delta straight from the counts at the trim's last edge. That path took 4.5 ns at the slow corner against the 4 ns clock, and the flow stopped after the floorplan at -513.5 ps. The divide now starts from kv_count one cycle later (Trim rule).

## Checks

| Check | Command | Result |
|---|---|---|
| lint | verilator --lint-only -Wall rtl/saiga_ctl.sv, also with -GPRESET_CLOSED=1 -GPRESET_MODE=1 -GPRESET_NDIV=6'd40, and the co-simulation wrapper | no warnings |
| synthesis | yosys: read_slang, synth -top saiga_ctl, no latch cell allowed | 217 flops, no latches |
| reset test | Icarus: tb/reset_tb.sv | reset_unknowns = 0 over every output and all 16 addresses, bias_byp 1 in all 5 samples of reset, start, a stopped reference and the start after a mode write |
| controller check | python tb/ctl_check.py (Icarus) | failures = 0 over 99 band laws and ratios in the integer mode, 128 in the 100 MHz mode, and 10 other cases; the rules checked for every delta from 1 to 1023 and, in the 100 MHz mode, every N from 35 to 45 |
| unit tests | pytest tests/test_controller.py | the rules against model/trim.py, the registers of both modes, and a planted wrong constant and default ratio each caught |
| flow | signoff sim signoff/saiga.toml flow | setup slack 254.0 ps (slow, on the rst_n bound), hold slack 17.9 ps (fast), 0 violations, 352.7 µm² of cells, with the 100 MHz mode (run M in the design note "Controller flow") |
| co-simulation | signoff sim signoff/saiga.toml loop --corner tt | settle_lock = 1, lock after 26 cycles, settle_err_ps = 15.61, with the watchdog; not rerun with the wider vectors of the 100 MHz mode (design note "Controller co-simulated in the settling run") |

The controller check drives div_clk from a band law f = top/(1 + step·b)·(1 - span·(tap/7)^bend) and takes the expected band, the trim's step and the icode from model/trim.py. In the 100 MHz mode it runs the reference at 10 ns, and the ring follows the ndiv register's N while div_clk divides by the ndiv port, so counting at 16 is what the check sees. There a write of the mode is followed by lock 168 cycles (1.68 µs) later. Where a count can read either side of a threshold, it only checks that the band reaches the target. It also covers resets mid-sequence, flag bursts around the loss-of-lock limit, an acquire time-out and the register block.

Note that icode changes 9 cycles (36 ns) before the loop closes, while the pump's mirror-gate filter takes about 250 ns to settle, so the first part of acquire runs at a pump current between the default and the trimmed one. A preset of about 64 cycles would cover it and add about 220 ns to lock.
