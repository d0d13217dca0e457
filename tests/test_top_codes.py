# ------------------------------------------------------------------------------
# test_top_codes.py  Tests of the top bench code judge
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import top_codes  # noqa: E402


def result_word(coarse, fine, overflow=0, no_edge=0):
    return overflow << 15 | no_edge << 13 | coarse << 7 | fine


def make_vcd(events, names):
    """events: list of (time_fs, {name: value}); every name starts at 0."""
    codes = {name: "!" + str(index) for index, name in enumerate(names)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "#0"]
    lines += [f"0{codes[name]}" for name in names]
    for time, changes in events:
        lines.append(f"#{time}")
        lines += [f"{value}{codes[name]}" for name, value in changes.items()]
    return "\n".join(lines) + "\n"


ALL_NAMES = (["dvalid", "dstopped"] + [f"dres{k}" for k in range(16)]
             + [f"dtap{k}" for k in range(72)])


def taps_changes(rise, fall):
    # rising edge at tap rise, falling edge at tap fall > rise: taps below rise
    # high, rise..fall-1 low, from fall on high again
    return {f"dtap{k}": ("1" if k < rise or k >= fall else "0") for k in range(72)}


def result_changes(word):
    return {f"dres{k}": str(word >> k & 1) for k in range(16)}


# ------------------------------------------------------------------------------
# Half period from the line
# ------------------------------------------------------------------------------

def test_half_period_known():
    taps = [1] * 5 + [0] * 10 + [1] * 10 + [0] * 10 + [1] * 37
    assert top_codes.half_period_taps(taps) == pytest.approx(10.0)


def test_half_period_mean_over_unequal_halves():
    # high phases of 12 taps, low of 10: the mean half period is 11
    taps = [0] * 3 + [1] * 12 + [0] * 10 + [1] * 12 + [0] * 35
    assert top_codes.half_period_taps(taps) == pytest.approx(34 / 3)


def test_half_period_votes_out_a_bubble():
    taps = [1] * 5 + [0] * 4 + [1] + [0] * 5 + [1] * 10 + [0] * 47
    assert top_codes.half_period_taps(taps) == pytest.approx(10.0)


def test_half_period_needs_two_edges():
    assert top_codes.half_period_taps([1] * 30 + [0] * 42) is None
    assert top_codes.half_period_taps([0] * 72) is None


# ------------------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------------------

def test_interval_scale():
    # COARSE 2, FINE 10 at a 50 ps bin: one period and 9.5 bins
    bad, intervals, _ = top_codes.judge([1.5], [result_word(2, 10)], [0.05])
    assert bad == 0
    assert intervals[0] == pytest.approx(1.475)


def test_monotonic_in_time_order_and_reversed():
    stops = [0.2, 0.6, 1.1, 1.7]
    words = [result_word(1, 4), result_word(1, 12), result_word(2, 2), result_word(2, 14)]
    bins = [0.05] * 4
    assert top_codes.judge(stops, words, bins)[0] == 0
    assert top_codes.judge(stops[::-1], words[::-1], bins)[0] == 0


def test_one_period_slip_is_bad_either_order():
    stops = [0.2, 0.6, 1.1, 1.7]
    words = [result_word(1, 4), result_word(2, 12), result_word(2, 2), result_word(2, 14)]
    bins = [0.05] * 4
    assert top_codes.judge(stops, words, bins)[0] == 1
    assert top_codes.judge(stops[::-1], words[::-1], bins)[0] == 1


def test_missing_and_flagged_results_are_bad():
    stops = [0.2, 0.6, 1.1]
    words = [result_word(1, 4), result_word(1, 12, overflow=1)]
    assert top_codes.judge(stops, words, [0.05, 0.05, 0.05])[0] == 2


# ------------------------------------------------------------------------------
# Record reading
# ------------------------------------------------------------------------------

def test_conversions_from_record(tmp_path):
    events = [
        (1_000_000, {"dstopped": "1"}),
        (1_100_000, taps_changes(4, 14)),
        (5_000_000, {**result_changes(result_word(1, 4)), "dvalid": "1"}),
        (6_000_000, {"dvalid": "0", "dstopped": "0"}),
        (9_000_000, {"dstopped": "1"}),
        (9_100_000, taps_changes(6, 16)),
        (13_000_000, {**result_changes(result_word(2, 6)), "dvalid": "1"}),
    ]
    (tmp_path / "codes.vcd").write_text(make_vcd(events, ALL_NAMES))
    (tmp_path / "run.sp").write_text("* deck\n.param stop1=0.2n stop2=1.3n\n")
    assert top_codes.main(str(tmp_path)) == 0
    _, traces = top_codes.read_vcd((tmp_path / "codes.vcd").read_text())
    results, bins, count = top_codes.conversions(traces, 2)
    assert count == 2
    assert results == [result_word(1, 4), result_word(2, 6)]
    assert bins == [pytest.approx(0.05), pytest.approx(0.05)]


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".param stop1=0.2n\n")
    assert top_codes.main(str(tmp_path)) == 1


def test_garbled_record_fails(tmp_path):
    (tmp_path / "codes.vcd").write_text("$timescale 1 fs $end\n$enddefinitions $end\n#12\n1?\n")
    (tmp_path / "run.sp").write_text(".param stop1=0.2n\n")
    assert top_codes.main(str(tmp_path)) == 1


def test_deck_without_schedule_fails(tmp_path):
    (tmp_path / "codes.vcd").write_text(make_vcd([], ALL_NAMES))
    (tmp_path / "run.sp").write_text("* no stops\n")
    assert top_codes.main(str(tmp_path)) == 1


def test_level_high_from_the_start_is_no_edge():
    trace = [(0.0, "1"), (2.0, "x"), (2.1, "0"), (5.0, "x"), (5.1, "1")]
    assert top_codes.rising_edges(trace) == [5.1]
