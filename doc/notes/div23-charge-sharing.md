# Divider stuck at two: charge sharing in the TSPC first stage

The first transistor run of the four-cell divider (tt, 4 GHz, N = 16 and 14, local deck with an inverter-pair clock driver) gave an output edge every two input cycles for every N. The mod lines of all four cells sat in their active state, so each cell saw a swallow request on every cycle and its mod flop copied q.

The cause was the order of the PMOS stack in the first stage of the mod flop. The clock PMOS was at the supply end, with the two data PMOS between it and the stage output xm. During the clock-high phase the data devices switch, and the charge held on the stack's internal nodes (each carrying {cwire}) was shared onto xm, which floats in that phase. xm rose to about 0.43 V, the second stage discharged, and m went high on an edge where it should have stayed low.

The clock PMOS now sits next to the stage output in both first stages, so the output is cut off from the stack while the clock is high. In the AOI21 of the state flop the static bit p is the NMOS next to xq, so with p low the internal node of the swallow path never touches xq. The same run then divided by 14, 16 and 18 correctly.
