# ------------------------------------------------------------------------------
# test_mismatch_figures.py  Tests of the mismatch bench measurement
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mismatch_figures as mf  # noqa: E402
from synthetic import square  # noqa: E402

VDD = 1.08
PS = 1e-12
NS = 1e-9
STOP_TIMES = [4.0 * NS]


# ------------------------------------------------------------------------------
# Synthetic bench waveforms
# ------------------------------------------------------------------------------

def thermometer(newest, half_period=10, taps=72):
    """Clock word with its newest rising edge at tap newest."""
    bits = np.zeros(taps, dtype=bool)
    for tap in range(taps):
        if tap < newest:
            bits[tap] = True
        else:
            bits[tap] = ((tap - newest) // half_period) % 2 == 1
    return bits


def bench_vectors(rise_bins, fall_bins, leaf_skew, words, hold_from=None):
    """Vectors as the mismatch bench writes them, with known bins and words.

    With hold_from, every rail stops moving at that time, as in a frozen line.
    """
    time = np.arange(0, 16 * NS, 1 * PS)
    vectors = {"time": time}

    vectors["v(stop)"] = VDD * square(time, STOP_TIMES, [t + 0.6 * NS for t in STOP_TIMES], 40 * PS)
    for leaf in range(9):
        falls = [t + 0.5 * NS + leaf_skew[leaf] for t in STOP_TIMES]
        rises = [t + 1.5 * NS for t in STOP_TIMES]
        vectors[f"v(run{leaf})"] = VDD * (1 - square(time, falls, rises, 30 * PS))
        vectors[f"v(run_b{leaf})"] = VDD * square(time, falls, rises, 30 * PS)
    holds = [t + 0.6 * NS for t in STOP_TIMES]
    vectors["v(hold)"] = VDD * square(time, holds, [t + 1.6 * NS for t in STOP_TIMES])

    # clock at tap 0 rises at 0.4 ns + k ns and falls half a period later
    edges = np.arange(16) * NS
    rise_delay = np.concatenate(([0.0], np.cumsum(rise_bins)))
    fall_delay = np.concatenate(([0.0], np.cumsum(fall_bins)))
    for tap in range(mf.RAIL_TAPS):
        level = square(time, 0.4 * NS + edges + rise_delay[tap], 0.9 * NS + edges + fall_delay[tap])
        if hold_from is not None:
            level = np.where(time > hold_from, level[np.searchsorted(time, hold_from)], level)
        cell = tap + 2
        high, low = VDD * level, VDD * (1 - level)
        if tap % 2 == 0:
            vectors[f"v(xline.p{cell})"], vectors[f"v(xline.n{cell})"] = high, low
        else:
            vectors[f"v(xline.n{cell})"], vectors[f"v(xline.p{cell})"] = high, low

    for tap in range(72):
        on = [t + 0.7 * NS for index, t in enumerate(STOP_TIMES) if words[index][tap]]
        off = [t + 1.55 * NS for index, t in enumerate(STOP_TIMES) if words[index][tap]]
        vectors[f"v(tap{tap})"] = VDD * square(time, on, off)
    return vectors


def uniform(value=50 * PS):
    return np.full(mf.RAIL_TAPS - 1, value)


def with_bin(bins, index, value):
    bins = bins.copy()
    bins[index] = value
    return bins


CLEAN_WORDS = [thermometer(13)]

# leaf 2 (taps 16 to 24) freezes 10 ps late, which shortens bin 15 by 10 ps
LEAF_SKEW = [0, 0, 10 * PS, 0, 0, 0, 0, 0, 0]


# ------------------------------------------------------------------------------
# Whole measurement
# ------------------------------------------------------------------------------

def test_known_dnl_from_rising_edge():
    vectors = bench_vectors(with_bin(uniform(), 5, 75 * PS), uniform(), LEAF_SKEW, CLEAN_WORDS)
    result = mf.figures(vectors, VDD)

    # rising bins: 75 ps at 5, 40 ps at 15, 50 ps elsewhere; 20 bins reach 1 ns
    assert result["bins_in_use"] == 20
    assert result["bin_ps"] == pytest.approx(50.75, abs=0.01)
    assert result["dnl_rise_lsb"] == pytest.approx(75 / 50.75 - 1, abs=1e-3)
    # falling bins: 40 ps at 15, 50 ps elsewhere; 21 bins reach 1 ns
    assert result["dnl_fall_lsb"] == pytest.approx(1 - 40 / (1040 / 21), abs=1e-3)
    assert result["dnl_lsb"] == pytest.approx(75 / 50.75 - 1, abs=1e-3)
    assert result["freeze_skew_ps"] == pytest.approx(10, abs=0.01)
    assert result["edges"] == 1
    assert result["codes"] == [13]
    assert result["unresolved_taps"] == 0


def test_known_dnl_from_falling_edge():
    vectors = bench_vectors(uniform(), with_bin(uniform(), 5, 75 * PS), LEAF_SKEW, CLEAN_WORDS)
    result = mf.figures(vectors, VDD)
    assert result["dnl_rise_lsb"] == pytest.approx(1 - 40 / (1040 / 21), abs=1e-3)
    assert result["dnl_fall_lsb"] == pytest.approx(75 / 50.75 - 1, abs=1e-3)
    assert result["dnl_lsb"] == pytest.approx(75 / 50.75 - 1, abs=1e-3)


def test_rails_beyond_one_period_are_not_needed():
    # Both edges cover one period by 2.95 ns and reach tap 39 after 3.2 ns.
    vectors = bench_vectors(with_bin(uniform(), 5, 75 * PS), uniform(), LEAF_SKEW, CLEAN_WORDS,
                            hold_from=3.2 * NS)
    result = mf.figures(vectors, VDD)
    assert result["dnl_rise_lsb"] == pytest.approx(75 / 50.75 - 1, abs=1e-3)


def test_freeze_skew_sign():
    # A late leaf with the sign reversed would give bin 15 = 60 ps and 0.449 LSB.
    late = mf.figures(bench_vectors(with_bin(uniform(), 5, 75 * PS), uniform(), LEAF_SKEW,
                                    CLEAN_WORDS), VDD)
    early_skew = [0, 0, -10 * PS, 0, 0, 0, 0, 0, 0]
    early = mf.figures(bench_vectors(with_bin(uniform(), 5, 75 * PS), uniform(), early_skew,
                                     CLEAN_WORDS), VDD)
    assert late["dnl_rise_lsb"] == pytest.approx(0.4778, abs=1e-3)
    assert early["dnl_rise_lsb"] == pytest.approx(75 / 51.75 - 1, abs=1e-3)


def test_double_edge_in_one_stop():
    words = [thermometer(15)]
    words[0][19:21] = True
    result = mf.figures(bench_vectors(uniform(), uniform(), LEAF_SKEW, words), VDD)
    assert result["counts"] == [2]
    assert result["edges"] == 2


def test_window_is_half_a_period():
    # A second rising edge 12 taps on lies outside the 10-tap half period.
    words = [np.zeros(72, dtype=bool)]
    words[0][0:4] = True
    words[0][10:16] = True
    result = mf.figures(bench_vectors(uniform(), uniform(), LEAF_SKEW, words), VDD)
    assert result["counts"][0] == 1
    assert result["codes"][0] == 4


def test_empty_word_counts_zero():
    words = [np.zeros(72, dtype=bool)]
    result = mf.figures(bench_vectors(uniform(), uniform(), LEAF_SKEW, words), VDD)
    assert result["counts"][0] == 0
    assert result["edges"] == 0


def test_missing_stop_fails():
    vectors = bench_vectors(uniform(), uniform(), LEAF_SKEW, CLEAN_WORDS)
    vectors["v(stop)"] = np.zeros_like(vectors["v(stop)"])
    with pytest.raises(mf.MeasureError):
        mf.figures(vectors, VDD)


def test_hold_that_never_rises_fails():
    vectors = bench_vectors(uniform(), uniform(), LEAF_SKEW, CLEAN_WORDS)
    vectors["v(hold)"] = np.zeros_like(vectors["v(hold)"])
    with pytest.raises(mf.MeasureError):
        mf.figures(vectors, VDD)


def test_word_read_before_hold_falls():
    # HOLD falls 50 ps before RUN rises, and TAP follows it down.
    words = list(CLEAN_WORDS)
    vectors = bench_vectors(uniform(), uniform(), LEAF_SKEW, words)
    time = vectors["time"]
    holds = [t + 0.6 * NS for t in STOP_TIMES]
    vectors["v(hold)"] = VDD * square(time, holds, [t + 1.45 * NS for t in STOP_TIMES])
    for tap in range(72):
        on = [t + 0.7 * NS for index, t in enumerate(STOP_TIMES) if words[index][tap]]
        off = [t + 1.46 * NS for index, t in enumerate(STOP_TIMES) if words[index][tap]]
        vectors[f"v(tap{tap})"] = VDD * square(time, on, off)
    result = mf.figures(vectors, VDD)
    assert result["counts"] == [1]


def test_line_that_stays_stopped():
    # ENABLE stays high after the stop, so RUN never rises again
    vectors = bench_vectors(uniform(), uniform(), LEAF_SKEW, CLEAN_WORDS)
    for leaf in range(9):
        vectors[f"v(run{leaf})"] = np.where(vectors["time"] > 4.2 * NS, 0.0, vectors[f"v(run{leaf})"])
    vectors["v(hold)"] = np.where(vectors["time"] > 4.6 * NS, VDD, vectors["v(hold)"])
    for tap in range(72):
        if CLEAN_WORDS[0][tap]:
            vectors[f"v(tap{tap})"] = np.where(vectors["time"] > 4.7 * NS, VDD, vectors[f"v(tap{tap})"])
    result = mf.figures(vectors, VDD)
    assert result["counts"] == [1]
    assert result["codes"] == [13]


def test_missing_vector_fails():
    vectors = bench_vectors(uniform(), uniform(), LEAF_SKEW, CLEAN_WORDS)
    del vectors["v(xline.n9)"]
    with pytest.raises(mf.MeasureError):
        mf.figures(vectors, VDD)


def test_line_shorter_than_a_period_fails():
    vectors = bench_vectors(uniform(20 * PS), uniform(20 * PS), LEAF_SKEW, CLEAN_WORDS)
    with pytest.raises(mf.MeasureError):
        mf.figures(vectors, VDD)


# ------------------------------------------------------------------------------
# Words and worst values
# ------------------------------------------------------------------------------

def test_edge_count_words():
    assert mf.edge_count(thermometer(7), 10) == 1
    bubble = thermometer(7)
    bubble[3] = False
    assert mf.edge_count(bubble, 10) == 1
    double = thermometer(7)
    double[11:13] = True
    assert mf.edge_count(double, 10) == 2
    assert mf.edge_count(np.ones(72, dtype=bool), 10) == 0
    # the next real rising edge, a full period on, is not counted
    assert mf.edge_count(thermometer(7, half_period=6), 10) == 1


def test_encoder_pattern_positions():
    assert np.nonzero(mf.edges(thermometer(5), True))[0][0] == 5
    assert np.nonzero(mf.edges(thermometer(5), False))[0][0] == 15
    # a word that starts low finds its falling edge first
    assert np.nonzero(mf.edges(~thermometer(5), True))[0][0] == 15


def test_worst_count_both_orders():
    assert mf.worst_count([1, 2, 1]) == 2
    assert mf.worst_count([2, 1, 1]) == 2
    assert mf.worst_count([1, 0]) == 0
    assert mf.worst_count([0, 1]) == 0
    assert mf.worst_count([0, 2]) == 2
    assert mf.worst_count([2, 0]) == 2
    with pytest.raises(mf.MeasureError):
        mf.worst_count([])


def test_dnl_both_orders():
    assert mf.dnl(np.array([50.0, 50.0, 100.0, 50.0])) == pytest.approx(0.6)
    assert mf.dnl(np.array([100.0, 50.0, 50.0, 50.0])) == pytest.approx(0.6)
    assert mf.dnl(np.array([60.0, 40.0])) == pytest.approx(0.2)
    with pytest.raises(mf.MeasureError):
        mf.dnl(np.array([50.0]))


# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------

def write_raw(path, names, table, flags="real"):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
        handle.write(np.asarray(table, dtype="<f8").tobytes())


def test_raw_round_trip(tmp_path):
    table = np.array([[0.0, 0.1, 1.0], [1e-12, 0.2, 0.9], [2e-12, 0.3, 0.8]])
    write_raw(tmp_path / "a.raw", ["time", "v(tap0)", "V(XLINE.P2)"], table)
    vectors = mf.read_raw(tmp_path / "a.raw")
    assert list(vectors) == ["time", "v(tap0)", "v(xline.p2)"]
    assert vectors["v(xline.p2)"] == pytest.approx([1.0, 0.9, 0.8])


def test_raw_truncated_fails(tmp_path):
    table = np.zeros((4, 3))
    write_raw(tmp_path / "a.raw", ["time", "a", "b"], table)
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(data[:-8])
    with pytest.raises(mf.MeasureError):
        mf.read_raw(tmp_path / "a.raw")


def test_raw_complex_or_text_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "a"], np.zeros((2, 2)), flags="complex")
    with pytest.raises(mf.MeasureError):
        mf.read_raw(tmp_path / "a.raw")
    (tmp_path / "b.raw").write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(mf.MeasureError):
        mf.read_raw(tmp_path / "b.raw")


def test_main_without_raw_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert mf.main() == 1
    assert "edges =" not in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert mf.main() == 1


def test_main_reads_and_removes_the_raw(tmp_path, monkeypatch, capsys):
    vectors = bench_vectors(uniform(), uniform(), LEAF_SKEW, CLEAN_WORDS)
    names = list(vectors)
    write_raw(tmp_path / "mismatch.raw", names, np.column_stack([vectors[name] for name in names]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert mf.main() == 0
    assert "edges = 1" in capsys.readouterr().out
    assert not (tmp_path / "mismatch.raw").exists()
