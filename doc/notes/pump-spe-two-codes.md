# Static phase error testbench at both trim codes

## What we saw

The spe testbench ran at icode 9 only, while the trim rule picks any code from ICODE_LOW to ICODE_HIGH. Run at both codes with a PFD, a pump, a bias cell and a filter load for each of the six cases, a seed cost 24 to 31 s at tt on a loaded machine, so the corner would take about 600 s, twice its budget at the time.

To make it cheaper, the deck was cut to one PFD for each vc and one bias cell. The pump at the second code got the PFD's outputs through ideal voltage followers, every other pump got an ideal copy of one bias cell's Iu, and the static control bits came straight from sources. That halved the cost, but the specification allows no ideal source or amplifier between the IP's analog blocks, and asks that every block is driven through a real source impedance and loaded by its next stage. The figures of that deck could not stand as sign-off figures.

## Fix

The deck is wired as the product wires one PFD, one pump and one bias cell:

- Each of the six cases (two codes, three vc) has its own ref and div clocks, each through 1 kohm and a ctl_buf, its own PFD, its own pump, its own bias cell on the pump's supply and its own filter load.
- Every static control bit (icode, psel and the filter switches) is a source behind 1 kohm and 1 pF that drives a ctl_buf.
- Both pumps at one vc still run at one skew, the mean of their nominal crossings, and each takes its own Newton step with its own slope.

A seed run is already close to its minimum. Of 256 accepted steps at tt, 157 lie within 0.5 ns of the rising edge and 69 within 0.5 ns of the falling edge, and device evaluation takes 92% of the run. Its cost follows the device count, which doubled. We kept two savings that change no measured quantity:

- The operating point of one case at each code (the middle vc) is found first, with gmin stepping on a third of the deck. Its node voltages, copied to the other cases at the same code, guide the operating point of the full deck, which then needs no stepping. At tt this took 6 s instead of 19 s, and the node voltages agree with the unguided operating point within 0.2 mV, inside the Newton tolerance.
- A seed run saves only the six pump currents. The supply current and the PFD outputs, from which power and reset width are read, are saved in the nominal run alone.

CPU time of the whole testbench (cpu_s, schematic, on a machine running about eight jobs on eight cores):

| Corner | Shared PFD, ideal copies | Own PFD, pump and bias cell |
|---|---|---|
| tt | 199 s | 371 s |
| ff | 219 s | 422 s |

At ss it takes 395 s and at ss_wire2x 400 s. A run of the full deck with the unguided operating point took 396 s at tt and gave the same figures (no seed moved by more than 0.1 ps).

Against the shared-PFD deck the figures move by about the time-step noise of the run. Over the 120 seed figures at tt they differ by 0.11 ps on average and by at most 0.56 ps, and at ff by 0.13 ps and 0.53 ps. worst_ps is 9.78 ps against 9.90 ps at tt and 8.19 ps against 8.19 ps at ff. The nominal figures agree within 0.1 ps at tt, while at ff they move by up to 0.73 ps, with both signs and no trend across vc. That is the step control's noise. Rerun with chgtol=1e-17, the nominal run at ff moves by up to 0.50 ps in the shared-PFD deck and by up to 0.32 ps in this one, and the two decks then agree within 0.13 ps. Power and reset width agree within 0.1%, since the power case already had its own bias cell.
