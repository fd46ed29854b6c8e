# Ratio latches not written: load pulse too short

The first five-cell divider took its load pulse from mod2 through three minimum inverters and an OAI21 that drove the latches' 14 gates and the en inverter directly. In the sequence deck of the ratio check at tt (5.4 GHz, 16, 15, 16 from a toggle on fout) the second period counted 16 where 15 had been on the pins. The waveforms showed the pulse on en peaking at 0.49 V, about 13 ps wide: the delay chain ended the pulse before the OAI21 had charged its load. The latches were only partly written (p4 fell to 0.37 V and recovered), so the chain kept its four cells.

The OAI21 now drives a single inverter pair (3 fins a side) that drives en and enb, and the delay chain has five stages, the four after the first with their PMOS at twice the minimum length. en now swings fully and is 21 ps wide at ff and 40 ps at ss, and the latches settle within 8 and 12 ps of its rise. The same deck counts 16, 15, 16 at all four corners.
