import cocotb

from tb.cases import RUNNERS, Case

RATIOS = range(14, 19)
PHASES = 4  # divider start phases for each N, spread over a period


def cases():
    return [Case(f"lock_n{n}_phase{k}", "lock", "model", n, options={"start_phase": (k + 0.25 * (n - 14)) / PHASES % 1})
            for n in RATIOS for k in range(PHASES)]


CASES = cases()


def register(case):
    async def run(dut):
        await RUNNERS[case.kind](dut, case)

    run.__name__ = run.__qualname__ = case.name
    return cocotb.test(timeout_time=100, timeout_unit="us", name=case.name)(run)


for _case in CASES:
    globals()[_case.name] = register(_case)
