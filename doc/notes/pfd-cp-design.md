# PFD and charge pump

## PFD

The PFD holds two positive-edge flip-flops of six NAND gates each, with the data input tied high. A NAND of uq and dq drives four long-gate inverters and two restoring stages into clrb, which clears both flip-flops. The reset delay from the NAND's output to clrb is 44 ps at tt, and the reset width (the up pulse while div leads) is 78 ps.

up passes two inverters and upb a transmission gate and one inverter, so both leave together, and a weak cross-coupled pair aligns their crossing. dn and dnb are built the same way.

The lead flop samples uq, delayed by a copy of the ring's fixed load into a PMOS gate capacitor, on the rising edge of dq, and the lag flop the delayed dq on the rising edge of uq. A flag is high from the cycle that carries a phase error above the window, 56 to 60 ps at tt, until the next cycle's edge (note "PFD lock window from the ring's load bias").

| Port | Direction | Function |
|---|---|---|
| ref, div | in | reference and divider clocks, rising edges compared |
| up, upb | out | ref ahead: up high for the phase error plus the reset width |
| dn, dnb | out | div ahead: dn high for the phase error plus the reset width |
| lead, lag | out | phase error above the window in the last cycle, ref ahead or div ahead |
| vfix | in | the bias cell's fixed-load gate bias, which sets the window's delay |

## Charge pump

The sink and the source run all the time and are steered into vctl or into the dummy node dum. up steers the sink onto vctl, which pulls vctl down and raises the frequency, and dn steers the source onto vctl. The sink is 8 + icode units of Iu mirrored from the diode on ib, with the binary groups switched at their gates, so Icp = (8 + icode)·Iu. The units run in weak inversion with 84 nm gates, which keeps the sink in saturation at vctl = 0.12 V at ss.

The sink's gates (gn) are fed from the diode through Rgf and Cgf, a low-pass at about 2 MHz. Without it the sink repeated the noise of Iu and of the diode 29 times at icode 21, which was nine tenths of the pump's output noise (see the note "Pump noise").

The equaliser compares dum with vctl and sets the current of the source diode, so it holds dum at vctl through the source array itself. The dummy branch then carries no net current in equilibrium, which makes the source current equal to the sink current at the drain voltages that the pump sees, whatever the threshold mismatch between them. What is left is the equaliser's offset, which moves the charge on the steered drains (about 12.5 fF times dum - vctl), and the timing of the two paths through the PFD.

The equaliser is a PMOS pair into slvt diodes, with cross-coupled devices of three quarters of the diode size in parallel. They raise the gain from the pair to the output mirror about fourfold, so errors in the tail, mirror and source diode currents reach the input divided by the same factor. The output mirror drives the source diode, and its ratio (360 to 256 fins) puts dum at vctl across the window at tt, ss and ff. Ncd on dum is the dominant pole of the loop and keeps it slower than any pulse (a time constant of 1 to 2 ns), so the source current holds while a lone UP or DN pulse takes the sink or the source out of the dummy branch.

| Port | Direction | Function |
|---|---|---|
| up, upb | in | steer the sink onto vctl or dum |
| dn, dnb | in | steer the source onto vctl or dum |
| vctl | out | filter node |
| ib | in | Iu from the bias cell, into the pump's own diode |
| icode0 to icode4 | in | pump current code, Icp = (8 + icode)·Iu |

## Results

Schematic, transistors, spe testbench (icode 7 and 21, the lowest and highest codes of the trim rule, 20 seeds of threshold mismatch in the PFD and the pump, three vc across the window, a PFD, a pump and a bias cell for each case).

| Corner | icode | Nominal static phase error (low, middle, high vc) | Worst over 20 seeds | Spread (standard deviation) | Icp (low, middle, high vc) |
|---|---|---|---|---|---|
| tt | 7 | -4.0, -4.7, -4.0 ps | -9.6 ps (seed 14, lowest vc) | 2.0 to 2.6 ps | 21.8, 23.0, 23.7 µA |
| tt | 21 | -4.9, -5.1, -4.1 ps | -9.8 ps (seed 14, lowest vc) | 2.1 to 2.6 ps | 41.7, 44.4, 45.8 µA |
| ss | 7 | -1.9, -3.8, -4.1 ps | -9.1 ps (seed 4, middle vc) | 2.4 to 3.4 ps | 17.6, 19.4, 20.0 µA |
| ss | 21 | -2.4, -4.5, -4.1 ps | -9.7 ps (seed 4, middle vc) | 2.6 to 3.4 ps | 32.9, 37.0, 38.5 µA |
| ff | 7 | -4.2, -3.5, -2.9 ps | -7.9 ps (seed 14, lowest vc) | 1.6 to 2.1 ps | 27.2, 28.2, 29.1 µA |
| ff | 21 | -4.7, -4.1, -3.3 ps | -8.2 ps (seed 14, lowest vc) | 1.6 to 2.0 ps | 52.5, 54.7, 56.4 µA |
| ss_wire2x | 7 | -3.2, -5.5, -5.9 ps | -11.4 ps (seed 4, highest vc) | 2.8 to 3.8 ps | 17.6, 19.3, 20.1 µA |
| ss_wire2x | 21 | -3.0, -5.7, -5.6 ps | -11.7 ps (seed 4, highest vc) | 3.0 to 4.1 ps | 32.9, 37.0, 38.7 µA |

The row holds at every corner and at both codes with about half of its 20 ps left, and the two codes differ by about 1 ps or less. The nominal error of -2 to -6 ps is left by the PFD and the switches, since dum sits within a few millivolts of vctl. The pump at icode 21 and its bias cell draw 222 µW at tt. The reset width is 78 ps at tt, 106 ps at ss and 60 ps at ff.

The testbench takes 371 s of CPU time at tt, 395 s at ss, 400 s at ss_wire2x and 422 s at ff, read as cpu_s on a machine that was running about eight jobs on eight cores.

With the equaliser's inputs swapped, the loop that holds dum at vctl has positive feedback and dum runs to a rail. The spe row then fails: worst_ps is 257 ps at tt and 184 ps at ff, and it was 330 ps at ss and 402 ps at ss_wire2x with the deck of three PFDs and one bias cell. A pump at the highest vc can latch with its source off, so its charge barely moves with skew and the linear crossing lies nanoseconds away. This was seen with that deck at tt and ff, and with the current deck at ff when the operating point came from the supply ramp.
