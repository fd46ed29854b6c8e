import pytest

import spice


def test_measures_reads_the_last_value():
    log = "t1 = 1.0e-9\nfreq               =   4.0e+09 at= 2e-9\nt1 = 2.5e-9\n"
    assert spice.measures(log, ["t1", "freq"]) == {"t1": 2.5e-9, "freq": 4e9}


def test_measures_fails_on_a_missing_value():
    with pytest.raises(spice.SimError):
        spice.measures("freq = 4e9\n", ["period"])


def test_read_wrdata_splits_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-12 1.5 1e-12 2.5\n")
    t, (a, b) = spice.read_wrdata(path, 2)
    assert list(t) == [0, 1e-12]
    assert list(a) == [1, 1.5] and list(b) == [2, 2.5]


def test_read_wrdata_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(spice.SimError):
        spice.read_wrdata(tmp_path / "absent.txt", 1)
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n1e-12 x\n")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(path, 1)
    path.write_text("0 1 0\n1 1 1\n")
    with pytest.raises(spice.SimError):
        spice.read_wrdata(path, 1)


def test_figure_refuses_a_non_finite_value(capsys):
    spice.figure("low_ghz", 3.2)
    assert capsys.readouterr().out == "low_ghz = 3.2\n"
    with pytest.raises(spice.SimError):
        spice.figure("low_ghz", float("nan"))


def test_run_fails_on_a_deck_error(tmp_path):
    deck = "bad deck\nR1 a 0 1k\nV1 a 0 1\nXnope a b nosuch\n.op\n.end\n"
    with pytest.raises(spice.SimError):
        spice.run(deck, "bad", tmp_path)


def test_run_passes_a_clean_deck(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = spice.run(deck, "clean", tmp_path)
    assert spice.measures(log, ["v(b)"])["v(b)"] == pytest.approx(0.75)
