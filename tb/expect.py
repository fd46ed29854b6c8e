import itertools
import math
from dataclasses import dataclass

import numpy as np

from model import trim

START, SEARCH, TRIM, PRESET, CLOSE, ACQUIRE, LOCKED, FAIL = range(8)
SEARCH_CYCLES = 32
TRIM_CYCLES = trim.TAP_CYCLES
SEARCH_TAP = 4
CLEAN_FLAGS = (16, 2)  # records before the lock's edge whose flags must be clear, first and last
COUNT_RATIO = trim.REF100_COUNT_RATIO


@dataclass(frozen=True)
class Counting:
    """How one mode counts: the divider's ratio while counting, and each window's length and target count."""
    ratio: int
    search_cycles: int
    search_target: int
    trim_cycles: int
    trim_target: int
    ref100: bool = False


def counting(n, ref100=False):
    """The counts of the integer mode at N, or of the 100 MHz mode, which counts at 16 against N and 2N."""
    if ref100:
        return Counting(COUNT_RATIO, trim.REF100_SEARCH_CYCLES, n, trim.REF100_TAP_CYCLES, 2 * n, True)
    return Counting(n, SEARCH_CYCLES, SEARCH_CYCLES, TRIM_CYCLES, TRIM_CYCLES)


def rule(n, delta, ref100=False):
    """icode that the trim rule of the mode picks."""
    return trim.pick_icode_ref100(n, delta) if ref100 else trim.pick_icode(delta)


def exact_counts(ring, tap_vc, n, fref, cycles, offset=0.0):
    """Count of every band at one vc over cycles reference periods, before the counter reads it.

    offset (Hz) is added to the ring's frequency, for the bias filter.
    """
    f = np.array([float(ring.frequency(band, tap_vc)) for band in range(trim.BANDS)]) + offset
    return cycles * f / (n * fref)


def readings(low, high):
    """Integers the counter can read for an exact count anywhere from low to high."""
    return list(range(math.floor(min(low, high)), math.ceil(max(low, high)) + 1))


def delta_range(f_tap0, f_tap7, n, fref, offsets=(0.0, 0.0), count=None):
    """Lowest and highest delta = count(tap 0) - count(tap 7) with the ring offset anywhere within offsets (Hz).

    With no offset and the integer mode's counts this is model.trim.delta_counts.
    """
    count = count or counting(n)
    fast = readings(*(trim.counts(f_tap0 + offset, count.ratio, fref, count.trim_cycles) for offset in offsets))
    slow = readings(*(trim.counts(f_tap7 + offset, count.ratio, fref, count.trim_cycles) for offset in offsets))
    return fast[0] - slow[-1], fast[-1] - slow[0]


def search_trials(records):
    """(band, count) for each band that the search counted, in order, from the records of one sequence.

    search_count changes on the edge that leaves a band, so each band's count
    is the value in the record after its last one.
    """
    trials = []
    for before, after in zip(records, records[1:]):
        if before.state == SEARCH and (after.state != SEARCH or after.controls.band != before.controls.band):
            trials.append((before.controls.band, after.search_count))
    return trials


def search_path(counts, target=SEARCH_CYCLES):
    """Bands a binary search visits for counts indexed by band, with band 0 added when it ends there."""
    band, path = 0, []
    for bit in (8, 4, 2, 1):
        path.append(band | bit)
        if counts[band | bit] >= target:
            band |= bit
    if band == 0:
        path.append(0)
    return path


def searched_band(ring, trials, n, fref, taps, offset=0.0, count=None):
    """The band model.trim.search_band keeps with the counts read in place of frequencies, and its path.

    Bands the search did not count take their exact counts at the search tap
    with the ring offset by offset (Hz), which only matter when the controller
    visited other bands than a binary search would.
    """
    count = count or counting(n)
    counts = exact_counts(ring, taps[SEARCH_TAP], count.ratio, fref, count.search_cycles, offset)
    for band, reading in trials:
        counts[band] = reading
    if np.any(counts <= 0):
        raise trim.TrimError(f"a search count is zero or negative: {trials}")
    band = trim.search_band(ring.f_tap0, ring.f_tap7, float(count.search_target), f_middle=counts)
    return band, search_path(counts, count.search_target)


def trim_outcomes(ring, band, n, fref, taps, offsets=(0.0, 0.0), count=None):
    """Bands the trim may end on from band, None for cal_fail, over every reading of each edge count.

    model.trim.window_band runs on counts in place of frequencies with the
    mode's target (64, or 2N at 100 MHz), for every reading of the band's and its neighbours' counts at
    tap 0 and tap 7: floor and ceiling of the exact count, over the range
    that the ring's offset from the bias filter (offsets, Hz) spans.
    """
    count = count or counting(n)
    fast = [exact_counts(ring, taps[0], count.ratio, fref, count.trim_cycles, offset) for offset in offsets]
    slow = [exact_counts(ring, taps[-1], count.ratio, fref, count.trim_cycles, offset) for offset in offsets]
    bands = [b for b in (band - 1, band, band + 1) if 0 <= b < trim.BANDS]
    choices = [list(itertools.product(readings(fast[0][b], fast[1][b]), readings(slow[0][b], slow[1][b])))
               for b in bands]
    outcomes = set()
    for choice in itertools.product(*choices):
        f_fast, f_slow = fast[0].copy(), slow[0].copy()
        for b, (count0, count7) in zip(bands, choice):
            f_fast[b], f_slow[b] = count0, count7
        try:
            outcomes.add(trim.window_band(trim.Bands(f_fast, f_slow, taps[0], taps[-1]), band,
                                          float(count.trim_target)))
        except trim.TrimError:
            outcomes.add(None)
    return outcomes


def first(records, condition, start=0):
    for index in range(start, len(records)):
        if condition(records[index]):
            return index
    return None


def check_lock(records, since, t0, n, fref, params, ring, limit_us=2.0, hold=None, ref100=False):
    """Misses and a summary for one sequence that must end in lock.

    records[since:] hold the sequence from its first cycle, t0 is the time it
    was started (reset release, register write or reference step) and hold
    the cycles after lock that must keep it. ref100 judges it by the 100 MHz
    mode's counts and rule, and its divider ratio and pump range.
    """
    count = counting(n, ref100)
    misses, summary = [], {"n": n}
    taps = params.taps
    lock = first(records, lambda r: r.lock == 1, since)
    if lock is None:
        last = records[-1]
        summary["no_lock_us"] = round((last.time - t0) * 1e6, 4)
        return [f"no lock within {(last.time - t0) * 1e6:.2f} us (state {last.state}, band "
                f"{last.controls.band}, cal_fail {int(last.cal_fail)})"], summary
    lock_us = (records[lock].time - t0) * 1e6
    summary["lock_us"] = round(lock_us, 4)
    if lock_us > limit_us:
        misses.append(f"lock after {lock_us:.3f} us, over {limit_us} us")
    sequence = records[since:lock + 1]

    # BAND SEARCH
    trials = search_trials(sequence)
    summary["search"] = trials
    trim_start = first(sequence, lambda r: r.state == TRIM)
    preset = first(sequence, lambda r: r.state == PRESET)
    if trim_start is None or preset is None:
        return misses + ["the sequence passed no trim or preset before lock"], summary
    searching = [r.bias_offset for r in sequence if r.state == SEARCH]
    if trials:
        try:
            expected, path = searched_band(ring, trials, n, fref, taps, float(np.mean(searching)), count)
        except trim.TrimError as error:
            return misses + [str(error)], summary
        visited = [band for band, _ in trials]
        if visited != path:
            misses.append(f"search visited bands {visited}, a binary search on those counts visits {path}")
        if sequence[trim_start].controls.band != expected:
            misses.append(f"search ended on band {sequence[trim_start].controls.band}, the counts read give "
                          f"band {expected}")
    else:
        misses.append("no band was searched")

    # TRIM
    final = sequence[preset].controls.band
    start_band = sequence[trim_start].controls.band
    trimming = [r.bias_offset for r in sequence if r.state == TRIM]
    offsets = (min(trimming), max(trimming))
    allowed = trim_outcomes(ring, start_band, n, fref, taps, offsets, count)
    summary.update(band=final, trims=sorted({r.controls.band for r in sequence if r.state == TRIM}))
    if final not in allowed:
        misses.append(f"trim from band {start_band} ended on band {final}, the edge counts allow "
                      f"{sorted(allowed, key=lambda b: -1 if b is None else b)}")
    delta = sequence[preset].kv_count
    icode = records[lock].controls.icode  # the 100 MHz mode sets it a cycle into the preset
    low, high = delta_range(ring.f_tap0[final], ring.f_tap7[final], n, fref, offsets, count)
    summary.update(delta=delta, delta_range=[low, high], icode=icode)
    if not low <= delta <= high:
        misses.append(f"kv_count {delta} lies outside {low} to {high}, the readings of band {final}'s edge counts")
    if delta > 0 and icode != rule(n, delta, ref100):
        misses.append(f"icode {icode} for delta {delta}, the rule gives {rule(n, delta, ref100)}")
    misses += ratios(sequence[first(sequence, lambda r: r.state == SEARCH) or 0:], n, ref100)

    # LOCK
    vc = records[lock].vc
    summary["vc"] = round(vc, 5)
    if not taps[0] <= vc <= taps[-1]:
        misses.append(f"vc {vc:.4f} V at lock lies outside the window {taps[0]:.4f} to {taps[-1]:.4f} V")
    misses += genuine_lock(records, lock)
    misses += settled(records[max(lock - CLEAN_FLAGS[0], 0):lock + 1], "before lock", params)
    if hold:
        after = records[lock:lock + hold]
        if len(after) < hold:
            misses.append(f"only {len(after)} cycles recorded after lock")
        sticky = records[lock].loss_of_lock  # still set from a loss before this lock
        dropped = [r.cycle for r in after if r.lock != 1 or r.state != LOCKED or r.cal_fail or
                   (r.loss_of_lock and not sticky)]
        if dropped:
            misses.append(f"lock not held: dropped or flagged at cycle {dropped[0]}")
        misses += settled(after, "while lock is held", params)
        outside = [r for r in after if not taps[0] <= r.vc <= taps[-1]]
        if outside:
            misses.append(f"vc {outside[0].vc:.4f} V at cycle {outside[0].cycle} while lock is held lies outside "
                          f"the window")
        summary["held_error_ps"] = round(max(abs(r.error) for r in after) * 1e12, 2)
        summary["held_vc"] = [round(min(r.vc for r in after), 5), round(max(r.vc for r in after), 5)]
        summary["bias_offset_mhz"] = [round(r.bias_offset * 1e-6, 3) for r in (records[lock], after[-1])]
    return misses, summary


def ratios(records, n, ref100=False):
    """ndiv and irange of every record: 16 while the 100 MHz mode counts (start, search, trim), N from the preset on.

    The integer mode runs at N with irange low throughout. The records must
    follow the last register write of the sequence.
    """
    misses = []
    for r in records:
        ratio = COUNT_RATIO if ref100 and r.state in (START, SEARCH, TRIM) else n
        if r.rst_n and (r.controls.ndiv != ratio or r.controls.irange != int(ref100)):
            misses.append(f"cycle {r.cycle} in state {r.state}: ndiv {r.controls.ndiv}, irange {r.controls.irange}; "
                          f"{ratio} and {int(ref100)} expected")
            break
    return misses


def counting_ratio(records):
    """Wherever irange is high, ndiv must be 16 in start, search and trim and a ratio of 35 to 45 in every other state."""
    for r in records:
        if not r.controls.irange:
            continue
        counting_now = r.state in (START, SEARCH, TRIM)
        if (counting_now and r.controls.ndiv != COUNT_RATIO) or \
                (not counting_now and r.controls.ndiv not in trim.REF100_RATIOS):
            return [f"cycle {r.cycle} in state {r.state} with irange high: ndiv {r.controls.ndiv}"]
    return []


def bypass(records):
    """bias_byp must be 1 in every cycle that the controller spends in start or reset, and 0 in every other."""
    wrong = [r for r in records if r.controls.bias_byp != int(r.state == START)]
    misses = [f"bias_byp {r.controls.bias_byp} at cycle {r.cycle} in state {r.state}" for r in wrong[:3]]
    if len(wrong) > 3:
        misses.append(f"bias_byp wrong in {len(wrong) - 3} more cycles")
    if not any(r.controls.bias_byp and r.rst_n == 0 for r in records):
        misses.append("bias_byp never read 1 in reset")
    return misses


def settled(records, when, params):
    """The model's own phase error must lie within the flags' thresholds where the detector reports lock.

    A positive error (divider late) is bounded by the lead threshold, a
    negative one by the lag threshold.
    """
    wide = [r for r in records if not -params.lag_threshold < r.error < params.lead_threshold]
    if wide:
        return [f"phase error {wide[0].error * 1e12:.1f} ps at cycle {wide[0].cycle} {when}"]
    return []


def reference_lost(records):
    """reference_lost must read 0 until the reference has stopped at least once."""
    stop = first(records, lambda r: not r.reference)
    early = [r for r in records[:stop] if r.reference_lost]
    return [f"reference_lost set at cycle {early[0].cycle} with the reference running"] if early else []


def genuine_lock(records, index):
    """A lock edge needs clear flags over the cycles that the detector counted."""
    begin, end = index - CLEAN_FLAGS[0], index - CLEAN_FLAGS[1]
    if begin < 0:
        return [f"lock at cycle {records[index].cycle}, too soon after the start to have counted clean cycles"]
    flagged = [r.cycle for r in records[begin:end] if r.flag]
    return [f"lock at cycle {records[index].cycle} with a lead or lag flag at cycle {flagged[0]}"] if flagged else []


def lock_edges(records, start=0):
    return [index for index in range(max(start, 1), len(records))
            if records[index].lock == 1 and records[index - 1].lock == 0]
