# Bias cell and loop filter

## Bias

The bias cell makes four things from one threshold-referenced loop and one VDD-referenced loop.

- **Iu.** A self-biased core forces the VGS of Nref onto Rb, so Iu = VGS(Nref)/Rb. Rb is an ideal resistor scaled by rscale, the same kind as the filter's R, so Icp·R keeps to the reference voltage and does not spread with the resistors. Nref runs at 3 µA a fin with l = 80 nm, where its VGS stays within 1% over tt, ss and ff while the current follows 1/rscale. A PMOS copy (Npo) sources Iu into the pump's ib diode.
- **The string.** A resistor string hangs from VDD. A second loop holds the drop from VDD to the string node sense at the VSG of a PMOS diode (Nspd, 3.5 µA a fin, also at a flat point) and sinks the string current through Nbot. Every node of the string is then a resistor ratio times that VSG below VDD: vsw (175 mV), the eight precharge taps (0.545 V down to 0.345 V in steps of 0.2/7 V) and, through its own divider Rf and Rf2 from VDD to the lowest tap, vfix (450 mV). The drops do not depend on the resistor corner. The pair of the string loop compares two PMOS gates at equal VSD, so the drain-induced shifts cancel as VDD moves.
- **vpre.** A binary tree of NMOS switches picks the tap given by psel, and a two-stage Miller-compensated buffer drives vpre. Its output stage sources 65·Iu (about 100 µA at tt), which moves the 22 pF filter by 0.1 V in about 35 ns through the filter's switches.
- **Start-up.** While the mirror is off, a weak pull-up raises su and Nsuk pulls the mirror gate low. Once the core runs, Nsuo holds su near vss and Nsuk leaks under 0.2 nA at every corner.

| Port | Direction | Value at tt | Load it expects |
|---|---|---|---|
| ib | out | Iu = 1.5 µA into a diode at 0.25 to 0.35 V | the pump's diode-connected NMOS |
| vsw | out | VDD - 175 mV | gates only (the replica amplifier) |
| vfix | out | VDD - 450 mV | gates only (fixed PMOS loads and the replica bias) |
| vpre | out | tap psel, VDD - 0.545 V + psel·0.2/7 V | the filter through the lf switches |
| psel0..psel2 | in | full-swing control bits | |

The Iu core and the string loop are both stable with margin. The core has 36 to 46 dB of loop gain and 67° to 73° of phase margin, and the string loop has 37 to 52 dB and 83° to 86° (AC loop gain at tt, ss and ff, schematic).

vfix has about 4 pF to VDD and vsw about 2 pF to vfix, so both follow VDD above the string loop's bandwidth. Their DC source impedance is about 13 kΩ (vfix) and 20 kΩ (vsw). Of a ripple on VDD at 50 MHz, 1.0% reaches VDD - vsw at tt, 2.0% at ss and 0.5% at ff, and 0.6%, 1.3% and 0.3% reach VDD - vfix. The worst point is 4.1% on vsw at 10 MHz at ss.

To move vfix, change Rf and Rf2 together. The drop is 0.545 V·Rf/(Rf + Rf2), and the branch current is 0.545 V/(Rf + Rf2).

## Loop filter

C2 runs from vctl to VDD, and R runs from vctl to x with C1 from x to VDD. All three are ideal and scaled by cscale and rscale, with defaults c1 = 20 pF, c2 = 2 pF and r = 5.4 kΩ as subcircuit parameters. Three NMOS switches do the rest: loop_en joins vctl to vc, pre_vc drives vc from vpre, and pre_fil drives both vctl and x from vpre. vc stays within 0.12 to 0.39 V, so every switch has at least 0.345 V of VGS. A PMOS half would add more charge than conductance, so the switches are plain nmos_slvt. The loop_en switch (80 fins) is about 150 Ω at ss at the top of the window, under 3% of R.

## Results

The figures come from `benches/bias_check.py`, run through a temporary signoff configuration that lists bias, lf and ctl_buf, at each corner (schematic). The sensitivities are the worse side of VDD ± 1%. A track error is d(VDD - V)/dVDD.

| Figure | tt | ss | ff |
|---|---|---|---|
| Iu (µA) | 1.503 | 1.260 | 1.857 |
| Iu·rscale (µA) | 1.503 | 1.512 | 1.486 |
| Iu change per 1% of VDD (%) | -0.049 | -0.115 | -0.024 |
| Iu from ib at 0.25 V to 0.35 V (%) | 1.7 | 2.4 | 1.4 |
| VDD - vsw (mV) | 175.4 | 176.3 | 174.0 |
| vsw track error | 0.0007 | 0.0007 | 0.0010 |
| VDD - vfix (mV) | 450.0 | 451.5 | 447.0 |
| vfix track error | 0.0019 | 0.0018 | 0.0025 |
| worst tap error (mV) | 1.0 | 3.6 | -3.1 |
| worst tap change per 1% of VDD (%) | 0.005 | 0.026 | -0.024 |
| bias power (µW) | 99 | 79 | 130 |
| start-up from every node at 0 (ns) | 855 | 861 | 854 |
| filter precharge, 0.1 V (ns) | 34 | 48 | 25 |
| filter precharge, to 1 mV (ns) | 77 | 141 | 54 |
| vc step when the loop closes (mV) | 0.010 | 0.016 | 0.001 |
| vc drift over the next 100 ns (mV) | 0.0006 | -0.0028 | 0.0020 |

The start-up time runs from the start of a 200 ns supply ramp until vsw and vfix are within 1 mV of their operating points and Iu is within 1%. Iu is up within 100 ns of the end of the ramp. The decoupling capacitors set the rest. The precharge moves the filter from tap 2 to tap 6 (about 0.11 V) with the ring's vc gates as load and no pump current. The drift is read from 50 ns after loop_en rises, once the closing step has spread over C1.

## Crossings

The same bench was run once outside signoff at the crossings that the specification's ranges allow (schematic).

| Case | Iu·rscale (µA) | VDD - vsw (mV) | worst tap error (mV) | Result |
|---|---|---|---|---|
| ss, -40 °C, 0.665 V | 1.565 | 179.9 | +15 | works, tap 0 15 mV below the window |
| ff, 125 °C, 0.665 V | 1.402 | 166.5 | -27 | works, tap 7 17 mV above the window |
| ss transistors, R -20%, C -10% | 1.795 | 202.8 | +76 | string out of regulation |
| ff transistors, R +20%, C +10% | 1.364 | 159.5 | -48 | works, tap 7 31 mV above the window |

The threshold references are flat only where the process shift and the temperature shift cancel with the current following 1/rscale, which is the signoff pairing. With slow transistors and low resistors, both references rise by 12% to 20% and the string asks for a lowest tap 0.61 V below a 0.665 V supply. Nbot runs out of VDS, the loop opens and the drops follow VDD. This case is open. A reference that is flat against resistor spread on its own (a combination of a PTAT and a threshold term) would close it.

## Notes for the neighbouring blocks

- Iu follows 1/rscale by design (1.26 µA at ss, 1.86 µA at ff), so Iu·R of the filter holds within 1.1%.
- vsw and vfix need about 0.9 µs from power-up. The controller should leave reset after that.
- A deck that holds the bias cell with other blocks can fail its operating point at ff. Solve the bias cell alone first and pass its node voltages as .nodeset (see the note on the operating point at ff).
