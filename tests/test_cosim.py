from pathlib import Path

import numpy as np
import pytest

import cosim
import spice

CASES = Path(__file__).resolve().parent / "cases"


# RESET WORD

def test_reset_word_known_answer():
    # band 7, icode 12, irange low, ndiv 16, div_rst, psel 3, loop_en; bias_byp, lock and reg_rdata low
    expected = (7 << 29) | (12 << 24) | (16 << 17) | (1 << 16) | (3 << 13) | (1 << 10)
    assert cosim.reset_word(7, 12, 3) == expected
    assert cosim.reset_word(7, 12, 3, 0, 17) == expected + (1 << 17)


def test_reset_word_in_the_100_mhz_mode():
    # irange high and ndiv 38, or the mode's default of 40
    expected = (7 << 29) | (14 << 24) | (1 << 23) | (38 << 17) | (1 << 16) | (3 << 13) | (1 << 10)
    assert cosim.reset_word(7, 14, 3, 1, 38) == expected
    assert cosim.reset_word(7, 14, 3, 1) == expected + (2 << 17)


def test_reset_word_orders_fields():
    assert cosim.reset_word(1, 0, 0) != cosim.reset_word(0, 1, 0)
    assert cosim.reset_word(0, 0, 1) - cosim.reset_word(0, 0, 0) == 1 << 13
    assert cosim.reset_word(0, 0, 0, 1, 45) - cosim.reset_word(0, 0, 0, 1, 44) == 1 << 17


def test_ports_match_the_wrapper():
    text = Path(cosim.WRAPPER).read_text()
    assert "input  wire [17:0] in" in text and "output wire [32:0] out" in text
    assert sum(width for _, width in cosim.INPUTS) == 18
    assert sum(width for _, width in cosim.OUTPUTS) == 33
    assert cosim.output_bits()[9:16] == ["irange", "ndiv5", "ndiv4", "ndiv3", "ndiv2", "ndiv1", "ndiv0"]
    assert cosim.output_bits()[22:25] == ["loop_en", "bias_byp", "lock"]
    packed = text.split("assign out = {")[1].split("}")[0].replace(" ", "").split(",")
    assert packed == [name for name, _ in cosim.OUTPUTS]
    unpacked = text.split("assign {")[1].split("}")[0].replace(" ", "").split(",")
    assert unpacked == [name for name, _ in cosim.INPUTS]


@pytest.mark.parametrize("band, icode, psel", [(16, 12, 3), (7, 32, 3), (7, 12, 8), (-1, 12, 3), (7.0, 12, 3)])
def test_reset_word_rejects_codes_out_of_range(band, icode, psel):
    with pytest.raises(cosim.BuildError):
        cosim.reset_word(band, icode, psel)


@pytest.mark.parametrize("mode, ndiv", [(2, 16), (True, 40), (0, 40), (0, 13), (1, 16), (1, 34), (1, 46), (1, 40.0)])
def test_reset_word_rejects_a_ratio_outside_its_mode(mode, ndiv):
    with pytest.raises(cosim.BuildError):
        cosim.reset_word(7, 12, 3, mode, ndiv)


# NETLIST

def test_bits_that_reset_high_are_inverted():
    word = cosim.reset_word(7, 12, 3)
    text = cosim.netlist("lib.so", word, 0.7, 2e-9, {"ref_clk": "ref", "div_clk": "div", "lead": "lead", "lag": "lag"},
                         ["icode3", "loop_en"])
    outputs = text.split("\n+ [")[1].split("]")[0].split()
    assert len(outputs) == 33
    assert outputs[:4] == ["d_band3", "~d_band2", "~d_band1", "~d_band0"]
    assert "~d_icode3" in outputs and "d_icode4" in outputs
    assert "d_irange" in outputs and "~d_ndiv4" in outputs and "d_ndiv5" in outputs
    word = cosim.reset_word(7, 12, 3, 1, 38)
    text100 = cosim.netlist("lib.so", word, 0.7, 2e-9,
                            {"ref_clk": "ref", "div_clk": "div", "lead": "lead", "lag": "lag"}, ["irange"])
    outputs = text100.split("\n+ [")[1].split("]")[0].split()
    assert "~d_irange" in outputs and "~d_ndiv5" in outputs and "d_ndiv4" in outputs and "~d_ndiv1" in outputs
    assert "~d_loop_en" in outputs and "d_lock" in outputs and "d_pre_vc" in outputs and "d_bias_byp" in outputs
    assert "Rloop_en loop_en_drv loop_en_in 1000" in text


def test_settling_deck_drives_the_bypass_onto_its_load(monkeypatch):
    import loop

    for key, value in (("HEADER", "header.spice"), ("NETLIST", "cells.spice")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    word = cosim.reset_word(7, 12, 3)
    controller = cosim.netlist("lib.so", word, 0.7, loop.CONTROLLER_RELEASE,
                               {"ref_clk": "ref", "div_clk": "div", "lead": "lead", "lag": "lag"},
                               loop.CONTROLLER_DRIVES)
    deck = loop.settle_deck({"vdd": 0.7}, controller, (0.1, -5e9, 5e9), (0.2, 0.4), 0.3, 1e-9,
                            [(1e-9, 1.2e-9)], loop.INTEGER)
    assert "Xbias_byp bias_byp_in bias_byp vddl 0 ctl_buf" in deck
    assert "Cbyp bias_byp 0 {3.00e-16+cwire}" in deck
    assert "d_bias_byp" in deck.split("Adrive [")[1].split("]")[0].split()
    assert "~d_bias_byp" not in deck


def test_netlist_needs_every_input_node():
    with pytest.raises(cosim.BuildError, match="lag"):
        cosim.netlist("lib.so", 0, 0.7, 2e-9, {"ref_clk": "ref", "div_clk": "div", "lead": "lead"}, [])
    with pytest.raises(cosim.BuildError, match="band9"):
        cosim.netlist("lib.so", 0, 0.7, 2e-9, {"ref_clk": "ref", "div_clk": "div", "lead": "lead", "lag": "lag"},
                      ["band9"])


# BUILD

def test_build_fails_without_verilator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cosim.BuildError, match="verilator"):
        cosim.build(tmp_path / "cosim", 7, 12, 3)


def test_build_fails_without_vlnggen(tmp_path, monkeypatch):
    for tool in ("verilator", "ngspice"):
        fake = tmp_path / "bin" / tool
        fake.parent.mkdir(exist_ok=True)
        fake.write_text("#!/bin/sh\nexit 0\n")
        fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(cosim.BuildError, match="vlnggen"):
        cosim.build(tmp_path / "cosim", 7, 12, 3)


def fake_tools(folder):
    """verilator, and an ngspice whose vlnggen records its arguments and leaves an empty library."""
    (folder / "bin").mkdir()
    (folder / "share" / "ngspice" / "scripts").mkdir(parents=True)
    (folder / "share" / "ngspice" / "scripts" / "vlnggen").write_text("")
    for tool, body in (("verilator", "exit 0"), ("ngspice", 'echo "$@" > arguments.txt\ntouch saiga_cosim.so')):
        fake = folder / "bin" / tool
        fake.write_text(f"#!/bin/sh\n{body}\n")
        fake.chmod(0o755)


def test_build_passes_mode_and_ratio(tmp_path, monkeypatch):
    fake_tools(tmp_path)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
    library, word = cosim.build(tmp_path / "cosim", 7, 14, 3, 1, 38)
    arguments = (tmp_path / "cosim" / "arguments.txt").read_text().split()
    assert word == cosim.reset_word(7, 14, 3, 1, 38)
    assert {"-GPRESET_CLOSED=1", "-GPRESET_MODE=1", "-GPRESET_NDIV=38", "-GPRESET_ICODE=14"} <= set(arguments)
    upper, lower = (int(next(a for a in arguments if a.startswith(f"-GIDLE_{half}=")).split("=")[1])
                    for half in ("UPPER", "LOWER"))
    assert upper << 16 | lower == word and lower < 1 << 16
    cosim.build(tmp_path / "integer", 7, 12, 3)
    arguments = (tmp_path / "integer" / "arguments.txt").read_text().split()
    assert {"-GPRESET_MODE=0", "-GPRESET_NDIV=16"} <= set(arguments)


def test_build_refuses_a_ratio_outside_its_mode(tmp_path, monkeypatch):
    fake_tools(tmp_path)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
    with pytest.raises(cosim.BuildError, match="ratio"):
        cosim.build(tmp_path / "cosim", 7, 14, 3, 1, 16)


# LOCK OUTPUT

def test_lock_events_known_answer():
    level, rises = cosim.lock_events((CASES / "cosim_lock_eprint.txt").read_text())
    assert level == 1
    assert rises == pytest.approx(np.array([93.026e-9, 170.026e-9]))


def test_lock_events_low_at_the_end():
    log = "d_lock\n\n\n0.000000000e+00    0s\n9.3e-08    1s\n1.2e-07    0s\n\n"
    level, rises = cosim.lock_events(log)
    assert level == 0 and rises == pytest.approx([9.3e-8])


@pytest.mark.parametrize("log", [
    (CASES / "cosim_lock_garbled.txt").read_text(),
    "Doing analysis\ntran simulation(s) aborted\n",
    "d_lock\n\n\n\n",
    "d_lock\n\n0.0    0s\n5e-08    Us\n\n",
    "d_lock\n\n1e-08    0s\n5e-09    1s\n\n",
])
def test_lock_events_garbled_or_missing_fail(log):
    with pytest.raises(spice.SimError):
        cosim.lock_events(log)
