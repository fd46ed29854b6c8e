# Controller flow

The controller (saiga_ctl) is taken from its RTL to a routed, filled block with a GDS by the stock OpenROAD-flow-scripts flow for ASAP7. flow/run.sh runs the steps synth, floorplan, place, cts, route and finish with flow/config.mk and flow/saiga_ctl.sdc, and then draws the block with KLayout (flow/draw.py generates doc/controller_routed.png). The flow bench (benches/flow.py) runs the script once in its own folder and prints the worst setup and hold slack over both corners and a count of violations, which the rows setup_slack, hold_slack and route_clean judge.

## Settings

| Setting | Value | Reason |
|---|---|---|
| Synthesis corner | CORNER = WC | the platform maps at its fast corner unless told otherwise |
| Timing corners | CORNERS = slow fast, with the WC and BC NLDM lists | repair and the final report see both corners in one session |
| ref_clk | 4000 ps | 250 MHz reference |
| div_clk | 1600 ps | the divider reaches about 620 MHz on the top band at the fast corner |
| Uncertainty | 20 ps on both clocks | |
| Derate | set_timing_derate -early 0.95 and -late 1.05 | 5% on cells and nets, early and late |
| Register ports | 800 ps max and 0 min against ref_clk, BUFx2 driver, 2 fF load | |
| rst_n, lead, lag | 400 ps max delay, no hold check | asynchronous inputs into synchronisers or resets |
| Gray count into gray_meta | 1600 ps max delay from div_clk, no hold check | keeps the skew of the Gray bits below one count |
| Watchdog crossings | 1600 ps max delay, no hold check: ref_clk into toggle_pipe[0], div_clk into reset_pipe, loss_of_lock, reference_lost and reg_rdata | bounds the reference watchdog's paths |
| Floorplan | core utilisation 40%, aspect ratio 1, margin 1 µm | |
| Placement density | 0.60 | |
| Cell padding | 2 sites on each side, in global and detailed placement | room between neighbouring cells' pins, so the search for pin access points takes about a third of the time |
| Repair margins | hold 20 ps, setup 0 | the hold margin covers the step from the router's estimate to extracted parasitics |
| Detailed routing | at most 20 iterations, with the access points that the global route step found (-no_pin_access) | bounds the router by a count, so an unroutable block ends with a DRC count, and the access points are searched for once |
| Threads | NUM_CORES = 1 | |

The flow's work is bounded by counts where the stock scripts allow it. The detailed router stops after 20 iterations and the antenna repair after the flow's default of 5 rounds. The stock scripts give repair_timing no pass limit (MAX_REPAIR_TIMING_ITER is documented but not passed on in this version), so the repair ends by its own rule. The bench's time-out of 2400 s only guards against a hung tool and fails the bench.

The SDC is in ps and fF, the units of the ASAP7 Liberty files. Every stage after synthesis reads the SDC that the stage before it wrote, and the derate survives into 6_final.sdc.

The RTL synchronises everything that crosses between the clocks. The Gray count on div_clk enters the ref_clk domain through two flops (gray_meta, gray_sync), lead and lag pass two flops each, and rst_n is released through the two-flop reset synchroniser. The reference watchdog adds two more: ref_toggle enters the div_clk domain through toggle_pipe, and ref_lost, a level that stands for at least 64 div_clk cycles, clears the reset synchroniser, sets the sticky status bits and reaches reg_rdata through the status read. The two clocks are therefore treated as asynchronous. They are not cut by set_clock_groups, because that would also remove the bound on the Gray paths. Instead every crossing has a set_max_delay with -ignore_clock_latency and a set_false_path -hold. Synthesis merges the top Gray bit with div_count[9], so the Gray paths are named from the clock div_clk and not from the registers.

The flow's `make lvs` fails as installed (Tool notes, section Flow and build), so run.sh leaves it out and no LVS is run on the block. The block's wiring is judged only by the detailed router's DRC count.

## Figures

The bench reads three metrics files of the run. The per-corner slacks and powers are recorded by flow/corner_metrics.tcl after the final report, because the flow's own slack metric is the worst over both corners and its power metric holds whichever corner was reported last. The bench checks that the flow's overall slack equals the worse of the two corners, and that the time unit is 1ps. A missing file or key, a value that is not a number, a flow that exits non-zero and a time-out all make the bench fail without a figure.

The figure violations is the sum of the DRC errors left by the detailed router and the max-slew and max-capacitance violations of the final report. Setup and hold violation counts are not added, since setup_slack and hold_slack judge the same paths and say by how much. The router's antenna count is in the metrics but is not counted.

Run A is `signoff sim signoff/saiga.toml flow` at ef88ac7. Run 0 was the first run of the script, with the earlier settings (no routing bound, no power by corner), and gave the same slacks, violations and area as run A.

| Figure | slow | fast | Run |
|---|---|---|---|
| Worst setup slack | 344.1 ps | 374.4 ps | A |
| Worst hold slack | 60.4 ps | 17.6 ps | A |
| Total power | 1.45 mW | 2.35 mW | A |

| Figure | Value | Run |
|---|---|---|
| setup_slack_ps | 344.1 | A |
| hold_slack_ps | 17.6 | A |
| violations | 0 (DRC 0, max slew 0, max capacitance 0) | A |
| Standard cells | 2714, 295.7 µm² | A |
| Core and die | 646.9 µm² and 757.2 µm² | A |
| Detailed routing | 384, 33, 21 and 0 DRC errors after iterations 0 to 3 | 0 |
| Flow CPU time | 1235 s (20.6 core-minutes), wall time 1240 s | A |
| Flow CPU time | 1020 s (17.0 core-minutes), wall time 1024 s | 0 |

The worst setup slack of run A lies on the 400 ps bound from rst_n to the reset pins of div_count, not on a register path. Timed again at the slow corner alone, from run A's final database and parasitics, the worst register path has 939 ps of slack on div_clk (div_count[9]) and 1384 ps on ref_clk (psel[0]), and check_setup finds no unconstrained endpoint, no loop and no register with two clocks. The Gray paths have 1436 ps of slack against their 1600 ps bound.

Run W is `signoff sim signoff/saiga.toml flow` on the controller with the reference watchdog, beside other work. It gave setup_slack_ps = 257.2 (slow, 342.5 at fast), hold_slack_ps = 17.2 (fast, 63.3 at slow) and violations = 0, with 301.5 µm² of cells and 1269 s of flow CPU time. The worst setup path is still the 400 ps bound from rst_n to the reset pins of div_count. It lost 87 ps against run A because rst_n now also clears the watchdog's div_clk flops and a second reset synchroniser, so it drives a larger tree. The worst register path has 948.6 ps of slack on div_clk (div_count[9]), and after CTS the worst setup slack was 244.3 ps.

Runs S0, S1 and R are `signoff sim signoff/saiga.toml flow --corner tt`. S0 is at 8072159, whose flow is that of run W and of the clean-clone run of c694c96, and gave run W's figures to the last digit. S1 is at 7aa82ef (padding and reused access points, with the placer's timing and routability modes off), and R at 73d92c8 with the settings above. S0 and S1 ran side by side. S2 and R2 repeated S0 and R side by side and gave the same figures to the last digit, with 1060 and 885 s of bench CPU time (16.5% less), while run R's own 1057 s came at a time when the router's first pass took 40% longer for the same work.

| Figure | S0 | S1 | R |
|---|---|---|---|
| setup_slack_ps (slow) | 257.2 | 233.2 | 253.1 |
| Setup slack at fast | 342.5 ps | 323.3 ps | 338.4 ps |
| hold_slack_ps (fast) | 17.2 | 18.1 | 18.0 |
| Hold slack at slow | 63.3 ps | 64.0 ps | 62.3 ps |
| violations | 0 | 0 | 0 |
| Worst setup slack after the floorplan and after CTS | 277.3 and 244.3 ps | 277.3 and 229.1 ps | 277.3 and 245.9 ps |
| Standard cells | 2764, 301.5 µm² | 2888, 314.2 µm² | 2783, 305.0 µm² |
| Timing repair buffers | 269 | 306 | 289 |
| Core and die | 649.6 and 764.9 µm² | the same | the same |
| Wire length | 6006 µm | 7595 µm | 7359 µm |
| Total power, slow and fast | 0.494 and 0.797 mW | 0.518 and 0.832 mW | 0.510 and 0.817 mW |
| Bench CPU time | 1273 s | 1051 s | 1057 s |

The padding spreads the cells over the same core, so the block's area is unchanged, while the wire grows by a fifth and the hold repair adds 20 buffers. The controller's power from the flow rises by 3% at slow and 2.5% at fast for that reason.

The power is the flow's estimate with its default switching activity, since no workload is given, and not a simulated figure. The same flow took 20% more CPU time in run A than in run 0, on a machine that other jobs shared. Routing takes most of it. Of run A's 1191 s of flow steps, global routing took 165 s, of which 136 s were pin access, and detailed routing took 783 s, which repeats the pin access for about 120 s. Run D, a scratch copy of ef88ac7 with a placement density of 0.45, routed with 374 DRC errors after the first iteration instead of 384 and took 1008 s of CPU, which is within the spread between runs, so the density stays at 0.60. At 17 to 21 core-minutes, the flow bench alone takes about twice the 10 core-minutes that the CI budget sets aside for the logic and flow benches together, and its planted fault reruns the whole flow once more.

### With the 100 MHz reference mode

Run M is `signoff sim signoff/saiga.toml flow` on cb2912a, the controller with the mode register, the 100 MHz counts and waits and its trim rule, beside a logic bench run for its first three minutes. An earlier run on 98e858b, where the rule divided delta straight from the counts, stopped after the floorplan at -513.5 ps (icode[0], 4.5 ns from the Gray synchroniser through the count's subtractions and the divide at the slow corner, design note "Controller"). Run M divides from kv_count a cycle later.

| Figure | R (before the mode) | M |
|---|---|---|
| setup_slack_ps (slow) | 253.1 | 254.0 |
| Setup slack at fast | 338.4 ps | 341.3 ps |
| hold_slack_ps (fast) | 18.0 | 17.9 |
| Hold slack at slow | 62.3 ps | 63.0 ps |
| violations | 0 | 0 |
| Worst setup slack after the floorplan and after CTS | 277.3 and 245.9 ps | 277.3 and 247.3 ps |
| Standard cells | 2783, 305.0 µm² | 3253, 352.7 µm² (217 flops) |
| Timing repair buffers | 289 | 311 |
| Core and die | 649.6 and 764.9 µm² | 777.9 and 900.7 µm² |
| Wire length | 7359 µm | 8722 µm |
| Total power, slow and fast | 0.510 and 0.817 mW | 2.282 and 3.671 mW |
| Bench CPU time | 1057 s | 1399 s |

The worst setup path is still the 400 ps bound from rst_n, and the worst register path on ref_clk, from the ndiv register through the divide to icode[0], has 784.5 ps of slack at slow. The cells grow by 16%, of which the divide is about 23 µm² by our own yosys mapping (design note "Controller", Trim rule), and the core grows with them at the same utilisation.

The power estimate rose 4.5 times. It is the flow's default switching activity, not a simulation, and we traced it in scratch runs of the flow's first part (synthesis and floorplan), with the same report_power on each floorplan: 0.394 mW for the controller before the mode, 1.97 mW for run M's RTL, 1.33 mW with the divide left out and 0.88 mW with the count targets held at the integer mode's constants. Most of the rise thus comes from comparing and subtracting the counts against targets that are now registers (N and 2N) rather than constants, and the rest from the divide. The counts change every reference cycle, also in lock, so part of it is real. Storing each window's start with its target already subtracted would make those compares constant again, and we have not tried it.

## CPU time

The detailed router takes most of the flow's CPU time, and its pin access search ran twice. In the clean-clone run of c694c96 (16.5 core-minutes) the global route step spent 80 of its 102 s finding the pins' access points, and the detailed router searched again for 84 s before its four passes (181, 233, 117 and 18 s, leaving 616, 62, 29 and 0 violations).

The search is cut in two ways. The detailed router now reuses the access points that the global route step keeps in the database (-no_pin_access). That step's repair still inserts a hold buffer and moves a few cells after its search, and OpenROAD updates the access points of the cells that it changes. Run Q, the router alone with the reused points on run P1's global route database, gave the same first pass as run P1 with its own search (438 violations, 6910 µm of wire), no router run reported a pin without an access point, and every routed block had 0 DRC errors. Cells are also padded by two sites on each side, which leaves room between the pins of neighbouring cells. The global route step's search then took 24 to 42 s against 80 to 114 s without padding (42 against 114 s side by side in runs S1 and S0).

The router's passes were not shortened by anything we tried. Run Q, with -verbose 2, spent 96 s of its first pass setting up its 48 regions and 103 s routing them. A region at the die's edge took 0.4 to 0.8 s to set up and one in the middle up to 4.8 s, so the setup follows the cells and pins in a region. The later passes go over every region that holds a violation, and every placement tried left 340 to 620 violations spread over the whole block after the first pass, so the second pass took as long as the first each time.

The trials were made with `make` of the stock flow on variants of config.mk in scratch folders, two at a time beside other work:

| Run | Change | Pin access (s) | Violations after each pass | Outcome |
|---|---|---|---|---|
| P1 | padding of 1 site | 43 and 29 | 438, 43, 42, 0 | 927 s of flow CPU, detailed routing step 628 s |
| L5 | top routing layer M5 instead of M7 | 108 and 107 | 485 after the first pass | stopped, the search grew |
| P2 | padding of 2 sites and -no_pin_access | 24 and none | 449, 46, 31, 0 | 802 s of flow CPU, detailed routing step 565 s |
| Y | P2 with the area script of ABC and neither timing- nor routability-driven placement | 25 and none | 338, 47, 6, 2, 2 | stopped in the fifth pass. Synthesis gave 2111 cells (257.7 µm²) against 2093 (263.3 µm²) |
| G | P2 with neither timing- nor routability-driven placement, and the Liberty files unpacked | 39 and none | 448 after the first pass | stopped. Run S1 tried the placement on its own |

Run S1 showed that placement without the timing and routability modes saves about 10 s in global placement (17 against 27 s beside run S0). Against run R it costs 20 ps of setup slack, 9 µm² of cells (17 more repair buffers) and 1.6% of power, so both modes stay on. Every OpenROAD step reads the Liberty files of both corners again, about 8 s a step on this machine. Read in one session with alternating runs, the kit's compressed files took 8.20 s and unpacked copies 8.10 s, so the files are read as the kit ships them.

## Early stop

The bench runs the flow in three parts and reads the worst setup slack after the first two. The first part runs synthesis and the floorplan. Where the floorplan's worst setup slack is more than 200 ps short, the block is not placed. The second part places the block and builds its clock trees, and where the worst setup slack after CTS is more than 50 ps short, the block is not routed. At either stop the bench prints that slack as setup_slack_ps and no hold or routing figure. The third part routes and finishes the block from the CTS database.

The floorplan is timed without wires and with ideal clocks, after the floorplan's own setup repair, which found no violation in these runs. In runs W, S0, S1 and R the worst setup slack fell by 20 to 44 ps from the floorplan (277.3 ps) to the routed block, and it moved by less than 15 ps from CTS to the routed block in every run (3 ps in run A). A block 200 ps short before placement would need the later steps to gain more than four times the largest change seen, and a block 50 ps short after CTS more than three times. With the planted fault the three steps agree to within 17 ps: -620.9 ps after the floorplan (run F), -637.7 ps after CTS (run E) and -629.8 ps routed (run B).

## Faults

The planted fault div_clk_period_in_ns writes div_clk's period as 1.6 in the ps SDC. In run B (the fault's patch on a scratch copy of ef88ac7, `python3 benches/flow.py`) the bench printed setup_slack_ps = -629.8 (slow -629.8 ps, fast -299.2 ps), hold_slack_ps = 18.6 and violations = 0, so setup_slack misses. Run B took 1282 s of CPU and 1286 s of wall time.

With the early stop (run E, the fault's patch on a scratch copy of the bench with the two-part flow, `python3 benches/flow.py`), the worst setup slack after CTS was -637.7 ps, the block was not routed, and the bench printed setup_slack_ps = -637.7 after 222 s of flow CPU time (212 s of user time in all), a sixth of run B.

With the floorplan stop (run F, the fault's patch on a scratch copy of 73d92c8, `signoff sim signoff/saiga.toml flow --corner tt`), the worst setup slack after the floorplan was -620.9 ps, the block was not placed, and the bench printed setup_slack_ps = -620.9 after 82.4 s of CPU time. Run F0, the same patch on a scratch copy of 8072159 with the CTS stop, run just after it beside run R, printed -625.5 ps after 218.2 s.

In run C, a scratch copy of ef88ac7 with ref_clk at 100 ps and the bench run as in run B, setup_slack_ps moved to -2122.0 (fast -1630.7 ps), and hold_slack_ps to -98.0, as the repair could not meet either. violations stayed 0. Run C took 1596 s of CPU and 1601 s of wall time, the longest of these runs, which is why the bench's guard is 2400 s. Its clock tree and global routing steps, both of which repair timing, took 145 s and 287 s against run A's 37 s and 165 s, and its detailed routing 914 s.

## Problems met

- The first `signoff sim` of the bench failed with no figure. The bench looked for the time unit in the final report's metrics, but the flow records its units only in the floorplan's, so the unit is now read from there.
- The flow's power metric holds only the corner reported last (fast). corner_metrics.tcl records the power at each corner.
- The first drawing showed every layer of the GDS, so the fill cells and diffusion hid the wires and the PNG was 314 kB. flow/draw.py now shows the routing metals M1 to M7 and their vias in solid colours.
- Every step that reads both corners warns (STA-1111) that the fast Liberty's XOR, XNOR and half-adder cells have timing groups that the slow files lack. The arcs that the timer then uses for these cells at the fast corner were not examined.

## What was run

- Run 0, run A, run B, run C and run D, each a whole flow on one core, and run E, the fault through CTS.
- Runs S0, S1, R, S2 and R2, each `signoff sim signoff/saiga.toml flow --corner tt`, run F0, the fault through CTS, and run F, the fault through the floorplan. The trials of the padding, the routing layers, the synthesis script, the placer's modes and the Liberty files listed under CPU time, and run Q, the detailed router alone on run P1's global route database.
- One timing session at the slow corner on run A's final database.
- The unit tests of the bench's parsing (tests/test_flow.py), which run without the flow.

The whole `signoff run`, its fault check and `make lvs` were not run.
