# The divider breaks the whole loop's operating point

## What we saw

- With div_rst low, an oscillator deck that loaded div with the transistor divider failed its operating point at tt (dynamic and true gmin stepping, then source stepping). The TSPC cells' dynamic nodes have no DC solution while their clock is free.
- With div_rst held high the whole-loop deck found its operating point at tt, but at ss every method failed and the node voltages went to NaN. Without the divider the same deck converged. In the operating point the ring sits balanced, so de2se and outbuf leave the divider's clock input (div) near mid-supply.
- Nudging vc, a 1 GΩ rshunt on every node, KLU, nodesets on div and an .ic on the first ring stage did not help.

## What the bench does

- The whole-loop decks hold div_rst high through the operating point and release it at 1 ns through its ctl_buf, as the controller does before it counts.
- An .ic holds div low during the operating point. With it the open-loop deck at ss converged, ran 3.9966 GHz at the lock vc and gave its first divider edge at 5.04 ns.
- The oscillator runs load div with an inverter of 4 fins a side instead of the divider, which also makes them about three times faster.

## The five-cell divider at ff

The clean-clone CI run of 242cf93 failed at ff in the loop bench's transistor run, the closed whole-loop deck. Its operating point failed in dynamic and true gmin stepping and in source stepping, and the transient operating point then stopped at the first time point ("trouble with node vdd") with 3.1 A through the divider's meter and 1.8 A through the PFD's. The open alignment deck at ff still converged in dynamic gmin stepping. Scratch copies of the failing deck, each run only to 30 ps:

| Change to the closed deck at ff | Operating point |
|---|---|
| none | fails |
| .ic on div_clk as well as div | fails |
| no .ic on div, or a .nodeset in its place | fails |
| gminsteps=50, srcsteps=50, itl1=500, or itl1=400 with gminsteps=30 | fails |
| the four-cell divider of 2d5b995 behind a wrapper | dynamic gmin stepping |
| no supply meters | dynamic gmin stepping |
| every 2/3 cell held at its reset state | dynamic gmin stepping, 17.5 mA from the supply |

The convergence thus hangs on small changes to the matrix, as it did for the PFD (design note "Whole-loop operating point failed with the new PFD"). The fix is the same kind. div_rst is high through the operating point, so every cell's state is known: q and m low, qd and qbd high, xq and xm low, both second stages (yq, ym) precharged high, qb and the mod lines high. loop.divider_clear holds those 50 nodes with .ic in both whole-loop decks, alongside pfd_clear, and a unit test checks that each named node exists in the cell and the divider.

With the hold, the loop bench (`signoff sim signoff/saiga.toml loop --corner C`, 94488e4, transistors in the transistor run) ran through at ff and gave settle_err_ps 10.03, settle_lock 1, cycles_count_err 0, cycles_model_err_pct 7.14, cycles_power_mw 12.88 and cycles_spur_dbc -60.78. At ss it gave the same settle_err_ps (14.6), power (6.025 mW) and ref100_settle_err_ps (17.78 ps) as main before the hold, cycles_spur_dbc -60.87 against -60.88, and cycles_model_err_pct 0.6235 against 0.4183. The transistor run's start thus moved slightly at ss, where its operating point had converged before, and the model agreement stays far inside its 20% bound.
