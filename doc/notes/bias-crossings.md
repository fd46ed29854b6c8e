# Bias: crossings

The signoff corners pair slow transistors with 125 °C and resistors 20% high, and fast transistors with -40 °C and resistors 20% low. The specification's ranges also allow the crossings, where the process, temperature and passive shifts add up instead of cancelling. `make crossings-bias` runs the bias cell's design bench at the four we check:

| Crossing | Models | VDD (V) | Temperature (°C) | rscale | cscale |
|---|---|---|---|---|---|
| ss_cold_r0.8 | SS | 0.665 | -40 | 0.8 | 0.9 |
| ss_hot_r0.8 | SS | 0.665 | 125 | 0.8 | 0.9 |
| ff_hot_r1.2 | FF | 0.665 | 125 | 1.2 | 1.1 |
| ff_cold_r1.2 | FF | 0.735 | -40 | 1.2 | 1.1 |

## How it runs

`benches/bias_crossings.py` writes a corner header for each crossing, the same as a signoff header apart from the crossing's values (the kit's models, the options of the signoff configuration, .temp, and vdd, rscale, cscale and cwire = 0.15 fF as parameters), and a netlist of the bias, ctl_buf and lf cells. It then calls the design bench's own steps: operating points at every tap and at VDD ± 1%, the start-up from every node at 0 and the filter precharge. It prints VDD - vsw, VDD - vfix, Iu and the error of each tap's drop from VDD against its design value (0.545 V at tap 0 down to 0.345 V at tap 7). A simulation that fails, stalls or reports a singular matrix fails its crossing, and make exits non-zero. The four crossings take about 7 minutes on one core. The other blocks' crossings are described in the note on crossings.

## Results

Schematic, with the threshold-gap reference and ideal capacitors, before the filter was resized (C1 20 pF). With the product's filter (C1 27.4 pF) the precharge takes 85, 114, 183 and 139 ns and every other figure is unchanged (`make crossings-bias`, in the note on crossings).

| Figure | ss_cold_r0.8 | ss_hot_r0.8 | ff_hot_r1.2 | ff_cold_r1.2 |
|---|---|---|---|---|
| VDD - vsw (mV) | 174.6 | 175.6 | 175.6 | 174.5 |
| VDD - vfix (mV) | 448.8 | 451.4 | 451.4 | 448.4 |
| Iu (µA) | 1.868 | 1.890 | 1.270 | 1.249 |
| Iu·rscale (µA) | 1.494 | 1.512 | 1.525 | 1.499 |
| tap 0 error (mV) | -1.6 | 0.6 | 1.1 | -2.1 |
| tap 1 error (mV) | -1.5 | 1.0 | 1.3 | -1.9 |
| tap 2 error (mV) | -1.4 | 1.1 | 1.3 | -1.8 |
| tap 3 error (mV) | -1.3 | 1.2 | 1.3 | -1.6 |
| tap 4 error (mV) | -1.2 | 1.2 | 1.4 | -1.5 |
| tap 5 error (mV) | -1.1 | 1.1 | 1.3 | -1.3 |
| tap 6 error (mV) | -1.0 | 1.1 | 1.3 | -1.2 |
| tap 7 error (mV) | -1.0 | 1.0 | 1.2 | -1.1 |
| start-up (ns) | 471 | 439 | 694 | 731 |
| filter precharge to 1 mV (ns) | 56 | 78 | 126 | 89 |

Every operating point, start-up and precharge ran with no warning.

The previous cell (VGS references and MOS capacitors) on the same script:

| Figure | ss_cold_r0.8 | ss_hot_r0.8 | ff_hot_r1.2 | ff_cold_r1.2 |
|---|---|---|---|---|
| VDD - vsw (mV) | 201.7 | 203.0 | 143.8 | 159.7 |
| VDD - vfix (mV) | 518.0 | 520.5 | 367.0 | 409.6 |
| Iu·rscale (µA) | 1.760 | 1.812 | 1.240 | 1.374 |
| worst tap error (mV) | 81.2 (tap 0) | 76.6 (tap 1) | -97.3 (tap 0) | -48.0 (tap 0) |

Both of its references, the VGS of an NMOS for Iu and the VSG of a PMOS diode for the string, were flat only where the process shift and the temperature shift cancel with a current that follows 1/rscale, which is the signoff pairing. At the slow crossings both rose by 12% to 20%, the string asked for a lowest tap about 0.61 V below a 0.665 V supply, Nbot ran out of VDS and the loop opened. At ff_hot_r1.2 they fell by 18%, and every drop with them.

## What changed

The threshold gap between an rvt and an slvt device at nearly equal current density moves by less than 1% over all eight corners and crossings, because it is set by the work functions. Iu is that gap over Rb, and the string's drops are resistor ratios times the same gap, through a 4× copy of the core's slvt device that sinks its current through Rref. The design is described in the note on the bias cell and loop filter.

A sweep of diode-connected devices (l = 40, 80 and 200 nm, each flavour, 0.03 to 30 µA a fin, at the three signoff corners and the four crossings, with the current following 1/rscale) chose the pair. A single VGS spread by 92 mV or more at its best density. The NMOS rvt-slvt gap at l = 200 nm, 0.1 to 1 µA a fin and 1.2 times the density on the slvt side spread by 1.1% of its 123 mV. The lvt-slvt and rvt-lvt gaps are as flat in relative terms but half as large, so the offsets of the mirrors and of the string loop's pair would weigh twice as much.
