# Programmable divider

The divider is a Vaucher chain of five TSPC 2/3 cells with the extended-range gates, covering every ratio from 8 to 63 from a 6-bit binary code. The integer mode uses N = 14 to 18, and the 100 MHz reference mode counts at 16 and locks at 35 to 45. Each cell divides its input by 2, or by 3 once in a whole division cycle when its p bit is set and its mod input is active. The last active cell asks for its swallow on every one of its own cycles, so the mod request travels from the slowest cell back to the fastest and is retimed by each cell's own clock on the way.

The ratio bits pass a bank of latches that is written three input periods before each output edge, so the pins may change at any time in the rest of the period and a ratio that changes every output cycle divides correctly. Cells outside the active chain are held in reset.

## Cell

Each div23 holds two TSPC flip-flops clocked by fin, both on the rising edge:

- the state flop, q+ = not(q or m·p), whose first stage is an AOI21,
- the mod flop, m+ = not(modin) and q, whose first stage is a NOR2.

fout is q through two inverters and modout is m inverted, so the mod lines are active low. The first stages see q only through two or three gates (qd, qbd), because a TSPC first stage discharges as soon as an input rises and q would otherwise reach it before the second stage has evaluated. In every stack the clock device sits next to the dynamic node. Keepers hold the second-stage nodes and both outputs in the phases where they would float, which the last cell needs at the lowest band (see the note on low-frequency leakage). rst, active high, forces qd and qbd high and pulls q and m low, so a cell in reset rests with its clock output low and its mod line inactive.

## Ratio range and chain length

The leading one of ndiv sets the chain's length, and the bits below it are the swallow bits of the active cells. N = 2^n + Σ p_k·2^k over the n active cells, with p_k = ndiv_k.

| N | Leading bit | Active cells | Idle cells |
|---|---|---|---|
| 8 to 15 | ndiv3 | 0 to 2 | 3 and 4 in reset |
| 16 to 31 | ndiv4 | 0 to 3 | 4 in reset |
| 32 to 63 | ndiv5 | 0 to 4 | none |

A code below 8 is not a valid ratio. The last active cell's mod input is forced active (mod3x = mod3 and not three, mod4x = mod4 and five), and each idle cell's reset is rst or its idle flag. When the chain grows, the cell that joins starts from its reset state, so its phase never depends on how long it was out. The cells' state at an output edge does not depend on the ratio, so a period at any ratio in a chain of the same length is the same whatever came before it.

The cell that joins has no swallow pending in its first period, so that period leaves out its p bit. In a logic model of the chain built from the cell equations (every pair of ratios from 8 to 63, each held for three periods), every wrong period was the first after a growth and was short by exactly the swallows of the joining cells, 8·p3 + 16·p4. No sequence that the modes make is affected: the fractional mode's ratios 11 to 22 join cell 3 with p3 = 0, and the 100 MHz mode's change from 16 to 35 to 45 joins cell 4 with p4 = 0. A mode write from 14 or 15 straight to 40 would give one short period, within the restart that every mode write makes.

## Ratio latches and the load edge

Every cell reads its p bit at its first clock edge after its own mod output rises, which puts the reads of a whole division cycle within the first 16 input edges after the output edge: cell 0 on the first, and at N = 35 to 45 the last on the fourteenth at most. The mod flops set again only at the end of the cycle, and cell 2's m2 rises exactly three input edges before the output edge at every ratio. That edge (mod2 falling) loads the latches:

- a chain of five inverters after mod2 and an OAI21 give a pulse of 21 to 63 ps on en, which opens a transmission gate into each latch,
- a clocked inverter holds each latch for the rest of the cycle,
- seven latches hold p0 to p4, five (ndiv5) and three (ndiv4 and ndiv5 both low),
- en is also high while rst is high, so the latches follow the pins while the chain is held and the first period after reset already has its ratio.

The ratio on the pins three input edges before an output edge is therefore the ratio of the period that this edge starts. A modulator clocked by div_clk has from one output edge to three input edges before the next to set the next ratio, and a change right after the output edge never reaches the cells' reads of the current period.

The load edge leaves a margin on both sides. From the logic model the last read of a period comes at least 4 input periods before the load (at N = 8 to 11), 8 at N = 14 and 15, 12 at N = 16 to 23 and 28 at N = 35 to 47. The first read after the load comes four input periods after it. The transistor runs below give the electrical side, from the divider check's N = 16 deck at the top frequency and its 16, 15, 16 sequence deck at 5.4 GHz, each rerun alone with the load nodes saved (schematic):

| Corner | Input | en after input edge E-3 | en width | Bits settled after en rose | en low to first read (edge E+1) | en low to the toggle's pin change |
|---|---|---|---|---|---|---|
| tt | 8.9 GHz | 78.5 ps | 29.0 ps | | 342 ps | |
| tt | 5.4 GHz | 80.3 ps | 28.5 to 29.4 ps | 9.6 ps | 631 ps | 490 ps |
| ss | 8.9 GHz | 102.5 ps | 39.7 ps | | 307 ps | |
| ss | 5.4 GHz | 103.9 ps | 39 to 40 ps | 12.1 ps | 597 ps | 469 ps |
| ff | 11.1 GHz | 62.1 ps | 21.3 ps | | 277 ps | |
| ff | 5.4 GHz | 63.0 ps | 20.6 to 21.3 ps | 8.0 ps | 657 ps | 505 ps |
| ss_wire2x | 8.9 GHz | 130.7 ps | 62.7 ps | | 256 ps | |
| ss_wire2x | 5.4 GHz | 132.2 ps | 62.2 to 62.9 ps | 13.8 ps | 546 ps | 435 ps |

The tightest are the pulse at ff, which writes the latches in 8 ps of its 21 ps, and the first read at the top frequency at ss_wire2x, 256 ps (2.3 input periods) after the latches close. The toggle's change after the output edge comes at least 435 ps after them.

## Ports

| Subcircuit | Ports | Function |
|---|---|---|
| div23 | fin fout modin modout p rst vdd vss | fin divided by 2, or by 3 once per cycle; modin and modout active low |
| divider | fin fout ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 ndiv5 rst vdd vss | fout pulses once every N input cycles, N from ndiv three input edges before the pulse; rst high holds the chain and opens the latches |

fout is the inverted mod line of the first cell, a pulse one input period wide whose rising edge is retimed by the first cell's clock. From reset no cell has a swallow pending, so the first output edge comes 2^n input edges after the release (16 at N = 16).

## Ratio check

The ratio check runs the divider on transistors with outbuf driving the first cell, as in the product. A pulse source with 20 ps edges drives outbuf's input through 200 Ω, and outbuf's ck_out carries 15 fF. Its first edge comes one input period after rst is released through 1 kΩ and a ctl_buf. fout carries 1 fF. Program bits that do not follow the toggle come from DC or PWL sources behind 2 kΩ, a ctl_buf's output resistance at tt, with {cwire} on each bit. Every deck sets rshunt because the divider has no operating point at -40 °C without it (see the note on the ff operating point).

| Case | Input | Ratios of the counted periods | Program |
|---|---|---|---|
| integer mode, and the 100 MHz mode's count | 1.2 times the top band's highest frequency | 14, 15, 16, 17, 18 in turn, one deck | scheduled |
| ratio changed every output cycle | 5.4 GHz | 16, 15, 16 | toggle |
| 100 MHz mode, loop closed | 5.4 GHz | 45, then 35, in the same deck after 16, 15, 16 | toggle |

The top frequency is 8.9 GHz at tt, ss and ss_wire2x and 11.1 GHz at ff, because the search visits every band. 35 to 45 are set from the preset on, when the loop closes on the searched band with vc within half a tap of the lock point, so they run at 1.2 times 4.5 GHz, the highest locked frequency. The sequence runs at the same frequency, since the modulator's ratios around 15 and 16 are used with the loop closed.

In the scheduled deck the pins change from one ratio to the next midway between the load of the period before and the load of the next period's own, 7 to 8.5 input periods from either. The deck starts at 14, so the start-up from reset takes 8 input periods, and the chain grows at 16 by cell 3, whose swallow bit is clear there.

In the toggled deck a static flip-flop on fout, reset with the divider, flips the program between two ratios at every output edge, as a modulator clocked by div_clk would. The bits that differ are driven from the flip-flop through an inverter and 2 kΩ. The sequence starts at 16, so that the chain shrinks to three cells and grows again. With the idle cells left dividing by 2 as in the four-cell divider, its third period reads 8 instead of 16. The toggle then runs on into 45 and 35. Each bit whose source differs between the two pairs (ndiv0, ndiv1, ndiv4 and ndiv5) is driven by a B source that weights its two sources by two PWL windows, which cross over midway between the loads of the third and fourth periods. The chain grows from four cells to five at 45, whose cell 4 swallow bit is clear. The check refuses a plan in which the chain grows into a cell whose swallow bit is set, because that first period is short by design.

The check reads fin, fout and all six program pins. Each whole output period counts the fin rising edges from one fout rising edge up to the next, and its ratio is read back from the pins two input periods before the period starts, after the load. A pin between 30 and 70% of the supply there fails the check. The figure adds, over every period of every case, |count - ratio| and the difference between the ratio read back and the planned one, and a planned period that the output never completed counts as off by its planned ratio. Each deck runs 2^n input periods for the start-up at its first ratio, the planned periods and one input period for the output's delay. The loop bench adds the figure to its own edge count for cycles_count_err.

| Corner | 14 to 18 at the top frequency | 45, 35 | 16, 15, 16 | Figure |
|---|---|---|---|---|
| tt | 14, 15, 16, 17, 18 | 45, 35 | 16, 15, 16 | 0 |
| ss | 14, 15, 16, 17, 18 | 45, 35 | 16, 15, 16 | 0 |
| ff | 14, 15, 16, 17, 18 | 45, 35 | 16, 15, 16 | 0 |
| ss_wire2x | 14, 15, 16, 17, 18 | 45, 35 | 16, 15, 16 | 0 |

These counts are from divcheck.check run alone at each corner with the loop bench's arguments (schematic), on the design of this note. In scratch copies at tt the sequence deck read:

- with idle cells not reset and their p bits gated low, as the four-cell divider's extension did, 16, 15, 8 (figure 8),
- with the load pulse taken from mod0, the output edge, 16, 16, 16 against 16, 15, 16 read back (figure 1),
- with idle cells not reset but keeping their latched bits, 16, 15, 16. A cell 3 left out with p3 = 1 divides by 3 and happens to rejoin in step in a strict alternation, which the logic model also shows. A sequence with two 15s in a row would catch it, and one that alternates 16 and 15 catches the failure that the four-cell divider had.

The check takes 360 s of CPU at tt against 106 s for the four-cell check of N = 14 to 18 at the top frequency, both started together on the same machine beside other work. The five-cell decks cost about 1.6 times as much per Newton iteration (ngspice's load time), from the latches and the fifth cell, and the two toggled decks add 179 input periods at 5.4 GHz (114 and 65). Over the four corners the check took 315 to 372 s of CPU.

The five-cell divider also makes the loop bench's whole-loop decks dearer. The alignment deck at tt took 104 s of CPU against 98 s with the four-cell divider, run side by side with the same time points (2158), and its load time 87.5 s against 78.0 s. The loop bench at tt (`signoff sim signoff/saiga.toml loop --corner tt`, schematic) ran through with every row it judges met and cycles_count_err 0, taking 29.2 core-minutes with the machine shared with other work.

## CPU of the ratio check

The check used to run each of 14 to 18 in its own deck from reset, 45 and 35 in a deck of its own, and the sequence in another, seven decks and seven start-ups. It now runs two decks, the scheduled one at the top frequency and the toggled one at 5.4 GHz, with every case, ratio and frequency as before and every period counted against its own ratio. The step is unchanged (50 points an input period, at most 5 ps, 2.5 ps below 0 °C), since the time points are set by that limit (about two thirds of all steps are at it) and longer steps stall ASAP7 transients at random.

We ran divcheck.check with the loop bench's arguments under `signoff sim` at each corner, through a scratch bench of a short script in a scratch copy of the configuration, before (main at bf57569) and after this change (ec62862), schematic. Each pair ran side by side on the same machine, shared with other work (load average 5 to 15 on 8 cores). Seconds of ngspice CPU:

| Case | tt before | tt after | ss before | ss after | ff before | ff after | ss_wire2x before | ss_wire2x after |
|---|---|---|---|---|---|---|---|---|
| 14 to 18 at the top frequency | 181.3 | 100.5 | 186.6 | 104.4 | 189.6 | 103.5 | 183.7 | 99.3 |
| 45, 35 | 133.1 | | 140.8 | | 169.4 | | 136.1 | |
| 16, 15, 16 | 79.1 | | 78.7 | | 103.1 | | 78.1 | |
| 16, 15, 16, then 45, 35 | | 166.6 | | 173.1 | | 213.3 | | 178.8 |
| check | 393.5 | 267.1 | 406.2 | 277.5 | 462.2 | 316.8 | 397.9 | 278.0 |

Before, 14 to 18 took 29.0, 31.9, 38.0, 41.4 and 41.0 s at tt. The time points of the check, which do not depend on the machine, went from 20943 to 14675 at tt, ss and ss_wire2x (9783 to 5647 for 14 to 18, 11160 to 9028 for the toggled cases) and from 25320 to 18184 at ff, where the toggled cases run at the cold 2.5 ps step. The CPU per time point stayed within 5%. Earlier runs at tt and ff, the two before runs together and then the two after runs together, gave 393.2 and 456.4 s before and 222.2 and 256.1 s after, so the same deck's CPU moves by up to a fifth with the machine's load. Over the four corners the check went from 1660 to 1139 s, 27.7 to 19.0 core-minutes of the loop bench.

Every case counted the same at every corner after the change as before: 14, 15, 16, 17 and 18 at the top frequency, 16, 15, 16 and then 45, 35 at 5.4 GHz, each period's count equal to its ratio read back, and the figure 0. The divider power of each case is printed but is no figure of the loop bench. It moved for 15 and 16 at the top frequency (24.96 against 23.29 µW and 27.99 against 28.45 µW at tt), because the period at 15 now holds the latch writes for 16 and the period at 16 follows 15 instead of the start-up, and by less than 0.5% elsewhere.

The breaks of the ratio check section, in scratch copies of the divider at tt, both checks run in full:

| Break | Before | After |
|---|---|---|
| idle cells not reset, p bits gated low | 8 (sequence 16, 15, 8) | 72 |
| load pulse from mod0 | 23 (sequence 16, 16, 16 against 16, 15, 16, and 33, 45 against 45, 35) | 13 |

With the idle cells dividing, the scheduled deck now also fails (16 after 15 counts 8, and the last period reads 17 back against a planned 18, which the read-back term counts), the sequence counts 16, 15, 8 as before, and 45 and 35 count 15 and 11. With the load on the output edge the sequence counts 16, 16, 16 as before, and 45 and 35 count 35 and 33. That toggled deck stalled once ("timestep too small") and ran through at half the step, which the check's retry does. No clean run stalled.
