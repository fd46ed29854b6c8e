import os

from tb.cases import Case, register

RATIOS = range(14, 19)
REF100_RATIOS = range(35, 46)
PHASES = 4  # divider start phases for each N, spread over a period
MODES = ("integer", "ref100")


def cases(mode="integer"):
    """Lock-time cases of one mode: lock_n<N>_phase<k>, or lock100_n<N>_phase<k> for the 100 MHz reference."""
    if mode == "integer":
        return [Case(f"lock_n{n}_phase{k}", "lock", "model", n,
                     options={"start_phase": (k + 0.25 * (n - 14)) / PHASES % 1})
                for n in RATIOS for k in range(PHASES)]
    if mode == "ref100":
        return [Case(f"lock100_n{n}_phase{k}", "lock", "model", n,
                     options={"start_phase": (k + 0.25 * (n - 35)) / PHASES % 1, "ref100": True})
                for n in REF100_RATIOS for k in range(PHASES)]
    raise ValueError(f"no lock-time cases for mode {mode!r}, only {', '.join(MODES)}")


# SAIGA_LOCK_MODE picks the list that a run registers, the integer mode's by default
MODE = os.environ.get("SAIGA_LOCK_MODE") or "integer"
CASES = cases(MODE)


for _case in CASES:
    globals()[_case.name] = register(_case)
