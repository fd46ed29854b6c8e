# Fractional modulator

The modulator (rtl/saiga_sdm.sv, module saiga_sdm) sets the divider's ratio every cycle in the fractional mode. It is a MASH 1-1-1 of three 16-bit accumulators on div_clk, with a one-bit dither on the first stage, and it adds -3 to +4 to the integer part (14 to 18), so the divider sees 11 to 22. The fraction is frac = frac_high·256 + frac_low, steps of 2⁻¹⁶ of the 250 MHz reference (3.8 kHz). The block stands alone for now. The controller's mode bit and registers, which will drive it, are not yet built, and nothing in the controller, the flow, the benches or signoff uses it.

## Stages and error cancellation

Each stage adds the register of the stage before it, not its sum, so no carry chain is longer than 17 bits and the stages run as a pipeline:

- stage 1: acc1 + step, where step is frac plus the dither (below), registered one edge ahead
- stage 2: acc2 + acc1
- stage 3: acc3 + acc2

Every stage's carry (c1, c2, c3) is registered with its accumulator. The pipeline puts each stage one edge behind the one before, so the cancellation takes c1 two edges late and c2 one edge late:

offset = c1[t-2] + c2[t-1] - c2[t-2] + c3[t] - 2·c3[t-1] + c3[t-2]

offset is registered, and ndiv = n_int + offset is registered again, so both additions are at most 6 bits wide. Working through the stages gives the output exactly:

ndiv[t] - n_int = (step[t-5] - D³acc3[t-2]) / 2¹⁶

with t counted in edges since the release and D the difference over one edge. Since c1 is 0 or 1, the c2 term -1 to +1 and the c3 term -2 to +2, the offset spans -3 to +4, and the long model runs reach both ends (Results).

ndiv comes straight from a flop, so it changes just after a div_clk edge and holds for the whole cycle. Icarus (-g2012), Verilator 5 (lint with -Wall, no warnings) and yosys with read_slang all read the file. The divider's ratio latches are written three input edges before each output edge (design note "Programmable divider"), well after ndiv has settled.

## Dither

The dither is bit 0 of a 16-bit Fibonacci LFSR, x¹⁶ + x¹⁴ + x¹³ + x¹¹ + 1 (period 65535), loaded with 0xACE1 in reset and while the block is held. A plain one-bit dither at the LSB would add half an LSB of mean (2⁻¹⁷, 1.9 kHz at 250 MHz). Instead, the first stage takes the bit less the previous bit, step = frac + b[k] - b[k-1], which lies from 0 to 2¹⁶, so the carries stay 0 or 1. Its sum over any window telescopes to a change of one bit, so the dither adds no mean and moves the divider's phase by at most 2⁻¹⁶ ring periods (3.4 fs at 4.5 GHz). Its running sum still reaches stage 2, which is what breaks the tones. At frac = 0 the dither is off, because the step would go negative, and the output is n_int on every cycle.

The mean over a window of 2¹⁶ outputs is frac/2¹⁶ up to a whole residue r:

sum of (ndiv - n_int) over the window = frac + r, with 2¹⁶·r = (dither's sum over the window) - (change of D²acc3 across it)

The dither's sum is -1, 0 or +1, and D²acc3 lies within ±2·2¹⁶, so r runs from -4 to +4 and no window of any length drifts by more than that. In our runs r was 0 or 1 over the first window after release. An exact mean over every 2¹⁶ window would need the whole state to repeat every 2¹⁶ cycles. Even with no dither, stage 2 repeats only every 2¹⁷ cycles for an odd frac (model, frac = 1, 0x4D2F and 0x5555), so this modulator cannot give that. What we test is the identity above, with r taken from the RTL's own step and acc3 registers, and a dither sum of at most one LSB. A 2⁻¹⁷ bias would show there as a dither sum near 32768.

## Enable and reset

While enable is low, every accumulator, carry and delay is cleared, the LFSR is reloaded with its seed, and ndiv is n_int from the next edge. The controller will hold it low during search and trim, which count at an integer ratio. After each release the sequence is the same. ndiv is n_int after the first five edges, and the modulation can show from the sixth.

rst_n clears the same state asynchronously and sets ndiv to 16, so no output or flop is unknown in reset, even with every input unknown. Its release must be synchronised to div_clk where the block is placed. n_int and frac come from registers on ref_clk and are sampled on div_clk with no synchroniser, so they must only change while enable is low. A ratio write in the controller will do that, since it restarts the sequence.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | div_clk |
| rst_n | in | 1 | asynchronous reset, active low |
| enable | in | 1 | modulator running, and low gives ndiv = n_int and clears the state |
| n_int | in | 5 | integer part, 14 to 18 |
| frac | in | 16 | fraction in steps of 2⁻¹⁶ (frac_high·256 + frac_low) |
| ndiv | out | 6 | ratio for the divider's next cycle, registered |

| Parameter | Default | Description |
|---|---|---|
| SEED | 16'hACE1 | LFSR state in reset and while held |
| RESET_RATIO | 6'd16 | ndiv in reset |

## Model

model/sdm.py is the same modulator in numpy. run() gives every register of one enabled run from the cleared state, with each accumulator taken as its running sum modulo 2¹⁶ and each carry as a step of the sum's quotient. ratios() gives the ndiv sequence for n_int, frac, an enable pattern and a cycle count. dither=False turns the dither off in the model only. The RTL has no such switch. The tests compare the model with a second, edge-by-edge reading of the registers as well as with the RTL.

The spectrum code also lives there. phase_spectrum() takes the divider's phase as the running sum of N_k - N ring periods, each 2π/N rad of divider phase, and Welch's average gives its one-sided density. For an ideal MASH 1-1-1 the closed form is

S(f) = 2·(2π/N)²/(12·fref)·(2 sin(πf/fref))⁴ rad²/Hz

loop_jitter() carries a density through the closed-loop transfer of model/loop.py and gives the output's rms time error.

## Results

The RTL cases run in Icarus under cocotb (tb/test_sdm.py), called from tests/test_sdm_rtl.py, at a div_clk of 2.4 ns. Each fraction case runs 65550 edges from reset, compares every output with the model and sums the window of 2¹⁶ outputs from edge 6. The table below is from the RTL run at commit 781940c. Every figure in this note is from the RTL or the model, as marked. None is from a schematic or transistors.

| Case | n_int | frac | ndiv range | Window sum (frac + r) | Dither sum | Error slope (dB/decade) | Largest line, with dither / without (dB) |
|---|---|---|---|---|---|---|---|
| zero | 16 | 0 | 16 to 16 | 0 + 0 | 0 | | |
| one_lsb | 16 | 1 | 13 to 19 | 1 + 0 | 1 | 59.9 | |
| half | 16 | 0x8000 | 14 to 19 | 32768 + 1 | 1 | 59.6 | 9.1 / 39.1 |
| top | 16 | 0xFFFF | 14 to 20 | 65535 + 0 | 1 | 59.9 | |
| near_integer_low (2⁻¹⁰ above) | 14 | 0x0040 | 11 to 17 | 64 + 1 | 1 | | |
| near_integer_high (2⁻¹⁰ below) | 18 | 0xFFC0 | 16 to 22 | 65472 + 1 | 1 | | |
| quarter | 17 | 0x4000 | 14 to 20 | 16384 + 1 | 1 | | |
| third (1/3 less 0.00033) | 18 | 0x5540 | 15 to 22 | 21824 + 1 | 1 | 59.7 | 10.6 / 24.8 |
| busy | 15 | 0x4D2F | 12 to 19 | 19759 + 0 | 1 | 59.5 | |

Every output matched the model in every case. What each figure shows:

- **Mean.** The window's sum equals frac plus the residue from the RTL's registers, with |r| ≤ 4 and a dither sum of at most 1, in every case.
- **Range.** ndiv stays within n_int - 3 to n_int + 4 in the RTL runs. In the model, eight fractions (2⁻¹⁶, 2⁻¹⁰, 0x5540, 1/2, 3/4, 1 - 2⁻¹⁰, 1 - 2⁻¹⁶, 0x4D2F) over 2¹⁸ cycles each stay inside it and reach both -3 and +4.
- **Slope.** The density of ndiv less its mean (Welch, Blackman-Harris segments of 4096) is averaged over fref/100 to fref/50 and over fref/20 to fref/10, and the rise between the bands' geometric centres must lie between 54 and 66 dB a decade. An ideal third order reads 59.5 there because of the sine. The model's second-order MASH reads 40.0 and a single stage 27.9, with a random LSB bit, so both fail.
- **Lines.** The Hann periodogram of the whole sequence is divided by the ideal MASH 1-1-1 density at each bin from fref/1000 up, and the largest ratio is taken. Shaped white noise reads about 10 dB, the largest of 2¹⁵ bins. The case compares the RTL's sequence with the model's without dither and requires a drop of 10 dB. Odd fractions have long periods and are nearly free of lines even without dither (0x5555 reads 12.3 dB without dither and 10.4 dB with it, in the model). So the 1/3 case uses 0x5540, whose stage 1 repeats every 1024 cycles.
- **Reset.** With every input unknown, all 16 internal registers and ndiv are known before the first clock edge, in reset with the clock running (ndiv = 16), while held after the release, and over 200 enabled edges.
- **Enable.** With stretches of 700 and 1000 enabled edges, held gaps of 40 and 1 edges and a last stretch of 300, ndiv is n_int on every held edge, and each release repeats the first 300 outputs.

The model's tests (tests/test_sdm_model.py) add the known answers for the spectrum code. Through the product loop (model/loop.py's size_filter at the design point, 30 µA, 4.6 GHz/V and N = 16, then run at the ratio given), the model's ideal MASH sequence against the closed form gives (model, commit 781940c):

| Sequence | N | From the sequence (ps) | Closed form (ps) |
|---|---|---|---|
| 0x4D2F, no dither | 16.30 | 2.519 | 2.518 |
| 0x4CCD, no dither | 18.30 | 1.980 | 1.986 |
| 0x4D2F, error doubled | 16.30 | 5.038 (2.000 times) | 2.518 |
| 0x8000 (1/2), with dither | 14.50 | 3.228 | 3.205 |
| 0x8000 (1/2), no dither | 14.50 | 2.265 | 3.205 |

The tolerance is 3% on the rms, and the doubled sequence must read 2 within 3%, which fails the comparison with the closed form. The density itself agrees within 5% from 1 to 125 MHz. At 1/2 without dither the sequence is a few lines, not shaped noise, so it reads 29% low, and with the dither it comes within 0.7%. The 1.98 ps at N = 18.3 lies inside the 1.7 to 2.2 ps that the architecture (section Modes) gives there for the nominal to the +26% gain. We did not rerun that estimate.

Planted faults (patches under tests/faults that the test applies to a copy of the RTL, one case each):

| Patch | Case | Caught by |
|---|---|---|
| sdm_first_carry_one_edge_late.patch | busy | 39523 outputs off the model, slope 51.4 dB a decade |
| sdm_dither_not_balanced.patch | busy | 51542 outputs off the model, dither sum 32769 |
| sdm_third_stage_without_reset.patch | reset_leaves_no_unknown | acc3 and c3 unknown in reset |

A model copy with the same dither fault runs more than 6 cycles off frac/2¹⁶ over 2²⁰ cycles, where the model itself stays within 5.

| Run | CPU seconds |
|---|---|
| RTL cases, 9 fractions of 65550 edges, reset and enable | 91 |
| the three planted faults | 27 (11.5, 13.3 and 2.6) |
| model tests | 7 |

The whole unit suite took 172 CPU seconds with these runs in it.

## Synthesis

`make sdm-synth` maps the RTL with yosys (read_verilog -sv, synth, dfflibmap, abc) to the ASAP7 RVT cells of the slow corner only, without the platform's dont-use cells, and times the netlist with OpenSTA at 2400 ps (410 MHz), with ideal clocks, no wires and 1 fF on each output. There is no place and route. From the run at commit 781940c:

| Figure | Value |
|---|---|
| cells | 543 |
| flops | 101 (DFFASRHQNx1) |
| cell area | 86.9 µm², 38.3 µm² of it flops |
| worst register setup slack | 1609.7 ps, into the top bit of an accumulator |
| worst register hold slack | 67.9 ps |
| clock to ndiv | 97.5 ps |

The longest register path is 757 ps of the 2400 ps, so the block will have margin at the slow corner once wires and the clock tree are added. The flow will place it with the controller, and that run will give the real figure.

## Not yet done

- The controller's mode bit, frac_low and frac_high registers, the enable from the sequence, and the synchroniser for rst_n on div_clk.
- The divider check with the modulator's sequences and the fractional settling run, which will use this block's sequence through the co-simulation.
