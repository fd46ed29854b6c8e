# Whole-loop operating point failed with the new PFD

## Cause

The loop bench's transistor run and its alignment run (every block on transistors) found no operating point at tt once the new PFD was in: dynamic gmin, true gmin and source stepping all failed, where the old PFD's decks passed in dynamic gmin stepping. The failure came and went with small changes to the lead and lag section (the capacitor's fin count, where its drain sat, which flag-flop nodes were held), and a fix that passed one deck failed the other or failed at ff. Each trial was a 20 ps run of the bench's deck in a scratch copy, with the other corners' headers swapped in.

Two things in the section left nodes that the stepping could not settle. The delay's switch sat between vdd and the load, so with uq low the node between them hung between two devices that were off or nearly so. The flag flops' latches are bistable, with their gates shut while dq and uq are low.

## Fix

- The load sits on vdd and the switch below it, so the middle node is held at vdd by the load while the switch is off. This is also how the ring's loads sit.
- The gate capacitor's drain and source are both on vdd.
- loop.pfd_clear holds every logic node of the PFD at its level in the cleared state (58 nodes, the state the spe bench's operating point finds), where it held uq and dq alone. The model bench's reset-width deck uses it too.

With all three the transistor and alignment decks passed in dynamic gmin stepping at tt, ss, ff and ss_wire2x (the tt decks with the other corners' headers).
