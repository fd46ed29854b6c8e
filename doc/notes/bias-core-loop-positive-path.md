# Bias: local positive path in the Iu core loop

The core loop (Rb, Nref, Ninv, the PMOS mirror) has two paths from the mirror gate pg back to node rb. The main path runs through Npb, Rb and Nref and is negative. A local path through Npr, which feeds Nref from the same mirror, is positive with a gain of about the mirror ratio. With the dominant capacitor on ra (the Rb node), the main path rolled off first and the loop gain stayed at +13 dB with -180° of phase from 30 MHz to 300 MHz. A trap start-up stalled with "timestep too small" at node ra, and an AC loop-gain run broken at the gate of Ninv showed the plateau (tt, schematic).

The dominant capacitor (1 pF MOS) now sits on rb, where both paths meet. Loop gain is now 42 dB at tt with 71° of phase margin at 79 MHz, 36 dB with 73° at ss and 46 dB with 67° at ff.
