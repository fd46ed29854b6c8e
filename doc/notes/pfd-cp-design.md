# PFD and charge pump

## PFD

The PFD holds two positive-edge flip-flops of six NAND gates each, with the data input tied high. A NAND of uq and dq drives four long-gate inverters and two restoring stages into clrb, which clears both flip-flops. The reset delay from the NAND's output to clrb is 44 ps at tt, and the reset width (the up pulse while div leads) is 78 ps.

up passes two inverters and upb a transmission gate and one inverter, so both leave together, and a weak cross-coupled pair aligns their crossing. dn and dnb are built the same way.

The lead and lag flip-flops sample uq and dq on a copy of the whole reset path plus about 30 ps. A flag is high for the cycle after a phase error above the threshold, which lies between 27 and 33 ps at tt.

| Port | Direction | Function |
|---|---|---|
| ref, div | in | reference and divider clocks, rising edges compared |
| up, upb | out | ref ahead: up high for the phase error plus the reset width |
| dn, dnb | out | div ahead: dn high for the phase error plus the reset width |
| lead, lag | out | phase error above about 30 ps in the last cycle, ref ahead or div ahead |

## Charge pump

The sink and the source run all the time and are steered into vctl or into the dummy node dum. up steers the sink onto vctl, which pulls vctl down and raises the frequency, and dn steers the source onto vctl. The sink is 8 + icode units of Iu mirrored from the diode on ib, with the binary groups switched at their gates, so Icp = (8 + icode)·Iu. The units run in weak inversion with 84 nm gates, which keeps the sink in saturation at vctl = 0.12 V at ss.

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

Schematic, transistors, spe testbench (icode = 9, 20 seeds of threshold mismatch in the PFD and the pump, three vc across the window).

| Corner | Nominal static phase error (low, middle, high vc) | Worst over 20 seeds | Spread (standard deviation) | Icp (low, middle, high vc) | Run time |
|---|---|---|---|---|---|
| tt | -4.7, -4.8, -4.0 ps | -9.7 ps (seed 14, lowest vc) | 1.9 to 2.4 ps | 25.8, 27.8, 29.6 µA | 348 s |
| ss | -2.3, -4.4, -4.3 ps | -9.2 ps (seed 14, lowest vc) | 2.3 to 3.2 ps | 20.9, 23.6, 25.1 µA | 328 s |
| ff | -3.5, -3.9, -3.3 ps | -8.6 ps (seed 14, lowest vc) | 1.5 to 2.0 ps | 32.7, 34.3, 36.1 µA | 400 s |
| ss_wire2x | -2.1, -5.2, -6.0 ps | -10.9 ps (seed 14, middle vc) | 2.6 to 3.6 ps | 21.9, 25.5, 27.7 µA | 342 s |

The row holds at every corner with about half of its 20 ps left. The nominal error of -2 to -6 ps is left by the PFD and the switches, since dum now sits within a few millivolts of vctl. The pump and the bias cell draw 224 µW at tt. The reset width is 78 ps at tt, 106 ps at ss and 60 ps at ff.

With the equaliser's inputs swapped, the loop that holds dum at vctl has positive feedback and dum runs to about 0.6 V. The spe row then fails.
