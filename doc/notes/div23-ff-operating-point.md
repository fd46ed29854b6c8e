# No operating point at ff, -40 °C

Every divider deck at ff (0.735 V, -40 °C) stopped before the transient: dynamic and true gmin stepping, source stepping and the transient operating point all failed, and the last node voltages were NaN throughout the divider. A single 2/3 cell showed the same failure when its modin was high, and cleared it when modin was low. The same decks converge at -30 °C.

The cause is the stack nodes that are cut off on both sides for a static input (for example the node between the modin and qbd PMOS when both are high). At -40 °C their only conductance is subthreshold leakage, small enough that Newton's iterates on them run off to values at which the model returns NaN. Resistors of 1 GΩ on single nodes cleared the single cell but not the whole chain, and gmin, KLU, iteration limits and abstol did not help. `.options rshunt=1e9` gives every node 1 nS to ground and lets all four corners converge. Its 0.7 nA per node does not disturb any node of the divider at these clock rates, since the smallest node time constant it sets is about 0.5 µs.

The ratio check sets this option. Every other deck that contains the divider needs it too at ff.
