# Bias: a MOS capacitor wired as a leaking transistor

The first compensation capacitor of the Iu core was written with its drain on the node and its gate on vss (`Ncc rb vss vss vss`), which is an off transistor of 2000 fins and not a capacitor. At ss (125 °C) it leaked 0.86 µA out of the 4·Iu branch of Nref, so Vref fell from 0.326 V to 0.293 V and vsw sat 8% low.

It showed as a mismatch between the PMOS mirror current (4.45 µA) and the current of Nref (3.58 µA) in an operating point at ss, schematic.

Every MOS capacitor in the bias cell now has its gate on the node and drain, source and bulk on the reference rail.
