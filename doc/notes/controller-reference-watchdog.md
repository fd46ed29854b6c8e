# Reference watchdog

Every flop of the controller except the divider's Gray counter runs on ref_clk. Before this change a reference that stopped after lock left lock high and the status reading locked, while the PFD's DN flop stayed set and the pump ran vc to its rail (design review R18). The watchdog lives on div_clk, which keeps running because the ring free-runs on its band.

## Design

A flop on ref_clk (ref_toggle) changes on every reference edge. Two flops on div_clk carry it across, a third holds the value seen last, and a 6-bit counter counts div_clk cycles since the last change. After 64 cycles without one, ref_lost is set. The next change that reaches the div_clk side clears it.

ref_lost clears the sequencer at once. It is ANDed with rst_n into the asynchronous clear of the reset synchroniser, so the sequencer's flops (state, codes, lock, the lead, lag and Gray synchronisers) are cleared asynchronously and released on the second ref_clk edge after ref_lost falls, exactly as after rst_n. The register block, the sticky status bits, ref_toggle and the divider hold have a second synchroniser of their own that rst_n alone clears. A lost reference therefore keeps ndiv, the control bits and the manual band, and div_rst stays low. If the watchdog also held the divider, div_clk would stop, the watchdog would never see the returning toggle, and the controller would hang.

| Item | Value |
|---|---|
| Trip | 64 div_clk cycles without a toggle, plus 3 for the synchroniser and the change detector |
| Trip time at lock | about 270 ns with div_clk near 250 MHz, longer as DN slows the ring |
| While tripped | lock 0, state start, band 8, icode 12, psel 4, pre_vc 1, pre_fil 1, loop_en 0, bias_byp 1, div_rst 0, ndiv kept |
| Status | loss_of_lock (bit 1) and reference_lost (bit 7) read 1, state (bits 6:4) reads start |
| Release | first reference edge, 2 to 3 div_clk cycles, then 2 ref_clk edges |
| Version | 8'h03 |

The status register had no free bit, so the state field shrank to bits 6:4 (the eight states need three), and bit 7 is reference_lost. Writing 1 to bit 7 clears it, like bits 1 and 3. While ref_clk is stopped no flop on it can be set, so the status read ORs ref_lost into bits 1 and 7. ref_lost stays high until after the first edge of a returning reference, and that edge sets both sticky bits, so the read never shows them clear in between. The watchdog sets loss_of_lock whatever the state, since a stopped reference makes the last lock meaningless.

The restart is the one after rst_n or an ndiv write: start (bias bypass closed), search, trim, preset and acquire. No new path in the sequencer is involved.

## Holding the pump off

The outputs that the cleared sequencer drives are the start state's, so levels/saiga_analog.sp needs no new pin. With pre_fil high, both plates of the filter (vctl and x) are tied to vpre through the preset switches, with pre_vc high vc is driven from vpre, and with loop_en low vc is cut off from vctl. The pump's output current, which a stuck DN keeps at its full Icp, then flows into the vpre buffer instead of the filter. The buffer sinks it through its NMOS output device. vc sits at tap 4 and the ring runs at band 8 there, at a frequency that does not depend on how long the reference stays away. The same state already carries the PFD's arbitrary duty during start and search, where it compares the reference with an unrelated divider.

A DC operating point of the bias and lf cells (schematic, tap 4, pre_vc and pre_fil high, loop_en low, 810 fins of ring gate on vc) with a DC current into vctl in place of the pump gave:

| Corner | vc at 0 µA (V) | vc shift at 30 µA (mV) | vc shift at 40 µA (mV) | vctl shift at 40 µA (mV) |
|---|---|---|---|---|
| tt | 0.2701 | +0.42 | +0.54 | +13.3 |
| ss | 0.2320 | +0.96 | +1.21 | +18.6 |
| ff | 0.3061 | +0.27 | +0.36 | +9.9 |

A stuck DN sources Icp into vctl, and Icp at the codes the trim picks lies between about 25 and 40 µA, so vc holds tap 4 within about 1.2 mV at every corner checked (an UP current of 40 µA would move it by -2.2 mV at ss). vctl sits one switch drop away from vpre. These were scratch decks, not part of a bench, and the transient with the PFD's stuck DN on transistors has not been run.

Note that the watchdog bounds the excursion in time, not in size. In the 67 div_clk cycles before the trip, DN charges the filter at Icp/(C1 + C2), about 1 V/µs, so in the logic bench's loop model vc rose from 0.251 V at lock to the pump's headroom (0.455 V at tt) before the clear brought it back to tap 4. A shorter count would cut the excursion, but a restart follows in any case.

## Timing

The flow's SDC bounds the new crossings to one div_clk period with no hold check, as for the Gray count: ref_clk into toggle_pipe[0], and div_clk (ref_lost) into the reset synchroniser's clear, the sticky status flops and the reg_rdata ports. ref_lost has stood for 64 div_clk cycles when a ref_clk flop first samples it, and the sticky flops already hold 1 when it falls, so neither sampling can catch an edge in motion except when a reference returns exactly at the trip.

With PRESET_CLOSED (the loop bench's co-simulation only) the sequencer's clear leaves it in acquire with the loop closed, as reset does there. The settling run never stops its reference.

## Logic bench cases

The harness stops ref_clk low for a set time after a normal cycle. The loop model then runs in steps of 0.5 ns with no reference edge: the ring keeps running on the band, vc and codes that the controller drives, so div_clk keeps toggling, and the model takes up any change of the controller's outputs at the start of the next step. A DN pulse that no reference edge follows stays set and charges the filter. The status register is read at every step.

| Case | Corner, N | Outage | div_clk cycles in the outage | Cleared after (div_clk cycles) | vc in the outage (V) | vc at its end (V) | Relock after the return (µs) | Band, icode after |
|---|---|---|---|---|---|---|---|---|
| reference_lost_after_lock | tt, 15 | 2 µs | 476 | 67 | up to 0.455 | 0.2693 (tap 4) | 1.66 | 8, 12 |
| reference_lost_in_search | ss, 17 | 1 µs, 60 cycles into the search | 170 | 66 | 0.2343 | 0.2343 (tap 4) | 1.69 | 2, 17 |

Each case passes when the sequencer reads start with lock low within 64 + 3 div_clk cycles of the last reference edge, every later step of the outage shows lock 0, loop_en 0, pre_vc and pre_fil 1, div_rst 0, ndiv unchanged, and loss_of_lock and reference_lost set, and vc ends within 5 mV of the held tap. After the return the sequence must pass start before its first search, lock within 2 µs with every check of a lock case (search path, trim, delta and icode, 100 held cycles), keep both sticky bits, and clear them on a write of 1. In every case of the bench reference_lost must read 0 until the reference has stopped once. Both cases passed in the logic bench run of this change (38 cases, failures = 0).

We checked on scratch copies that the cases can fail:

- ref_lost never set (the watchdog removed in effect): both cases fail. After lock, lock stayed 1 through the outage, the sequence did not restart, and the loop "relocked" with no search or trim. In mid-search the search resumed where it had stopped, and the sequence ended in fail on band 4 with cal_fail set and no lock within 12.4 µs. In the reset test bias_byp read 0 in the sample taken while the reference was stopped.
- a trip count of 100 in place of 64: both cases fail, cleared after 103 and 102 div_clk cycles.
- ref_lost left out of the div_clk reset: reset_unknowns = 2 (status bits 1 and 7).

## Design failures met

- **Sticky bits set asynchronously.** The first cut set loss_of_lock and reference_lost through an asynchronous set from ref_lost beside their asynchronous reset. Icarus and Verilator took it, but yosys with read_slang refused the flop ("multiple asynchronous loads unsupported"). The bits are now set synchronously by ref_lost, and the status read ORs ref_lost in until the first returning edge has set them.
