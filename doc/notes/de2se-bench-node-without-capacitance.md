# Transient stops on a bench node with no capacitance

The first de2se and outbuf check stopped with "Timestep too small" at ff (5.0 GHz input, 1 ps step) and at tt with steps above 2 ps. The log named the input node (inp, or ck in a run of outbuf alone), which points away from the cause.

The cause was in the testbench. The inverter standing for the first divider cell had an output node with nothing on it but its own drain capacitance, a few tens of aF. Newton fails on such a node once the inverter switches, and ngspice reports some other node. Putting a {cwire} capacitor on that node let the same deck run at tt, ss and ff, even at a 5 ps step.

Every node that a testbench adds (load inverter outputs, dummy stages) must therefore carry a capacitor of at least {cwire}, exactly as the nodes inside the cells do. The node that ngspice names in the error is not a reliable pointer to the culprit.

The run was a local transistor-level check of de2se and outbuf with the forwarding-driver load (24-fin inverter and 10 fF) and a 2-fin inverter for the divider input.
