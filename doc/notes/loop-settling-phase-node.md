# Settling run forgot its start lag

## What we saw

The settling run integrates the fitted oscillator's phase on a behavioural node (tau, the divider's lead in ns). The node was 1 aF, and the corner header puts rshunt = 1 GΩ on every node, so its time constant was 1 ns. The 100 ps start lag leaked away within two reference cycles whatever the pump did, and lock_tt read 0.26 ps. A dead or reversed pump would have read under a picosecond.

## Fix

- The node is now 1 µF, driven by a current 10¹² times larger, so it moves at the same volts per second and leaks over 1000 s.
- The bench runs the cycle model on the same start state (vc at the lock point, 100 ps lag) with the fitted f(vc), the product's filter at the corner and the pump's measured charge per pulse. It exits with an error when the settling run and the model part by more than 20 ps at any cycle. The model's ideal PFD and pump leave out the reset pulse, the pump's mismatch and its charge sharing, which hold the static phase error near 5 ps. A pump with half or twice the charge parts from the model by more than 30 ps within ten cycles.

## Result

With the leak gone the error at tt falls from 100 ps, crosses zero near cycle 11, undershoots to about -28 ps near cycle 22 and recovers slowly through the filter's zero. The largest error over the last 16 of 64 cycles is the lock figure. At ss_wire2x the run stays within 8.5 ps of the model and reads 14.8 ps.

With UP and DN swapped at the pump in a scratch copy of the tt settling deck, the lag grew from 100 ps to 105, 114, 141, 244 and 718 ps over fifteen cycles, where the model falls to 26 ps by cycle 9. The bench stops on such a run, because it parts from the model by far more than 20 ps.
