# MOS capacitor made the operating point singular

## Cause

The equaliser's compensation capacitor was first drawn as a PMOS with drain, source and bulk on vdd. BSIM-CMG then leaves its internal drain node without a DC path, and ngspice reported a singular matrix at that node before it fell back to gmin stepping. The spe testbench at tt (transistors) stopped on the warning.

## Fix

The capacitor is now an NMOS with its channel (source) on dum, its gate on vdd and its drain on a net of its own. An inverted NMOS gives more capacitance per fin across the whole window than the PMOS did. The same warning comes from the bias cell's decoupling and Miller devices, which still tie drain to source.
