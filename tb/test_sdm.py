import json
import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model import sdm

PERIOD_PS = 2400  # about 410 MHz, the mode's fastest div_clk
WINDOW = sdm.MODULUS
FIRST = 6  # first output of the window, the earliest the residue's states allow
STATE = ("lfsr", "dither_last", "step", "acc1", "acc2", "acc3", "c1", "c2", "c3", "c1_d1", "c1_d2", "c2_d1",
         "c2_d2", "c3_d1", "c3_d2", "offset", "ndiv")

# (name, n_int, frac). The half and the 1/3 approximation also compare their
# largest line with the model's sequence without dither, and the busy ones fit
# the slope of the error spectrum.
FRACTIONS = [
    ("zero", 16, 0),
    ("one_lsb", 16, 1),
    ("half", 16, 0x8000),
    ("top", 16, 0xFFFF),
    ("near_integer_low", 14, 0x0040),
    ("near_integer_high", 18, 0xFFC0),
    ("quarter", 17, 0x4000),
    ("third", 18, 0x5540),
    ("busy", 15, 0x4D2F),
]
LINE_CASES = ("half", "third")
SLOPE_CASES = ("one_lsb", "half", "top", "third", "busy")
SLOPE_DB = (54.0, 66.0)  # dB a decade; first order reads 20 and second 40
LINE_DROP_DB = 10.0  # the dither must take the largest line down by this much at least


def summary(entry):
    path = os.environ.get("SAIGA_SDM_SUMMARY")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(entry) + "\n")


def unknown_state(dut):
    return [name for name in STATE if not getattr(dut, name).value.is_resolvable]


async def start(dut, n_int, frac):
    """Resets the modulator with enable low, releases it, and raises enable before the next rising edge."""
    dut.rst_n.value = 0
    dut.enable.value = 0
    dut.n_int.value = n_int
    dut.frac.value = frac
    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
    for _ in range(3):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.enable.value = 1


async def collect(dut, count, enable=None):
    """ndiv after each of count rising edges, with enable[k] set before edge k."""
    found = np.empty(count, dtype=np.int64)
    for k in range(count):
        if enable is not None:
            dut.enable.value = int(enable[k])
        await FallingEdge(dut.clk)
        found[k] = int(dut.ndiv.value)
    return found


async def collect_states(dut, count):
    """ndiv, and the step and third accumulator registers as a run from the cleared state (index 0) sees them."""
    found = np.empty(count, dtype=np.int64)
    states = {"step": np.zeros(count + 1, dtype=np.int64), "acc3": np.zeros(count + 1, dtype=np.int64)}
    for k in range(count):
        await FallingEdge(dut.clk)
        found[k] = int(dut.ndiv.value)
        states["step"][k + 1] = int(dut.step.value)
        states["acc3"][k + 1] = int(dut.acc3.value)
    return found, states


def fraction_case(name, n_int, frac):
    async def case(dut):
        await start(dut, n_int, frac)
        edges = FIRST + WINDOW + 8
        found, registers = await collect_states(dut, edges)
        expected = sdm.run(n_int, frac, edges)["ndiv"][1:]
        misses = []

        mismatches = np.flatnonzero(found != expected)
        if mismatches.size:
            k = int(mismatches[0])
            misses.append(f"{mismatches.size} outputs differ from the model, first after edge {k + 1}: "
                          f"{found[k]} against {expected[k]}")

        low, high = int(found.min()), int(found.max())
        if low < n_int + sdm.OFFSET_MIN or high > n_int + sdm.OFFSET_MAX:
            misses.append(f"ndiv ran from {low} to {high}, outside {n_int - 3} to {n_int + 4}")

        # The outputs after edges FIRST to FIRST + 2^16 - 1, against the residue
        # from the RTL's own registers. The dither's share of the steps must be
        # a change of one bit at most.
        total = int(np.sum(found[FIRST - 1:FIRST - 1 + WINDOW] - n_int))
        residue = sdm.residue(registers, frac, FIRST)
        dither = int(np.sum(registers["step"][FIRST - 5:FIRST - 5 + WINDOW])) - WINDOW * frac
        if total != frac + residue or abs(residue) > 4 or abs(dither) > 1:
            misses.append(f"the window sums to {total}, against frac {frac} plus a residue of {residue} "
                          f"with the dither's steps summing to {dither}")

        entry = {"case": name, "n_int": n_int, "frac": frac, "low": low, "high": high, "window_sum": total,
                 "residue": residue, "dither_sum": dither}
        if frac == 0 and (low != n_int or high != n_int):
            misses.append("frac = 0 must give the integer part alone")

        if name in SLOPE_CASES:
            rise = sdm.slope(found)
            entry["slope_db_per_decade"] = round(rise, 2)
            if not SLOPE_DB[0] <= rise <= SLOPE_DB[1]:
                misses.append(f"the error spectrum rises {rise:.1f} dB a decade")

        if name in LINE_CASES:
            plain = sdm.ratios(n_int, frac, edges, dither=False)
            dithered, undithered = sdm.largest_line(found), sdm.largest_line(plain)
            entry["line_db"], entry["line_db_no_dither"] = round(dithered, 1), round(undithered, 1)
            if dithered > undithered - LINE_DROP_DB:
                misses.append(f"largest line {dithered:.1f} dB with dither, {undithered:.1f} dB without")

        entry["misses"] = misses
        summary(entry)
        assert not misses, "; ".join(misses)

    case.__name__ = name
    case.__qualname__ = name
    return cocotb.test()(case)


for _name, _n_int, _frac in FRACTIONS:
    globals()[_name] = fraction_case(_name, _n_int, _frac)


@cocotb.test()
async def reset_leaves_no_unknown(dut):
    """Reset with every input unknown, then known inputs, the release and an enabled stretch."""
    misses = []
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    if unknown_state(dut):
        misses.append(f"unknown in reset before any clock edge: {', '.join(unknown_state(dut))}")

    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
    for _ in range(3):
        await FallingEdge(dut.clk)
    if unknown_state(dut) or int(dut.ndiv.value) != sdm.RESET_RATIO:
        misses.append(f"in reset with the clock running: unknown {unknown_state(dut)}, ndiv {dut.ndiv.value}")

    dut.enable.value = 0
    dut.n_int.value = 17
    dut.frac.value = 0x8001
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(3):
        await FallingEdge(dut.clk)
        if unknown_state(dut):
            misses.append(f"unknown while held: {', '.join(unknown_state(dut))}")
    dut.enable.value = 1
    for _ in range(200):
        await FallingEdge(dut.clk)
        if unknown_state(dut):
            misses.append(f"unknown while enabled: {', '.join(unknown_state(dut))}")
            break
    summary({"case": "reset_leaves_no_unknown", "misses": misses})
    assert not misses, "; ".join(misses)


@cocotb.test()
async def enable_holds_and_restarts(dut):
    """Held stretches give the integer part, and each release starts the same sequence again."""
    n_int, frac = 15, 0x4D2F
    await start(dut, n_int, frac)
    dut.enable.value = 0
    pattern = np.concatenate([np.ones(700), np.zeros(40), np.ones(1000), np.zeros(1), np.ones(300)]).astype(bool)
    found = await collect(dut, pattern.size, pattern)
    expected = sdm.ratios(n_int, frac, pattern.size, pattern)
    misses = []
    if np.any(found != expected):
        misses.append(f"{np.count_nonzero(found != expected)} outputs differ from the model")
    held = np.flatnonzero(~pattern)
    if np.any(found[held] != n_int):
        misses.append("ndiv left the integer part while enable was low")
    rises = np.flatnonzero(pattern & ~np.concatenate(([True], pattern[:-1])))
    span = 300
    if not all(np.array_equal(found[rise:rise + span], found[:span]) for rise in rises):
        misses.append(f"a release did not repeat the first {span} outputs")
    if len(set(found[:span])) < 4:
        misses.append("the first outputs after release hardly move, so the restart check shows little")
    summary({"case": "enable_holds_and_restarts", "held_edges": int(held.size), "releases": int(rises.size) + 1,
             "misses": misses})
    assert not misses, "; ".join(misses)
