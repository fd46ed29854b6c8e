from tb.cases import Case, register

RATIOS = range(14, 19)
PHASES = 4  # divider start phases for each N, spread over a period


def cases():
    return [Case(f"lock_n{n}_phase{k}", "lock", "model", n, options={"start_phase": (k + 0.25 * (n - 14)) / PHASES % 1})
            for n in RATIOS for k in range(PHASES)]


CASES = cases()


for _case in CASES:
    globals()[_case.name] = register(_case)
