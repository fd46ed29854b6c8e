# Transient time step collapsed at clock edges

## Cause

With ASAP7 through OSDI, a transient with a largest step of 10 ps or more stopped at the first clock edge ("timestep too small"), even for a single inverter. ngspice's default charge tolerance is 10 fC, which is larger than every charge in these circuits, so the truncation-error control never shortened the step ahead of an edge and a long step landed in the middle of a transition. A largest step of 2 ps or less worked but made one reference cycle of the spe testbench cost about a minute.

## Fix

The spe testbench sets chgtol=3e-17 (30 aC). The truncation-error control then places short steps at the edges and long ones between them, and the largest step can be 500 ps. Against chgtol=1e-17 the static phase error moves by less than 0.3 ps, and the result does not change between a largest step of 50 ps and 200 ps.
