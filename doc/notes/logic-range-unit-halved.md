# Pump range unit stored at half its value

The corner parameter sets of the logic bench first carried iu_ref100 as the pump charge bench prints its unit, Icp/(2·(8 + icode)), while the loop model in tb/ and the model bench take iu_ref100 as the current per unit of (8 + icode) with irange high, Icp/(8 + icode). The 100 MHz cases then ran at half the loop gain. At the slow corner N = 35 locked after 2.525 µs, over the 2.5 µs of ref100_lock_time, and the other 100 MHz cases took 2.03 to 2.50 µs (logic bench, tt run of the bench with every corner's set).

The model bench was not affected, because it divides the measured Icp by (8 + icode) itself before it passes iu_ref100 to the lock-time cases.

Fix: the four sets carry twice the printed unit, their source strings say so, and the parameter test now requires iu_ref100 between 1.7 and 2.3 times iu. With the measured range the logic bench gave 0 failures, the 100 MHz cases locking within 2.24 µs at every corner's set. The cases had run on a synthetic range (twice each corner's integer unit) until the measured values were in, and now take the measured ones.
