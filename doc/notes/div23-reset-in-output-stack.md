# Slow clock-to-q from a reset PMOS in the output stack

The first version of the 2/3 cell reset q and m with an NMOS to vss and a PMOS, gated by rst, in series with the output stage's pull-up. At ss with doubled wire load the divider stopped dividing at 10 GHz (local transistor runs at N = 14 and 18). The waveforms showed the cause: q rose in about 40 ps through the two series PMOS, and the second cell's mod signal reached the first cell about 10 ps after the first stage's window had closed.

The series PMOS was removed. In reset the hold-delay gates qd and qbd are NAND gates forced high by rstb, which keeps both first-stage outputs low, so the second stages stay precharged and the output pull-ups stay off. An NMOS on each output then holds q and m low with no contention, also in the later cells whose clock stops while the chain is reset. With this change ss with doubled wire load divides correctly at 10.5 GHz.
