# Pump source moved during a lone pulse

## What we saw

The pumpq testbench (transistors, schematic, bias cell included, vctl held by a source) gives the charge of one 100 ps UP-only and one 100 ps DN-only pulse. With the equaliser as first drawn, at tt and icode 19, q_dn was 9% below q_up at the bottom of the window and 6% above it at the top. A held DN pulse at icode 12 took the source from 29 to 86 µA within 1 ns. After a lone pulse at icode 19 and the lowest vc, dum and vbp rang at about 0.7 ns a period (±16 mV on dum, ±35 mV on vbp) and decayed by a quarter a period, and the ringing coupled ±1.5 µA into vctl through the off switches.

A pattern like the PFD's while div leads (30 ps of DN alone, then 80 ps of both) delivered 0.957 fC a cycle at tt and icode 12, 7% more than the sink current (29.9 µA) times 30 ps.

## Cause

The equalising loop (dum, the pair, the output mirror, vbp, the source array, back to dum) has a gain of about 3 mS from dum to the source current at icode 19, and dum had only about 0.2 pF. The loop's unity gain then sat close to its second pole at vbp, which left little phase margin. A lone pulse takes the sink or the source out of the dummy branch, so dum moves by Icp·t/C, about 15 mV per 100 ps, and the loop changed the source current while the source was steered onto vctl. While both switches are on after a lone DN pulse, dum carries no current and keeps its error, so the source keeps rising through the reset width.

## Fix

Ncd, the capacitor on dum, is twenty times larger (8000 fins). dum now carries about 3 pF, read from its slope under a held DN pulse at tt. The loop's time constant is about 1 ns at icode 19 and longer at icode 7, so the source gate holds across a pulse, and dum still returns to vctl within a few nanoseconds without ringing. The equaliser's gain and its static offset are unchanged, since both are set by the pair and the mirror and not by the capacitor.

pumpq after the fix (transistors, schematic, 100 ps pulses, vc = VDD − 0.545, VDD − 0.445 and VDD − 0.345 V):

| Corner | icode | q_up (low, middle, high vc) | q_dn (low, middle, high vc) | Iu from the charge, middle vc | Iu of the bias cell |
|---|---|---|---|---|---|
| tt | 7 | 2.125, 2.247, 2.319 fC | 2.117, 2.251, 2.303 fC | 1.499 µA | 1.509 µA |
| tt | 19 | 3.786, 4.017, 4.141 fC | 3.771, 3.998, 4.123 fC | 1.484 µA | 1.509 µA |
| ss | 7 | 1.668, 1.865, 1.944 fC | 1.706, 1.869, 1.942 fC | 1.245 µA | 1.268 µA |
| ss | 19 | 2.916, 3.313, 3.454 fC | 2.980, 3.319, 3.459 fC | 1.228 µA | 1.268 µA |
| ff | 7 | 2.682, 2.797, 2.876 fC | 2.671, 2.783, 2.861 fC | 1.860 µA | 1.863 µA |
| ff | 19 | 4.800, 5.007, 5.140 fC | 4.789, 4.990, 5.132 fC | 1.851 µA | 1.863 µA |

- q_dn and q_up agree within 0.7% at tt and ff and within 2.3% at ss, where the largest difference is at the lowest vc.
- At the middle of the window the charge is (8 + icode)·Iu·width within 3.2% at every corner and code. At the top it is up to 2% above.
- At the bottom of the window the sink gives 6 to 7% less than (8 + icode)·Iu at tt and 11 to 14% less at ss (vc = 0.12 V, 125 °C), because the sink leaves saturation there. Both pulses show it, since the equaliser matches the source to the sink. This is the pump's DC compliance and is not changed here.
- Eight pulses of one kind, one reference period apart, at the middle vc: the last pulse's charge is within 0.8% of the first at every corner and code, so a train does not ratchet the source.
- With 200 ps pulses at tt and icode 19 the source gives 0.9% more than the sink, and with 400 ps pulses 5.9% more (12% with half the capacitor).

The pattern above (30 ps of DN alone, then 80 ps of both) now delivers 0.880 fC a cycle at tt and icode 12, 1.9% below the sink current times 30 ps, and the same in each of nine cycles.

The spe testbench gives the same static phase error as before within about 1 ps at tt (the results are in the note on the PFD and charge pump).
