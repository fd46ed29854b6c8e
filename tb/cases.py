import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import cocotb

from tb import analog, expect
from tb.harness import (AUTO_RELOCK_BIT, BAD_WRITE_BIT, CONTROL, LOSS_BIT, MODE, NDIV, PERIOD_PS, PS,
                        REF100_BIT, REF100_PERIOD_PS, REFERENCE_LOST_BIT, RESET_OUTPUTS, STATUS, Bench)

ROOT = Path(__file__).resolve().parent.parent
# Pump range of the 100 MHz cases until the pump's measured values are in each corner's set
SYNTHETIC_RANGE = ROOT / "tests" / "cases" / "logic_range_synthetic.json"
GOLDEN = (math.sqrt(5) - 1) / 2
LOCK_LIMIT_US = 2.0
REF100_LOCK_LIMIT_US = 2.5  # the specification's ref100_lock_time
REF100_DEFAULT_N = 40
HOLD = 100  # cycles that lock must hold
SETTLE = 1000  # cycles a sequence may take before it counts as hung, twice the lock time row
REF100_SETTLE = 500  # the same at 100 MHz
FAIL_HOLD = 300  # cycles the fail state must hold
ACQUIRE_LIMIT = 300  # cycles after losing lock in which acquire must lock or give up
WATCHDOG_CYCLES = 64  # div_clk cycles without a reference toggle that clear the sequencer
WATCHDOG_SYNC = 3  # div_clk cycles of the toggle's synchroniser and its change detector
HELD_TAP_TOLERANCE = 5e-3  # V, vc against the held tap at the end of the outage


@dataclass(frozen=True)
class Case:
    name: str
    kind: str
    corner: str = "tt"
    n: int = 16
    index: int = 0
    options: dict = field(default_factory=dict)

    @property
    def start_phase(self):
        return self.options.get("start_phase", (self.index * GOLDEN) % 1.0)

    @property
    def ref100(self):
        return self.options.get("ref100", False)


def mode_figures(ref100):
    """Reference period (ps), default ratio, lock time limit (us) and hung-sequence limit (cycles) of a mode."""
    if ref100:
        return REF100_PERIOD_PS, REF100_DEFAULT_N, REF100_LOCK_LIMIT_US, REF100_SETTLE
    return PERIOD_PS, RESET_OUTPUTS["ndiv"], LOCK_LIMIT_US, SETTLE


def parameters(corner, extra=None, pump_range=None):
    """The corner's parameter set with extra's keys; pump_range "synthetic" adds the synthetic pump range."""
    path = os.environ.get("SAIGA_LOGIC_PARAMS") or ROOT / "tests" / "cases" / f"logic_params_{corner}.json"
    if pump_range is not None:
        extra = {**(extra or {}), **synthetic_range(corner, pump_range)}
    return analog.load(path, extra)


def synthetic_range(corner, name):
    """iu_ref100 and up_to_down_ref100 of a corner from the synthetic set, which only the named option reaches."""
    if name != "synthetic":
        raise analog.ParameterError(f"no pump range set {name!r}")
    try:
        entry = json.loads(SYNTHETIC_RANGE.read_text())[corner]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise analog.ParameterError(f"no synthetic pump range for {corner} in {SYNTHETIC_RANGE}: {error}") from error
    if not isinstance(entry, dict) or sorted(entry) != sorted(analog.RANGE_KEYS):
        raise analog.ParameterError(f"{SYNTHETIC_RANGE}: {corner} must hold exactly {', '.join(analog.RANGE_KEYS)}")
    return entry


def report(case, bench, misses, summary):
    """Logs the case's result and adds it to the summary file, then fails the test on any miss."""
    summary = dict(summary, case=case.name, corner=bench.params.corner, mode="ref100" if case.ref100 else "integer",
                   start_phase=round(case.start_phase, 4), pump_range=case.options.get("pump_range", "measured"),
                   threshold_ps=[round(bench.params.lead_threshold * 1e12, 2),
                                 round(bench.params.lag_threshold * 1e12, 2)], misses=misses)
    bench.log.info("result %s", json.dumps(summary))
    path = os.environ.get("SAIGA_LOGIC_SUMMARY")
    if path:
        with open(path, "a") as out:
            out.write(json.dumps(summary) + "\n")
    assert not misses, "; ".join(misses)


async def started(dut, case, params=None, period_ps=None):
    """Bench out of reset, with the mode and ndiv written in the first cycles after the release.

    The mode is written for the 100 MHz mode, and ndiv when N is not the
    mode's default. A parameter set without the pump's range cannot run a
    100 MHz case, and the case fails here.
    """
    period, default, _, _ = mode_figures(case.ref100)
    params = params or parameters(case.corner, case.options.get("bias"), case.options.get("pump_range"))
    if case.ref100:
        analog.require_range(params)
    bench = Bench(dut, params, case.start_phase, period_ps=period_ps or period,
                  pump_in_hold=case.options.get("pump_in_hold", False))
    await bench.begin()
    await bench.run_until(lambda r: r.rst_n == 1, 20)
    if case.ref100:
        bench.write(MODE, REF100_BIT)
    if case.n != default:
        bench.write(NDIV, case.n)
    return bench


async def locked(bench, case, misses):
    """Runs a fresh bench to lock and checks the sequence; returns the summary."""
    since = len(bench.records) - 1
    hold = case.options.get("hold", HOLD)
    _, _, limit_us, settle = mode_figures(case.ref100)
    # a case with no lock by then has missed already, so its long hold is not run
    if await bench.run_until(lambda r: r.lock == 1, settle) is not None:
        await bench.run(hold)
    found, summary = expect.check_lock(bench.records, since, bench.release_time, case.n, 1 / (bench.period_ps * PS),
                                       bench.params, bench.model.ring, limit_us, hold, case.ref100)
    misses += found
    return summary


def invariants(bench):
    """Checks that hold over a whole case: every lock edge follows clean cycles, and the bias bypass follows start."""
    misses = expect.bypass(bench.records) + expect.reference_lost(bench.records) + \
        expect.counting_ratio(bench.records)
    for index in expect.lock_edges(bench.records):
        misses += expect.genuine_lock(bench.records, index)
    return misses


# CASES

async def lock_case(dut, case):
    bench = await started(dut, case)
    misses = []
    summary = await locked(bench, case, misses)
    report(case, bench, misses + invariants(bench), summary)


async def out_of_range(dut, case):
    """A reference that no band reaches: the sequence must end in fail on the end band and stay there."""
    params = parameters(case.corner, pump_range=case.options.get("pump_range"))
    if case.options["side"] == "below":
        target, end_band = 0.9 * params.f_tap7[-1], 15
    else:
        target, end_band = 1.1 * params.f_tap0[0], 0
    period_ps = int(round(case.n / target / PS))
    bench = await started(dut, case, params, period_ps)
    misses = []
    settle = mode_figures(case.ref100)[3]
    reached = await bench.run_until(lambda r: r.state == expect.FAIL, settle)
    if reached is None:
        misses.append(f"no fail state within {settle} cycles (state {bench.records[-1].state})")
    else:
        await bench.run(FAIL_HOLD)
        after = bench.records[-FAIL_HOLD:]
        left = [r.cycle for r in after if r.state != expect.FAIL]
        if left:
            misses.append(f"left the fail state at cycle {left[0]}")
        wrong = [r.cycle for r in after if not r.cal_fail or r.controls.loop_en != 1 or r.controls.pre_vc
                 or r.controls.pre_fil or r.controls.band != end_band]
        if wrong:
            r = bench.records[wrong[0]]
            misses.append(f"cycle {r.cycle}: cal_fail {int(r.cal_fail)}, loop_en {r.controls.loop_en}, "
                          f"band {r.controls.band}; fail must close the loop on band {end_band}")
    summary = {"n": case.n, "fref_mhz": round(1e-6 / (period_ps * PS), 3),
               "band": bench.records[-1].controls.band, "state": bench.records[-1].state,
               "lock_seen": any(r.lock for r in bench.records)}
    report(case, bench, misses + invariants(bench), summary)


async def bad_write(dut, case):
    """Lock, then a value that the register must refuse: ndiv, mode and lock stay as they were."""
    bench = await started(dut, case)
    misses = []
    summary = await locked(bench, case, misses)
    bench.reads |= {NDIV, MODE}
    address = case.options.get("register", NDIV)
    bench.write(address, case.options["value"])
    await bench.run(40)
    last = bench.records[-1]
    if last.registers.get(NDIV) != case.n or last.controls.ndiv != case.n:
        misses.append(f"ndiv reads {last.registers.get(NDIV)} (port {last.controls.ndiv}) after writing "
                      f"{case.options['value']} to register {address}, {case.n} expected")
    mode = REF100_BIT if case.ref100 else 0
    if last.registers.get(MODE) != mode or last.controls.irange != int(case.ref100):
        misses.append(f"mode reads {last.registers.get(MODE)} (irange {last.controls.irange}) after writing "
                      f"{case.options['value']} to register {address}, {mode} expected")
    if not last.bad_write:
        misses.append("bad_write not set")
    if any(r.lock != 1 or r.state != expect.LOCKED for r in bench.records[-40:]):
        misses.append("a refused write disturbed the lock")
    bench.write(STATUS, BAD_WRITE_BIT)
    await bench.run(4)
    if bench.records[-1].bad_write:
        misses.append("bad_write not cleared by writing 1 to it")
    summary["ndiv_after"] = last.registers.get(NDIV)
    summary["mode_after"] = last.registers.get(MODE)
    report(case, bench, misses + invariants(bench), summary)


async def mode_change(dut, case):
    """Lock in one mode, then write the other and switch the reference with it.

    The write restarts the sequence on that mode's default ratio, and the
    reference takes the new mode's period from the cycle after the write, so
    the restarted sequence counts on it from its start state on.
    """
    bench = await started(dut, case)
    misses = []
    await locked(bench, case, misses)
    ref100 = not case.ref100
    period, default, limit_us, settle = mode_figures(ref100)
    bench.reads |= {NDIV, MODE}
    bench.write(MODE, REF100_BIT if ref100 else 0)
    record = await bench.cycle()
    written = record.time + bench.period_ps * PS / 2
    bench.period_ps = period
    since = len(bench.records)
    restarted = await bench.run_until(lambda r: r.state == expect.START, 4)
    if restarted is None or restarted.lock:
        misses.append("the mode write did not restart the sequence")
    await bench.run(1)
    last = bench.records[-1]
    if last.registers.get(MODE) != (REF100_BIT if ref100 else 0) or last.registers.get(NDIV) != default:
        misses.append(f"mode {last.registers.get(MODE)}, ndiv {last.registers.get(NDIV)} after the write; "
                      f"{int(ref100)} and the default ratio {default} expected")
    await bench.run_until(lambda r: r.lock == 1, settle)
    await bench.run(HOLD)
    found, summary = expect.check_lock(bench.records, since, written, default, 1 / (bench.period_ps * PS),
                                       bench.params, bench.model.ring, limit_us, HOLD, ref100)
    summary["mode_after"] = "ref100" if ref100 else "integer"
    report(case, bench, misses + found + invariants(bench), summary)


async def ndiv_while_locked(dut, case):
    bench = await started(dut, case)
    misses = []
    await locked(bench, case, misses)
    new = case.options["new"]
    bench.write(NDIV, new)
    record = await bench.cycle()
    written = record.time + bench.period_ps * PS / 2
    since = len(bench.records)
    restarted = await bench.run_until(lambda r: r.state == expect.START, 4)
    if restarted is None or restarted.lock:
        misses.append("ndiv written while locked did not restart the sequence")
    elif restarted.controls.bias_byp != 1:
        misses.append("bias_byp not 1 in start after the restart")
    if bench.records[-1].controls.ndiv != new:
        misses.append(f"ndiv port reads {bench.records[-1].controls.ndiv} after writing {new}")
    await bench.run_until(lambda r: r.lock == 1, SETTLE)
    await bench.run(HOLD)
    found, summary = expect.check_lock(bench.records, since, written, new, 1 / (bench.period_ps * PS),
                                       bench.params, bench.model.ring, LOCK_LIMIT_US, HOLD)
    report(case, bench, misses + found + invariants(bench), summary)


async def reset_in_search(dut, case):
    bench = await started(dut, case)
    misses = []
    await bench.run_until(lambda r: r.state == expect.SEARCH, 40)
    await bench.run(case.options["into"])
    if bench.records[-1].state != expect.SEARCH:
        misses.append(f"state {bench.records[-1].state} where the search was expected")
    bench.reads.add(NDIV)
    bench.reset(3)
    await bench.run_until(lambda r: r.rst_n == 0, 4)
    during = await bench.run_until(lambda r: r.rst_n == 1, 8)
    held = [r for r in bench.records if r.rst_n == 0][-2:]
    for r in held:
        found = dict(band=r.controls.band, icode=r.controls.icode, ndiv=r.controls.ndiv, div_rst=r.controls.div_rst,
                     psel=r.controls.psel, pre_vc=r.controls.pre_vc, pre_fil=r.controls.pre_fil,
                     loop_en=r.controls.loop_en, bias_byp=r.controls.bias_byp, irange=r.controls.irange,
                     lock=r.lock)
        wrong = {key: level for key, level in found.items() if level != RESET_OUTPUTS[key]}
        if wrong:
            misses.append(f"in reset at cycle {r.cycle}: {wrong}")
        if r.registers.get(NDIV) != 16 or r.state != expect.START:
            misses.append(f"in reset at cycle {r.cycle}: ndiv register {r.registers.get(NDIV)}, state {r.state}")
    if during is None:
        misses.append("reset was not released")
    since = len(bench.records) - 1
    await bench.run_until(lambda r: r.lock == 1, SETTLE)
    await bench.run(HOLD)
    found, summary = expect.check_lock(bench.records, since, bench.release_time, 16, 1 / (bench.period_ps * PS),
                                       bench.params, bench.model.ring, LOCK_LIMIT_US, HOLD)
    report(case, bench, misses + found + invariants(bench), summary)


async def reference_step(dut, case):
    """Lock, then a step of the reference's phase (one period longer) or frequency (every period after).

    The controller runs on ref_clk, so its own clock takes the step too. The
    divider keeps its phase, and the PFD sees the step as a phase error that
    the loop takes several hundred nanoseconds to remove.
    """
    bench = await started(dut, case)
    misses = []
    await locked(bench, case, misses)
    auto = case.options.get("auto_relock", False)
    if auto:
        bench.write(CONTROL, AUTO_RELOCK_BIT)
        await bench.run(4)
    if "shift_ps" in case.options:
        bench.shift_ps = case.options["shift_ps"]
    else:
        bench.period_ps = case.options["period_ps"]
    step = len(bench.records)
    stepped = bench.now_ps * PS
    lost = await bench.run_until(lambda r: r.lock == 0, 200)
    if lost is None:
        misses.append("lock did not drop after the step")
        report(case, bench, misses + invariants(bench), {})
        return
    if not lost.loss_of_lock:
        misses.append("loss_of_lock not set when lock dropped")
    fref = 1 / (bench.period_ps * PS)
    if auto:
        since = expect.first(bench.records, lambda r: r.state == expect.SEARCH, step)
        if since is None:
            await bench.run_until(lambda r: r.state == expect.SEARCH, 8)
            since = expect.first(bench.records, lambda r: r.state == expect.SEARCH, step)
        if since is None:
            misses.append("auto_relock did not restart the search")
            report(case, bench, misses + invariants(bench), {})
            return
        await bench.run_until(lambda r: r.lock == 1, SETTLE)
        await bench.run(HOLD)
        found, summary = expect.check_lock(bench.records, since, stepped, case.n, fref, bench.params,
                                           bench.model.ring, LOCK_LIMIT_US, HOLD)
        misses += found
    elif case.options.get("out_of_band"):
        summary = {"n": case.n}
        failed = await bench.run_until(lambda r: r.state == expect.FAIL, ACQUIRE_LIMIT)
        if failed is None:
            misses.append(f"acquire did not give up within {ACQUIRE_LIMIT} cycles of losing lock")
        else:
            summary["gave_up_after_cycles"] = failed.cycle - lost.cycle
            await bench.run(HOLD)
            wrong = [r.cycle for r in bench.records[-HOLD:] if r.state != expect.FAIL or not r.cal_fail or
                     r.controls.loop_en != 1]
            if wrong:
                misses.append(f"cycle {wrong[0]}: the fail state must hold with cal_fail set and the loop closed")
    else:
        state = bench.records[-1].state
        if state != expect.ACQUIRE:
            misses.append(f"state {state} after losing lock without auto_relock, acquire expected")
        back = await bench.run_until(lambda r: r.lock == 1, 400)
        summary = {"n": case.n}
        if back is None or back.cal_fail:
            misses.append("the loop did not lock again in acquire")
        else:
            summary["relock_us"] = round((back.time - stepped) * 1e6, 4)
            misses += expect.genuine_lock(bench.records, len(bench.records) - 1)
        await bench.run(HOLD)
    if not bench.records[-1].loss_of_lock:
        misses.append("loss_of_lock did not stay set")
    bench.write(STATUS, LOSS_BIT)
    await bench.run(4)
    if bench.records[-1].loss_of_lock:
        misses.append("loss_of_lock not cleared by writing 1 to it")
    summary["lost_after_cycles"] = lost.cycle - bench.records[step].cycle
    report(case, bench, misses + invariants(bench), summary)


async def reference_stops(dut, case):
    """The reference stops for a while, after lock or in mid-search, and then returns.

    The ring free-runs, so the watchdog on div_clk must clear the sequencer
    within WATCHDOG_CYCLES plus its synchroniser, hold the pump off the
    filter with vc on a known tap and keep ndiv, and the sequence must then
    restart from start and lock again.
    """
    bench = await started(dut, case)
    misses = []
    bench.reads.add(NDIV)
    after_lock = case.options["after_lock"]
    if after_lock:
        await locked(bench, case, misses)
    else:
        await bench.run_until(lambda r: r.state == expect.SEARCH, 40)
        await bench.run(case.options["into"])
        if bench.records[-1].state != expect.SEARCH:
            misses.append(f"state {bench.records[-1].state} where the search was expected")
    last = bench.records[-1]
    stop = len(bench.records)
    await bench.stopped(case.options["stop_ns"] * 1000)
    gone = bench.records[stop:]
    summary = {"n": case.n, "stop_us": case.options["stop_ns"] * 1e-3}

    # WATCHDOG
    rises = bench.model.div_edges - last.div_count
    summary["div_cycles_stopped"] = rises
    if rises < 2 * (WATCHDOG_CYCLES + WATCHDOG_SYNC):
        misses.append(f"only {rises} div_clk cycles while the reference was stopped")
    if any(r.lock for r in gone) and not after_lock:
        misses.append("lock rose while the reference was stopped")
    cleared = expect.first(gone, lambda r: r.state == expect.START and not r.lock)
    if cleared is None:
        misses.append(f"the sequencer was not cleared within {summary['stop_us']} us of the reference stopping "
                      f"(lock {gone[-1].lock}, state {gone[-1].state})")
    else:
        count = gone[cleared].div_count - last.div_count
        summary["cleared_after_div_cycles"] = count
        if count > WATCHDOG_CYCLES + WATCHDOG_SYNC:
            misses.append(f"the sequencer was cleared {count} div_clk cycles after the last reference edge, "
                          f"more than {WATCHDOG_CYCLES} + {WATCHDOG_SYNC}")
        held = gone[cleared:]
        summary["outage_vc"] = [round(min(r.vc for r in gone), 4), round(max(r.vc for r in gone), 4)]
        # the 100 MHz mode's start state divides by 16, the integer mode's by N
        ratio = expect.COUNT_RATIO if case.ref100 else case.n
        wrong = [r for r in held if r.lock or r.state != expect.START or r.controls.loop_en or
                 not r.controls.pre_vc or not r.controls.pre_fil or r.controls.div_rst or r.controls.ndiv != ratio
                 or r.registers.get(NDIV) != case.n]
        if wrong:
            r = wrong[0]
            misses.append(f"record {r.cycle} while the reference is stopped: lock {r.lock}, state {r.state}, "
                          f"loop_en {r.controls.loop_en}, pre_vc {r.controls.pre_vc}, pre_fil {r.controls.pre_fil}, "
                          f"div_rst {r.controls.div_rst}, ndiv {r.controls.ndiv} (register "
                          f"{r.registers.get(NDIV)}); the pump must be held off the filter with the divider "
                          f"running at {ratio} and N = {case.n} kept")
        unflagged = [r for r in held if not (r.loss_of_lock and r.reference_lost)]
        if unflagged:
            misses.append(f"record {unflagged[0].cycle} while the reference is stopped: loss_of_lock "
                          f"{int(unflagged[0].loss_of_lock)}, reference_lost {int(unflagged[0].reference_lost)}")
        end = gone[-1]
        tap = float(bench.params.taps[end.controls.psel])
        summary["outage_end_vc"] = round(end.vc, 4)
        if abs(end.vc - tap) > HELD_TAP_TOLERANCE:
            misses.append(f"vc {end.vc:.4f} V at the end of the outage, tap {end.controls.psel} is {tap:.4f} V")

    # RETURN
    back = len(bench.records)
    returned = bench.now_ps * PS
    _, _, limit_us, settle = mode_figures(case.ref100)
    await bench.run_until(lambda r: r.lock == 1, settle)
    await bench.run(HOLD)
    restarted = expect.first(bench.records, lambda r: r.state == expect.SEARCH, back)
    if restarted is None or any(r.state != expect.START for r in bench.records[back:restarted]):
        misses.append("the sequence did not restart from start when the reference returned")
    found, relock = expect.check_lock(bench.records, back, returned, case.n, 1 / (bench.period_ps * PS),
                                      bench.params, bench.model.ring, limit_us, HOLD, case.ref100)
    misses += found
    summary.update(relock)
    last = bench.records[-1]
    if not (last.loss_of_lock and last.reference_lost):
        misses.append(f"after relock loss_of_lock {int(last.loss_of_lock)} and reference_lost "
                      f"{int(last.reference_lost)}, both must stay set")
    bench.write(STATUS, LOSS_BIT | REFERENCE_LOST_BIT)
    await bench.run(4)
    if bench.records[-1].loss_of_lock or bench.records[-1].reference_lost:
        misses.append("loss_of_lock and reference_lost not cleared by writing 1 to them")
    report(case, bench, misses + invariants(bench), summary)


RUNNERS = {"lock": lock_case, "out_of_range": out_of_range, "bad_write": bad_write,
           "ndiv_while_locked": ndiv_while_locked, "mode_change": mode_change, "reset_in_search": reset_in_search,
           "reference_step": reference_step, "reference_stops": reference_stops}


def register(case):
    """A cocotb test that runs the case, named after it."""
    async def run(dut):
        await RUNNERS[case.kind](dut, case)

    run.__name__ = run.__qualname__ = case.name
    return cocotb.test(timeout_time=100, timeout_unit="us", name=case.name)(run)
