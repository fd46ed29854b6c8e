# Bias nodes held ideal in the noise estimate

## What we saw

The model bench took the ring's noise from the impulse sensitivity function and a .noise of one stage, and the pump's and the filter resistor's noise through the loop. The stage's noise deck holds vc, vfix, vbn and vdd with ideal sources, so the noise that the bias cell puts on vfix and vsw, and the replica amplifier on vbn, never reached rj_ps. A review of the built loop measured the ring at ss moving -7.65 GHz/V with vfix, +1.66 GHz/V with vsw and -3.29 GHz/V with vc, and found 130 to 175 nV/√Hz on VDD - vfix from 100 kHz to 1 MHz, most of it the Iu core's noise times the string's resistor ratio. Through the loop that alone gave about 10 ps at N = 16 and 13 ps at N = 14, against the 3.91 ps that the bench reported at ss and the 4 ps row. The release run's SIGNOFF PASS stood on that figure.

## Cause

The ring's frequency follows every node that biases it, and in this ring vfix moves it about 2.5 times as hard as vc. A deck that holds such a node with an ideal source silently drops that node's noise. The estimate counted the ring's own devices and left out its bias network, which was the largest source.

## Fix

- The model bench now measures the ring's open sensitivity to vfix and vbn at the stages on every band that N = 14 to 18 pick, and runs a .noise of the bias cell, the low-pass, the replica and five static ring stages whose output is the sensitivity-weighted sum of vfixf and vbn. ngspice adds every device's contribution at that output, so nodes that share a source are taken together. The devices are grouped into the bias cell with its low-pass and the replica amplifier, and the model adds each group through the loop's error transfer beside the ring, the pump, the filter resistor and the reference (design note "Model bench").
- The pump's noise is split by device into a slow part behind the sink's gate filter, which enters with the square of the duty, and a fast part, which enters with the duty.
- The ring's bias nodes are filtered to VDD by the bias_lpf cell, with a bypass that the controller closes in reset and in its start state (design note "Ring bias low-pass"). The replica amplifier was made quieter (design note "Replica amplifier noise").

## Figures

Model bench at ss, block simulations on transistors (schematic), model figures. Random jitter is an estimate from simulated sensitivities and device noise, 10 kHz to 100 MHz, at the worst N.

| Run | rj_ps | ring | bias cell and low-pass | replica | pump | filter resistor | reference |
|---|---|---|---|---|---|---|---|
| before: bias nodes held ideal (design run of 2996d35, the figures of the release run) | 3.91 (N = 18) | 3.49 | not counted | not counted | 1.48 | 0.96 | 0.09 |
| every node counted, low-pass at 265 kΩ and 20 pF, first replica amplifier (design run) | 3.91 (N = 14) | 3.56 | 0.32 | 1.19 | 0.49 | 0.93 | 0.09 |
| the same with the replica amplifier resized (design run) | 3.44 (N = 17) | 3.23 | 0.29 | 0.58 | 0.43 | 0.87 | 0.09 |
| product: low-pass at 53 kΩ and 100 pF on vfix, 2.65 MΩ and 2 pF on vsw (clean-clone CI run) | 3.46 (N = 17) | 3.26 | 0.24 | 0.60 | 0.43 | 0.87 | 0.09 |
| product, ss_wire2x (same run) | 3.54 (N = 16) | 3.30 | 0.26 | 0.62 | 0.55 | 0.94 | 0.09 |
| scratch copy: the bias noise deck without the low-pass, the rest as the product | 12.91 (N = 15) | 3.15 | 12.47 | 0.47 | 0.44 | 0.89 | 0.09 |

- The pump's part at N = 14 fell from 1.52 to 0.49 ps with the split alone: 92% of its noise sits behind the sink's gate filter and now enters with the square of the duty (2.7% at ss).
- The scratch run without the low-pass reproduces the review's figure (12.8 ps at N = 14 from vfix alone).
- The ring's measured sensitivities at ss are -8.8 to -10.7 GHz/V for vfix and -2.9 to -3.1 GHz/V for vbn at the stages, and +1.3 to +1.5 GHz/V for vsw with the replica closed (the review: +1.66 at band 4).
- The sensitivities come from offsets held 3.5 ring cycles. The ring keeps moving for tens of nanoseconds after an offset, because the nodes behind the band bank's off switches float, and at band 2 df/dvbn read -3.10, -3.54 and -4.04 GHz/V after 3.5, 18 and 64 cycles (about -4.9 GHz/V for one step held 25 ns). Scaled by hand with that figure, the replica's part at ss would be about 1.1 ps and rj_ps about 3.6 ps. Held offsets of 15 ns on every band would cost about 650 s of CPU a corner, so the bench keeps the short ones and this note records the gap.
- For 2.5 ps at ss and N = 14 the ring's own part must fall from 3.22 to about 2.2 ps, with the other sources as they are (1.23 ps together). Its noise power goes as 1/P at a fixed swing (Eq. 3 of the ring-versus-LC study), so the ring would need about 2.2 times its 5.7 mW at ss, roughly 18 mW at tt against the 20 mW power row, or a wider loop within the 12 MHz bandwidth row.
