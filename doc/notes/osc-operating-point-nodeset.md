# Operating point of every oscillator run

Each osc and push run starts its transient from an operating point of the whole deck. With the nodeset of one reference band, the first Newton solve met a singular matrix in the bias cell every time, and dynamic gmin stepping then took 900 to 3000 iterations at ff and about 1200 at tt. That was a quarter of each run's time at tt and up to half at ff.

The reference nodeset left out the band bits, vc and the control sources, and it carried the control buffers' inner nodes from the reference band, which were wrong for every other band. A nodeset that holds every node of the deck at its right value converges in five or six Newton iterations with no stepping. Each run now takes the reference band's nodes, gives every control net and its buffer the levels of a reference net at the same logic level, and sets vc from VSG. No run of the osc bench at tt or ff needed stepping any more, and the node voltages we compared agreed within 10 µV with those found by gmin stepping.

A run whose operating point still fails is repeated with source stepping alone (gminsteps=0), then with gmin stepping, and then with only the ring guesses. Source stepping found the same point as gmin stepping, within 1 µV, in 350 to 650 iterations. The push bench solves one reference point for each supply it runs at, because the nodeset must hold the control levels of that supply.
