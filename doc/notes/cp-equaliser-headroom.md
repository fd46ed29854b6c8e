# Pump equaliser could not reach the source diode

## Cause

The first cut drove the source diode (vbp, about VDD - 0.25 V) straight from the drain of the equaliser's PMOS input pair. The pair's drains cannot rise above its tail node, which sits one VSG above vctl. At the bottom of the window (vctl = 0.12 V) the tail node was near 0.45 V and the output could not reach vbp, so the loop ran open and dum settled 170 mV above vctl. A DC sweep of vctl over the window at tt, ss and ff (transistors, ideal 1.5 µA into ib) showed it.

A second cut used lvt diodes under the pair. At ss and vctl = 0.12 V the pair then had about 25 mV across it and dum still sat 35 mV above vctl.

## Fix

- The pair now works into two diodes, and an NMOS mirror of one of them carries the whole source diode current, so the output never has to climb to vbp.
- The diodes under the pair are slvt, which leaves the pair about 60 mV more at the bottom of the window.

With both changes the loop closes across the whole window. In the same sweep dum sits above vctl by 6 to 17 mV at tt, 4 to 12 mV at ff and 16 to 35 mV at ss, largest at the lowest vc. That offset moves the charge of the steered nodes, and at ss it set the static phase error. The note "Static phase error too large at ss and the lowest vc" gives the later change to the equaliser, after which the offset is a few millivolts at every corner.
