# Pump charge on DN pulses exceeds Icp times width

## What we saw

In the loop bench's transistor run at tt, the 30 ps reference phase step leaves the divider leading, so each cycle carries a DN pulse of up to 30 ps beyond the reset width. Over the next four cycles vc at the reference edges rose by 0.49 mV, where an ideal pump with the same Icp (24.7 µA), Kv (4.57 GHz/V) and filter gives about 0.1 mV. The phase error then moved by 5 to 6 ps a cycle, against about 3 ps a cycle for the ideal model, and went from -30 ps to +17 ps within nine cycles, where the ideal model is still at -7 ps.

The settling run at the same corner starts with the divider lagging, so its error makes UP pulses, and it followed the ideal model within a few ps.

## Likely cause

While DN is on without UP, the source current goes to vctl and leaves the dummy node, which the sink then pulls low. The equaliser reads this as a source that is too weak and lowers vbp, so the source delivers more than Icp during the pulse and until the equaliser recovers. The bench's pump run already reads the source 5% above the sink in the first 60 ps of a lone DN pulse (26.1 against 24.7 µA at tt), and on the pump as first drawn a held DN pulse took the source from 32 to 47 µA within 150 ps.

## Effect

The loop corrects a leading divider about twice as fast as a lagging one. This will show up as a difference between the phase-domain model and the transistors on the phase step, whose limit is 20% of the step.

## What the bench does

The bench now takes the pump's up and down currents as the charge of one short UP-only and one short DN-only pulse over the pulse width, measured with the bias cell, and gives both to the cycle model. The pump's source is now held across a pulse (see the pump's own note).
