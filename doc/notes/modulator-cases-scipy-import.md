# Modulator cases slowed by the scipy import

The modulator's cocotb module imports model/sdm.py inside the simulator's own Python. While the model took its Welch average and Hann window from scipy.signal, that import took 16.8 s of the first run's start (Python's import timing, inside vvp), against about 3 s in a plain interpreter. A run of the reset case alone, 0.08 s of simulation, cost 17 CPU seconds, and every Icarus run in the unit suite paid it again.

Fix: the model computes the Blackman-Harris and Hann windows and Welch's average itself with numpy, in a few lines. Its density equals scipy.signal.welch's to 1.6e-15 relative on a random sequence of 2¹⁶ samples. The reset case then costs 2.6 CPU seconds with the build.
