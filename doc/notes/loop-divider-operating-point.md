# The divider breaks the whole loop's operating point

## What we saw

- With div_rst low, an oscillator deck that loaded div with the transistor divider failed its operating point at tt (dynamic and true gmin stepping, then source stepping). The TSPC cells' dynamic nodes have no DC solution while their clock is free.
- With div_rst held high the whole-loop deck found its operating point at tt, but at ss every method failed and the node voltages went to NaN. Without the divider the same deck converged. In the operating point the ring sits balanced, so de2se and outbuf leave the divider's clock input (div) near mid-supply.
- Nudging vc, a 1 GΩ rshunt on every node, KLU, nodesets on div and an .ic on the first ring stage did not help.

## What the bench does

- The whole-loop decks hold div_rst high through the operating point and release it at 1 ns through its ctl_buf, as the controller does before it counts.
- An .ic holds div low during the operating point. With it the open-loop deck at ss converged, ran 3.9966 GHz at the lock vc and gave its first divider edge at 5.04 ns.
- The oscillator runs load div with an inverter of 4 fins a side instead of the divider, which also makes them about three times faster.
