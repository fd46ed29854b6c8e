# No operating point with long NMOS in the load pulse's delay chain

To widen the load pulse, the four later inverters of the delay chain after mod2 were given l=40n on both devices. Every ratio check deck then failed its operating point at tt: dynamic and true gmin stepping and source stepping failed, and every node of the divider read NaN. With only the PMOS at l=40n the operating point converged at once, as it did with both at l=20n. We did not find the cause in the models.

The chain keeps its NMOS at l=20n and its PMOS at l=40n. The pulse is set by the rising edge of the chain's output, which two of the long PMOS drive, and came out 21 to 40 ps wide over the corners.
