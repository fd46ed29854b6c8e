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

The equaliser compares dum with vctl and sets the current of the source diode, so it holds dum at vctl through the source array itself. The dummy branch then carries no net current in equilibrium, which makes the source current equal to the sink current at the drain voltages that the pump sees, whatever the threshold mismatch between them. What is left is the equaliser's offset, which moves the charge on the steered drains, and the timing of the two paths through the PFD.

| Port | Direction | Function |
|---|---|---|
| up, upb | in | steer the sink onto vctl or dum |
| dn, dnb | in | steer the source onto vctl or dum |
| vctl | out | filter node |
| ib | in | Iu from the bias cell, into the pump's own diode |
| icode0 to icode4 | in | pump current code, Icp = (8 + icode)·Iu |

## Results

Schematic, transistors, spe testbench (icode = 9, seeds of threshold mismatch, three vc across the window). Neither run is complete: at tt seed 20 stops in the bias cell's operating point, and at ss the run reached its 10-minute limit after seed 19.

| Corner | Nominal static phase error (low, middle, high vc) | Worst over seeds 1 to 19 | Spread (standard deviation) | Icp (low, middle, high vc) |
|---|---|---|---|---|
| tt | 3.5, 1.7, 0.6 ps | 16.7 ps (seed 16, middle vc) | 6 ps | 24.9, 26.7, 28.1 µA |
| ss | 21.3, 10.6, 7.0 ps | 43.8 ps (seed 16, lowest vc) | 7 to 8 ps | 20.1, 22.6, 24.1 µA |

The row fails at ss, at the bottom of the window in particular. The pump and the bias cell draw 130 to 146 µW at tt.
