# Lead and lag flops set at every skew

## Cause

The first cut of the new lead and lag flops took their clock phases from the PFD's own latch, dq and dqb for the lead flop and uq and uqb for the lag flop. dqb is a NAND of the clear, so it rises as soon as the clear starts, while dq falls two gates later. For that time both transmission gates of the flop were open, and the delayed data, still high from the reset-width pulse, ran through to lead. Both flags were then set at every skew from zero up (PFD cell alone at tt, 13 skews).

Once each flop had its own clock inverters, the flags stayed set at ss. The slave's gate was driven by a 1-fin inverter and held by a 40 nm keeper, and it could not flip the keeper within the 60 ps clock pulse at 125 °C.

## Fix

- Each flop makes both clock phases from two local 1-fin inverters on dq or uq, so the phases overlap by one inverter delay instead of the whole clear.
- The master's inverter has 2 fins and every keeper is 80 nm long, so the gates flip the keepers at ss.
