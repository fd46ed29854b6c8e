# Controller co-simulated in the settling run

The loop bench's settling run (transistor PFD, pump, bias and filter with the fitted oscillator and divider) now runs the controller's RTL inside ngspice through d_cosim. Verilator compiles rtl/saiga_ctl.sv with a small wrapper (benches/saiga_cosim.v) into a shared library, and every control bit that the pump, bias and filter see comes from that model. The bench reads the controller's lock output at the end of the run and prints it as settle_lock.

## Build

The bench builds the library itself in its own run folder, from source, at every corner. ngspice's vlnggen script runs Verilator twice, once to list the ports and once to compile, and links the result with ngspice's shim. The build fails the bench when verilator or vlnggen is missing, and when the library is not written, because vlnggen exits 0 whatever Verilator reports. It takes about 13 s of one core.

vlnggen reads the top module's ports in its own order, so the wrapper packs the controller's ports into one input vector of 18 bits and one output vector of 33 bits, each most significant bit first, in the order of the controller's port list. The wrapper's parameters are plain integers, since vlnggen passes its arguments through a shell that strips the quotes of a sized literal (a -GIDLE of 33'h... stopped the build with an unterminated quote). The output vector at reset is therefore passed in two halves, IDLE_UPPER (bits 32:16) and IDLE_LOWER (bits 15:0).

| Verilator option | Reason |
|---|---|
| -GPRESET_CLOSED=1, -GPRESET_BAND, -GPRESET_ICODE, -GPRESET_PSEL | start in acquire on the bench's band, pump code and tap |
| -GPRESET_MODE, -GPRESET_NDIV | the mode and ratio to start in, the integer mode at 16 unless a run asks for another (cosim.build's mode and ndiv) |
| -GIDLE_UPPER, -GIDLE_LOWER | the output vector at reset, see below |
| --x-initial-edge | rst_n is already low at the first evaluation, and without an X to 0 edge Verilator would leave every flop at zero until the first ref_clk edge |

The settling run starts with vc at the lock point and a 100 ps lag, so the controller must not run its start-up sequence. With PRESET_CLOSED set, the reset state is acquire with loop_en high, pre_vc and pre_fil low, and band, icode and psel at the preset values. The defaults leave the product's reset unchanged.

## Wiring

| Controller port | Bench node | Bridge |
|---|---|---|
| ref_clk | ref, the PFD's reference input after its ctl_buf | adc_bridge |
| div_clk | div, the fitted divider's output after its ctl_buf | adc_bridge |
| lead, lag | the PFD's lead and lag outputs | adc_bridge |
| rst_n | a PWL source, released at 2 ns | adc_bridge |
| reg_addr, reg_wdata, reg_we | held low by a d_pulldown | none |
| icode, psel, pre_vc, pre_fil, loop_en | the pump, bias and filter inputs | dac_bridge, 1 kΩ and a ctl_buf on the logic supply |
| lock | digital node d_lock, printed by eprint after the transient | none |
| band, irange, ndiv (six bits), div_rst, reg_rdata | digital nodes with no load | none |

The band and ratio have no effect in this run, because the oscillator and divider are fitted to the chosen band at N = 16.

| Bridge | Setting |
|---|---|
| adc_bridge | threshold at half supply, 1 ps rise and fall delay |
| d_cosim | 10 ps from an input event to an output event |
| dac_bridge | 0 V to the supply, 20 ps rise and fall |

Only the first rising reference edge comes before the release of rst_n. The controller's internal reset is released two reference edges later, and its lead and lag flags pass two more flops, so acquire counts clean cycles from about the fourth reference cycle.

A run in the 100 MHz mode builds with mode 1 and its N, and drives irange into the pump where the pump has the pin. cosim.build refuses a ratio outside the mode's (14 to 18, or 35 to 45). A smoke deck of the controller and its bridges alone (ngspice 45, 40 reference cycles each) loaded both builds, the integer one at 16 and one in the 100 MHz mode at N = 38, and read the 33-bit vector back: irange and ndiv at their reset values (ndiv5 high and ndiv4 low at 38) and lock rising after 18 cycles in both. The integer settling run itself was not rerun with the wider vectors.

## Hazards in the deck

- d_cosim holds every output at zero until the model first changes it, and the operating point is solved with those zeros. A pump code that starts at zero and changes at the first evaluation would disturb the pump's mirror-gate filter for about 250 ns, most of the run. The wrapper therefore sends each output bit exclusive-ored with its reset value (IDLE), and the deck inverts the bits that reset high in d_cosim's port list. The operating point then sees the preset codes, and no output changes at the first evaluation.
- ngspice cuts trtol from 7 to 1 once a deck holds an XSPICE device, which about doubled the time of each settling cycle. The deck sets xtrtol to 7, the value that every other loop deck runs with, and the bench's own step control still holds the step near 1.8 ps at the PFD's edges.
- A dac_bridge edge can stop the transient. In a small deck (controller, bridges and ctl_bufs only) the lock output's dac_bridge stopped the run with "timestep too small" at node lock_in, 7 ps after its 20 ps ramp. The step had passed the breakpoint at the end of the ramp. Other delays of d_cosim and the ramp ran through, so the failure depends on the exact times. lock is therefore read as a digital node. The codes that reach the analog blocks do not change in this run. A run that changes them must expect this stop. The bench repeats a stalled run at a shorter step, but we have not shown that this clears it.
- The operating point of a deck with the bridges reports a singular matrix at a ctl_buf input during gmin stepping and then converges. The bench already allows this warning in operating points.

## Results

Settling runs with the controller's RTL co-simulated, 64 reference cycles from a 100 ps lag. The PFD, pump, bias and filter are transistors, the oscillator and divider are fitted, and the controller is RTL. The tt and ss rows are the loop bench run through signoff. The ff and ss_wire2x rows ran the bench's settling run alone (the same function and deck) on the band, pump code, tuning fit and pump charge of an earlier loop bench run at that corner, because a whole loop bench run holds two cores for 15 to 25 minutes a corner.

| Corner | Band, icode, psel | lock rose at cycle | settle_lock | settle_err_ps | Largest gap to the cycle model | ngspice CPU |
|---|---|---|---|---|---|---|
| tt | 7, 12, 3 | 26 | 1 | 15.56 | 7.3 ps | 418 s |
| ss | 2, 15, 5 | 25 | 1 | 16.23 | 8.1 ps | 507 s |
| ff | 13, 8, 5 | 52 | 1 | 10.47 | 5.6 ps | 594 s |
| ss_wire2x | 2, 17, 5 | 22 | 1 | 16.74 | 10.3 ps | 431 s |

Lock rises on the reference edge after 16 clean cycles. A flag reaches the state machine three reference edges after the cycle that set it (the PFD's flag flop, then two flops of synchronisation), and the internal reset is released after the third reference edge. The time at which lock rose thus follows the flags' threshold, which spreads widely over corners. We printed both flags (eprint of d_lead and d_lag) in scratch copies of the settling runs at tt, ff and ss_wire2x, and read the ss row from its lock time. The errors below are t_div - t_ref, so lead is set while the error is positive and lag while it is negative. Each entry is the error of the cycle nearest the threshold on that side.

| Corner | lead set at | lead clear at | lag set at | lag clear at |
|---|---|---|---|---|
| tt | 38.7 ps | 29.4 ps | never, down to -29.4 ps | |
| ss (from the lock time) | 64.1 ps | 54.2 ps | never, down to -28.8 ps | |
| ff | 30.6 ps | 21.5 ps | -24.1 ps | -21.7 ps |
| ss_wire2x | 81.3 ps | 71.2 ps | never, down to -31.1 ps | |

Both flags can come out of the operating point high (at ss_wire2x) because the flag flops' state is not set there, and the controller is still in reset over that time. The flags' threshold at ss_wire2x is more than twice the 27 to 33 ps measured on the PFD alone at tt (note on the lead and lag sampling), so a loop at that corner can be declared locked with up to about 70 ps of error. At ff lock rose 12 cycles before the end of the run, because the lag flag stayed set through the undershoot to cycle 33.

## Run time

The co-simulation adds no measurable time. The settling deck at tt for four cycles took 35.4 s of CPU with the static sources and 35.2 s with the controller, run one after the other, and the two decks gave the same phase errors within 1 fs. Over 64 cycles the deck with the controller took 32920 time points against 32911 with static sources. CPU times of whole runs varied by up to 40% with the machine's load, so we compare the settling run with the transistor run of the same bench run, which did not change: 310 s against 498 s in the last run with static sources, and 418 s against 710 s with the controller, a ratio of 0.62 and 0.59. The library build adds about 12 s of one core a corner.

## Failure check

In a scratch copy of the tt settling run (run alone, transistor blocks and RTL), the controller's lead input was tied to the logic supply, so the flag is set in every cycle. The analog run was unchanged (the same phase errors and the same 7.4 ps gap to the cycle model), and settle_lock moved from 1 to 0 with no rise of lock at all.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Verilator refused the controller with a parameter named PRESET | the state enumeration already has a value PRESET | the parameters are PRESET_CLOSED, PRESET_BAND, PRESET_ICODE and PRESET_PSEL |
| vlnggen exited 0 after a Verilator error | the script ends with quit whatever the build does | the bench checks that the library exists and that the log holds no %Error |
| a -G option with a sized literal (4'd7) broke the build | vlnggen hands its arguments to a shell, which read the quote | the wrapper takes plain integers and slices them to the controller's widths |
| the controller kept its flops at zero until the first reference edge | Verilator sees no edge when rst_n is already low at the first evaluation | --x-initial-edge |
| the pump code would start at 0 in the operating point | d_cosim holds its outputs at zero until the model changes them | outputs sent relative to their reset value, inverted bits in the deck |
| the first settling cycles ran at twice the CPU time | trtol cut to 1 for XSPICE devices | set xtrtol=7 |
| "timestep too small" at lock_in when lock rose | dac_bridge ramp end passed by the time step | lock read as a digital node with eprint |

## Not run

- The whole loop bench at ff and ss_wire2x with the controller. Their rows above come from the settling run alone.
- The supply-step case (lock at 0.735 V, VDD stepped to 0.665 V, and the reverse). It needs the fitted oscillator's supply pushing and a run of several hundred cycles, and it is still listed as pending.
