# Ring capacitor with its gate on vss pushes the ring

The ring needs about 150 fF on each node beyond its own devices, so that band 0 stays near 7 GHz at the power that jitter asks for. Only the band-bank capacitors may be ideal, so this fixed part is a transistor channel.

Our first try was an inversion capacitor with its gate on the ring node and its source, drain and bulk on vss (nmos_lvt, l=200n, 800 fins a node). Its gate sits at VDD minus part of the swing, so every change of VDD moves its bias, and its capacitance rises by about 0.3 of itself per volt there. The ring at band 0, mid-window, pushed by -0.26 %/% (tt, transistors, VDD ±1% with vc and vfix held relative to VDD, a local run before the push bench existed). Without the capacitor the same ring pushed by -0.003 %/%.

The fix turns the device over. A pmos_slvt whose gate is on vfix and whose channel is on the ring node has VSG = 0.45 V minus the node's drop below VDD, which does not depend on VDD. The same run pushed by -0.008 %/%. The capacitor's charge flows into vfix, but the two nodes of a stage move in opposite directions and the five stages sum to nothing at the second harmonic, so vfix sees little of it.
