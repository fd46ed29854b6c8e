# Modulator cases importing the model bench

Run on its own, tests/test_sdm_rtl.py passed. In the whole unit suite every Icarus run stopped before its first case, because "from model import sdm" in the simulator's Python loaded benches/model.py, the model bench, instead of the model package. The cocotb runner gives the simulator the pytest process's sys.path, and by then another test module had put benches/ ahead of the project's root.

Fix: the test puts the root first in sys.path for the length of each run and restores it after. The whole suite then runs the cases as they run alone.
