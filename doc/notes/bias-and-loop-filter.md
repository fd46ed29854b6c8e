# Bias cell and loop filter

## Bias

The bias cell makes four things from one threshold-gap reference and one VDD-referenced loop.

- **Iu.** The core compares an rvt and an slvt device at nearly the same current density, with Rb in the source of the slvt one, so Iu = dV/Rb, where dV (about 0.125 V) is the gap between their thresholds. The gap comes from the work functions, so it moves by less than 1% over process, temperature and the 1/rscale spread of the current, where a single VGS moves by up to 20%. Rb is an ideal resistor scaled by rscale, the same kind as the filter's R, so Icp·R keeps to the reference voltage. Both devices are self-cascodes at l = 200 nm below 0.2 µA a fin. The PMOS mirror is built from one self-cascode unit (24 fins over a 2-fin foot per Iu), and a copy (Npo) sources Iu into the pump's ib diode.
- **The string.** A resistor string hangs from VDD. A copy of the slvt device and Rb at four times the width sinks 4·Iu through Rref, so dref sits 4·dV·Rref/Rb below VDD. A second loop holds the string's tap t7 at dref and sinks the string current through Nbot. Every node of the string is then a resistor ratio times dV below VDD: vsw (175 mV), the eight precharge taps (0.545 V down to 0.345 V in steps of 0.2/7 V) and, through its own divider Rf and Rf2 from VDD to the lowest tap, vfix (450 mV). The drops do not depend on the resistor corner.
- **vpre.** A binary tree of NMOS switches picks the tap given by psel, and a two-stage Miller-compensated buffer drives vpre. Its output stage sources about 65·Iu (97 µA at tt).
- **Start-up.** While the mirror is off, a weak pull-up raises su and Nsuk pulls the mirror gate low. Once the core runs, Nsuo holds su near vss.

| Port | Direction | Value at tt | Load it expects |
|---|---|---|---|
| ib | out | Iu = 1.5 µA into a diode at 0.25 to 0.35 V | the pump's diode-connected NMOS |
| vsw | out | VDD - 175 mV | gates only (the replica amplifier) |
| vfix | out | VDD - 450 mV | gates only (fixed PMOS loads and the replica bias) |
| vpre | out | tap psel, VDD - 0.545 V + psel·0.2/7 V | the filter through the lf switches |
| psel0..psel2 | in | full-swing control bits | |

The core's loop through the two mirrors is positive with a gain below one (about 0.2 by hand, from the degeneration by Rb), so it needs no compensation. The string loop's dominant pole is Cscc on the pair output. Both settle in the trap start-up runs at every corner and crossing and stay within 1 mV to the end of the 2 µs run.

vfix has 5.7 pF to VDD and vsw 2.3 pF to VDD, so both follow VDD above the string loop's bandwidth. dref has 0.5 pF to VDD. Without it the drain of the 4·Iu copy held dref back from VDD above a few MHz, and 2.3% of a 50 MHz ripple reached VDD - vfix at ff. Every capacitor in the cell is ideal and scaled by cscale (see the note on the MOS capacitors and convergence). The share of a ripple on VDD that reaches the drops (AC supply transfer, schematic):

| Corner | VDD - vsw, 50 MHz | VDD - vfix, 50 MHz | VDD - vsw, worst below 100 MHz | VDD - vfix, worst below 100 MHz |
|---|---|---|---|---|
| tt | 0.24% (0.99%) | 0.36% (0.64%) | 1.05% at 5.6 MHz (1.24%) | 1.81% at 4.5 MHz (0.82%) |
| ss | 0.40% (2.08%) | 0.62% (1.39%) | 1.78% at 5.0 MHz (4.36%) | 3.01% at 4.0 MHz (2.98%) |
| ff | 0.26% (0.55%) | 0.39% (0.34%) | 0.98% at 7.1 MHz (0.58%) | 1.68% at 5.6 MHz (0.37%) |

The figures in parentheses are the previous cell's on the same run. The slower peaks come from the string loop's lower bandwidth together with the larger DC share described under the results.

To move vfix, change Rf and Rf2 together. The drop is 0.545 V·Rf/(Rf + Rf2), and the branch current is 0.545 V/(Rf + Rf2).

## Loop filter

C2 runs from vctl to VDD, and R runs from vctl to x with C1 from x to VDD. All three are ideal and scaled by cscale and rscale, with defaults c1 = 20 pF, c2 = 2 pF and r = 5.4 kΩ as subcircuit parameters. Three NMOS switches do the rest: loop_en joins vctl to vc, pre_vc drives vc from vpre, and pre_fil drives both vctl and x from vpre. vc stays within 0.12 to 0.39 V, so every switch has at least 0.345 V of VGS. A PMOS half would add more charge than conductance, so the switches are plain NMOS. The loop_en switch (nmos_slvt, 80 fins) is about 150 Ω at ss at the top of the window, under 3% of R. The three preset switches are off while the loop is closed and sit between vpre and the filter, so they are nmos_rvt, sized to the on-resistance of the slvt devices they replaced at ss. The note on the filter switch leak gives their off current.

## Results

The figures come from `benches/bias_check.py` at each corner (schematic), run with a corner header of the signoff kind written by `benches/bias_crossings.py`. The sensitivities are the worse side of VDD ± 1%. A track error is d(VDD - V)/dVDD. The last column gives the previous cell (a VGS reference and MOS capacitors) on the same bench at ss.

| Figure | tt | ss | ff | ss_wire2x | previous, ss |
|---|---|---|---|---|---|
| Iu (µA) | 1.500 | 1.268 | 1.870 | 1.268 | 1.260 |
| Iu·rscale (µA) | 1.500 | 1.522 | 1.496 | 1.522 | 1.512 |
| Iu change per 1% of VDD (%) | 0.024 | 0.030 | 0.024 | 0.030 | -0.115 |
| Iu from ib at 0.25 V to 0.35 V (%) | 0.20 | 0.29 | 0.20 | 0.29 | 2.4 |
| VDD - vsw (mV) | 174.8 | 176.1 | 174.3 | 176.1 | 176.4 |
| vsw track error | 0.0030 | 0.0078 | 0.0023 | 0.0078 | 0.0009 |
| VDD - vfix (mV) | 449.2 | 452.5 | 448.1 | 452.5 | 451.6 |
| vfix track error | 0.0070 | 0.0192 | 0.0052 | 0.0192 | 0.0014 |
| worst tap error (mV) | -1.2 | 2.4 | -2.5 | 2.4 | 3.5 |
| worst tap change per 1% of VDD (%) | 0.014 | 0.062 | 0.011 | 0.062 | 0.025 |
| bias power (µW) | 91 | 72 | 121 | 72 | 79 |
| start-up from every node at 0 (ns) | 567 | 704 | 445 | 704 | 861 |
| filter precharge, 0.1 V (ns) | 36 | 55 | 24 | 55 | 48 |
| filter precharge, to 1 mV (ns) | 82 | 131 | 51 | 131 | 141 |
| vc step when the loop closes (mV) | -0.004 | 0.003 | -0.014 | 0.007 | 0.003 |
| vc drift over the next 100 ns (mV) | -0.011 | -0.013 | -0.013 | -0.013 | -0.013 |

The start-up time runs from the start of a 200 ns supply ramp until vsw and vfix are within 1 mV of their operating points and Iu is within 1%. The precharge moves the filter from tap 2 to tap 6 (about 0.11 V) with the ring's vc gates as load and no pump current. The drift is read from 50 ns after loop_en rises, once the closing step has spread over C1.

The drops now follow VDD more than before, by up to 0.06% per 1% at ss. The slvt copy that sinks 4·Iu through Rref has only 0.18 V of VDS at 0.665 V, and its drain moves with VDD. At ±5% of supply that is ±1.6 mV on tap 0 and ±0.3 mV on vsw. The push bench at tt gives 0.0066%/% with this cell against 0.0167%/% with the previous one (schematic). A string loop with an NMOS pair that compares at vsw would give the copy about 0.35 V and remove most of it.

## Crossings

The signoff corners pair slow transistors with hot silicon and high resistors, and fast with cold and low. The crossings that the specification's ranges also allow are run by `make crossings-bias` and recorded in the note on the bias crossings. The previous cell lost regulation at three of the four (taps up to 97 mV off). The threshold-gap reference keeps every tap within 3 mV and VDD - vsw within 1.5 mV of 175 mV at all four.

## Notes for the neighbouring blocks

- Iu follows 1/rscale by design (1.27 µA at ss, 1.87 µA at ff), so Iu·R of the filter holds within 1.5%, and within 2% at the crossings.
- vsw and vfix need about 0.75 µs from power-up. The controller should leave reset after that.
- The cell needs no .nodeset and prints no singular-matrix warning in its operating point (see the note on the MOS capacitors and convergence).
