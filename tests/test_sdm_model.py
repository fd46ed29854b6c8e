import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import loop, sdm, trim
from tb.test_sdm import SLOPE_DB

M = sdm.MODULUS
MODEL = Path(sdm.__file__)


def registers(n_int, frac, edges, dither=True):
    """The RTL's registers stepped one edge at a time, as a second reading of the model."""
    lfsr, last, step = sdm.SEED, 0, 0
    acc = [0, 0, 0]
    carry = [0, 0, 0]
    late = {"c1": [0, 0], "c2": [0, 0], "c3": [0, 0]}
    offset, ndiv = 0, n_int
    out = []
    for _ in range(edges):
        bit = lfsr & 1
        sums = [acc[0] + step, acc[1] + acc[0], acc[2] + acc[1]]
        offset_next = (late["c1"][1] + late["c2"][0] - late["c2"][1] + carry[2] - 2 * late["c3"][0]
                       + late["c3"][1])
        ndiv = n_int + offset
        offset = offset_next
        for name, value in zip(("c1", "c2", "c3"), carry):
            late[name] = [value, late[name][0]]
        carry = [total // M for total in sums]
        acc = [total % M for total in sums]
        step = frac + (bit - last if dither else 0) if frac else 0
        last = bit
        lfsr = (lfsr >> 1) | (((lfsr ^ (lfsr >> 2) ^ (lfsr >> 3) ^ (lfsr >> 5)) & 1) << 15)
        out.append(ndiv)
    return np.array(out)


def mash(frac, cycles, stages):
    """Ratios of a MASH of 1 to 3 stages, for the slope's known answers.

    A random bit at the first stage's LSB keeps the single stage from settling
    into tones.
    """
    carries, feed = [], frac + np.random.default_rng(5).integers(0, 2, cycles)
    for _ in range(stages):
        carry, value = sdm.accumulate(feed)
        carries.append(carry[1:])
        feed = value[1:]
    total = np.zeros(cycles)
    for order, carry in enumerate(carries):
        total += np.diff(np.concatenate((np.zeros(order), carry)), n=order)[:cycles]
    return 16 + total


def patched_model(tmp_path, old, new):
    text = MODEL.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sdm_patched.py"
    path.write_text(text.replace(old, new))
    spec = importlib.util.spec_from_file_location("sdm_patched", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# DITHER

def test_lfsr_is_maximal_and_returns_to_its_seed():
    bits = sdm.dither_period()
    assert bits.size == M - 1
    assert np.count_nonzero(bits) == M // 2
    assert list(bits[:8]) == [1, 0, 0, 0, 0, 1, 1, 1]  # 0xACE1 read from bit 0 up


@pytest.mark.parametrize("seed", [0, M, -1])
def test_lfsr_seed_refused(seed):
    with pytest.raises(sdm.ModulatorError):
        sdm.dither_period(seed)


# MODULATOR

@pytest.mark.parametrize("n_int, frac", [(16, 0), (16, 1), (14, 0x8000), (18, 0xFFFF), (15, 0x4D2F)])
def test_model_matches_the_registers_stepped_one_edge_at_a_time(n_int, frac):
    assert np.array_equal(sdm.ratios(n_int, frac, 3000), registers(n_int, frac, 3000))
    assert np.array_equal(sdm.ratios(n_int, frac, 3000, dither=False), registers(n_int, frac, 3000, False))


def test_range_over_long_runs_reaches_both_ends():
    low, high = 0, 0
    for frac in (1, 0x40, 0x5540, 0x8000, 0xC000, 0xFFC0, 0xFFFF, 0x4D2F):
        offsets = sdm.ratios(16, frac, 1 << 18) - 16
        assert sdm.OFFSET_MIN <= offsets.min() and offsets.max() <= sdm.OFFSET_MAX
        low, high = min(low, offsets.min()), max(high, offsets.max())
    assert (low, high) == (sdm.OFFSET_MIN, sdm.OFFSET_MAX)


@pytest.mark.parametrize("frac", [0, 1, 0x8000, 0xFFFF, 0xFFC0, 0x4D2F])
def test_window_sums_are_frac_plus_the_residue(frac):
    states = sdm.run(16, frac, 4 * M)
    residues = []
    for first in (6, 7, 1000, 77777, 3 * M - 10):
        total = int(np.sum(states["ndiv"][first:first + M] - 16))
        residues.append(sdm.residue(states, frac, first))
        assert total == frac + residues[-1]
    assert max(abs(r) for r in residues) <= 4
    if frac == 0:
        assert not np.any(states["ndiv"] - 16)


def test_residue_refuses_a_window_outside_the_run():
    states = sdm.run(16, 1, M + 10)
    for first in (5, 20):
        with pytest.raises(sdm.ModulatorError):
            sdm.residue(states, 1, first)


def test_phase_stays_bounded_over_2_20_cycles(tmp_path):
    cycles = 1 << 20
    for frac in (1, 0x8000, 0x4D2F):
        phase = np.cumsum(sdm.ratios(16, frac, cycles) - 16) - np.arange(1, cycles + 1) * frac / M
        assert np.max(np.abs(phase)) < 5

    # the planted bias: the dither bit alone, half an LSB of mean, runs 8 cycles off over 2^20
    biased = patched_model(tmp_path, "bits[:-1] - previous[:-1]", "bits[:-1]")
    phase = np.cumsum(biased.ratios(16, 0x4D2F, cycles) - 16) - np.arange(1, cycles + 1) * 0x4D2F / M
    assert np.max(np.abs(phase)) > 6


def test_enable_holds_the_integer_part_and_restarts_the_run():
    enable = np.concatenate([np.ones(500), np.zeros(30), np.ones(600)]).astype(bool)
    found = sdm.ratios(17, 0x2345, enable.size, enable)
    assert np.all(found[500:530] == 17)
    assert np.array_equal(found[530:1030], found[:500])
    assert np.all(sdm.ratios(17, 0x2345, 50, np.zeros(50)) == 17)


@pytest.mark.parametrize("n_int, frac", [(32, 0), (-1, 0), (16.5, 0), (16, M), (16, -1), (16, 0.5)])
def test_inputs_out_of_range_refused(n_int, frac):
    with pytest.raises(sdm.ModulatorError):
        sdm.ratios(n_int, frac, 100)


def test_enable_of_the_wrong_length_refused():
    with pytest.raises(sdm.ModulatorError):
        sdm.ratios(16, 1, 100, np.ones(99))


# SLOPE

@pytest.mark.parametrize("stages, expected", [(2, 40), (3, 60)])
def test_slope_known_answers(stages, expected):
    rise = sdm.slope(mash(0x4D2F, M, stages))
    assert abs(rise - expected) < 3
    assert (SLOPE_DB[0] <= rise <= SLOPE_DB[1]) == (stages == 3)


def test_slope_of_a_single_stage_fails():
    # A single stage stays tonal even with the LSB dither (about 28 dB a decade here)
    rise = sdm.slope(mash(0x4D2F, M, 1))
    assert rise < 35
    assert not SLOPE_DB[0] <= rise <= SLOPE_DB[1]


def test_slope_refuses_short_garbled_or_empty_input():
    with pytest.raises(sdm.ModulatorError):
        sdm.slope(np.full(5000, 16.0))
    sequence = mash(0x4D2F, M, 3)
    sequence[100] = np.nan
    with pytest.raises(sdm.ModulatorError):
        sdm.slope(sequence)
    with pytest.raises(sdm.ModulatorError):
        sdm.slope(np.full(M, 16.0))
    with pytest.raises(sdm.ModulatorError):
        sdm.slope(mash(0x4D2F, M, 3), low=(0.0100, 0.0101))


# LINES

def test_largest_line_reads_a_known_tone():
    size, k, amplitude = M, 3000, 1e-3
    f = k / size
    tone = amplitude * np.cos(2 * np.pi * f * np.arange(size))
    expected = 10 * math.log10(amplitude ** 2 * size / 6 / ((2 * math.sin(math.pi * f)) ** 6 / 12))
    assert sdm.largest_line(16 + tone) == pytest.approx(expected, abs=0.05)
    assert sdm.largest_line(16 + 2 * tone) - sdm.largest_line(16 + tone) == pytest.approx(6.02, abs=0.01)


def test_largest_line_of_shaped_white_noise_and_of_a_tonal_sequence():
    white = np.random.default_rng(3).uniform(-0.5, 0.5, M + 3)
    shaped = np.diff(white, n=3)[:M]
    assert 7 < sdm.largest_line(16 + shaped) < 14
    assert sdm.largest_line(sdm.ratios(16, 0x8000, M, dither=False)) > 30
    assert sdm.largest_line(sdm.ratios(16, 0x8000, M)) < 14
    with pytest.raises(sdm.ModulatorError):
        sdm.largest_line(np.full(M, 16.0))
    with pytest.raises(sdm.ModulatorError):
        sdm.largest_line(np.ones(100))


# PHASE SPECTRUM THROUGH THE LOOP

def design_loop(n):
    design = loop.size_filter(trim.DESIGN_UNITS * trim.DESIGN_IU, trim.DESIGN_KV, trim.DESIGN_N)
    return loop.Loop(design.i_up, design.i_dn, design.kv, n, design.r, design.c1, design.c2)


def closed_form_jitter(n, model):
    f = np.linspace(0, sdm.FREF / 2, 200001)
    return sdm.loop_jitter(f, sdm.shaped_phase(f, n), model)


@pytest.mark.parametrize("n_int, frac", [(16, 0x4D2F), (18, 0x4CCD)])
def test_quantisation_jitter_through_the_loop_against_its_closed_form(n_int, frac):
    n = n_int + frac / M
    model = design_loop(n)
    sequence = sdm.ratios(n_int, frac, M, dither=False)
    f, density = sdm.phase_spectrum(sequence, n)
    expected = closed_form_jitter(n, model)
    assert sdm.loop_jitter(f, density, model) == pytest.approx(expected, rel=0.03)
    band = (f > 1e6) & (f < 125e6)
    assert np.mean(density[band] / sdm.shaped_phase(f[band], n)) == pytest.approx(1, rel=0.05)

    doubled = n + 2 * (sequence - n)
    f, density = sdm.phase_spectrum(doubled, n)
    reading = sdm.loop_jitter(f, density, model)
    assert reading / expected == pytest.approx(2, rel=0.03)
    assert reading != pytest.approx(expected, rel=0.03)


def test_phase_spectrum_refuses_short_or_garbled_input():
    with pytest.raises(sdm.ModulatorError):
        sdm.phase_spectrum(np.full(1000, 16.3), 16.3)
    sequence = sdm.ratios(16, 0x4D2F, M).astype(float)
    sequence[7] = np.inf
    with pytest.raises(sdm.ModulatorError):
        sdm.phase_spectrum(sequence, 16.3)


def test_dither_brings_the_half_to_the_closed_form():
    n = 14.5
    model = design_loop(n)
    expected = closed_form_jitter(n, model)
    readings = {}
    for dither in (True, False):
        f, density = sdm.phase_spectrum(sdm.ratios(14, 0x8000, M, dither=dither), n)
        readings[dither] = sdm.loop_jitter(f, density, model)
    assert readings[True] == pytest.approx(expected, rel=0.03)
    assert readings[False] < 0.8 * expected
