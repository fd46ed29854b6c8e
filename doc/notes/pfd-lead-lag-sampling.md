# Lead and lag flags sampled too early

## Cause

The sampling clocks of the lead and lag flip-flops are copies of the reset path plus a margin. The first cut copied only the reset gate and the delay stages, and left out the clear driver and the flip-flop's clear-to-output gates. The flags then set for phase errors of about 15 ps, against the 30 ps that the lock detector expects. A transient of the PFD alone at tt with skews of 0, ±15, ±25 and ±35 ps showed it.

## Fix

The sampling chain now copies every stage of the reset path, including the clear driver and the two gates from clear to output, and adds four long-gate inverters and two short ones. The flags now set between 27 and 33 ps of phase error at tt.
