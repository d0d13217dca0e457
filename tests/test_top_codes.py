# ------------------------------------------------------------------------------
# test_top_codes.py  Tests of the top bench code judge
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import top_codes  # noqa: E402


def result_word(coarse, fine, overflow=0, no_edge=0, near_start=0):
    return overflow << 15 | near_start << 14 | no_edge << 13 | coarse << 7 | fine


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


ALL_NAMES = (["dclk", "dvalid", "dstopped", "denable"] + [f"dres{k}" for k in range(16)]
             + [f"dtap{k}" for k in range(72)])


@pytest.fixture
def record_as_replay(monkeypatch):
    """The replay stands in for itself: the record's own RESULT words."""
    def results(folder, traces, words, enable, end, until):
        return words
    monkeypatch.setattr(top_codes.logic_replay, "results", results)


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
    bad, intervals, _ = top_codes.judge([1.5, 0.5], [result_word(2, 10), result_word(1, 10)],
                                        [0.05, 0.05])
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


def test_equal_codes_less_than_a_bin_apart_are_in_order():
    # 40 ps apart with a 52 ps bin: one code for both is a correct reading
    stops = [1.4615, 1.5015]
    words = [result_word(3, 5), result_word(3, 5)]
    assert top_codes.judge(stops, words, [0.052] * 2)[0] == 0
    assert top_codes.judge(stops[::-1], words[::-1], [0.052] * 2)[0] == 0


def test_equal_codes_a_bin_or_more_apart_are_bad():
    stops = [1.40, 1.46]
    words = [result_word(3, 5), result_word(3, 5)]
    assert top_codes.judge(stops, words, [0.052] * 2)[0] == 1


def test_missing_and_flagged_results_are_bad():
    stops = [0.2, 0.6, 1.1, 1.5]
    words = [result_word(1, 4), result_word(1, 12, overflow=1), result_word(2, 2)]
    assert top_codes.judge(stops, words, [0.05] * 4)[0] == 2


def test_line_distance_in_lsb():
    # intervals equal to the stops, but the third is 4 bins late: in order, off the line
    stops = [0.2, 0.6, 1.1, 1.7]
    words = [result_word(1, 4), result_word(1, 12), result_word(2, 6), result_word(2, 14)]
    bad, _, worst = top_codes.judge(stops, words, [0.05] * 4)
    assert bad == 0
    # the late one is 0.2 ns, 4 bins, above the others' common offset
    assert worst == pytest.approx(4.0)


def test_line_distance_catches_a_late_read_that_stays_in_order():
    # a stop 0.215 ns read 0.19 ns late is still above the stop before it
    stops = [0.1, 0.215, 0.6, 1.1]
    words = [result_word(1, 2), result_word(1, 9), result_word(1, 12), result_word(2, 2)]
    bad, _, worst = top_codes.judge(stops, words, [0.05] * 4)
    assert bad == 0
    assert worst > 1.5


def test_arming_window_flagged_is_good_and_unflagged_off_line_is_bad():
    stops = [0.2, 0.6, 1.1, 1.7, -0.3]
    good = [result_word(1, 4), result_word(1, 12), result_word(2, 2), result_word(2, 14)]
    arming = [False] * 4 + [True]
    flagged = good + [result_word(1, 8, near_start=1)]
    assert top_codes.judge(stops, flagged, [0.05] * 5, arming)[0] == 0
    # frozen at arming instead of at the stop, read without a flag
    unflagged = good + [result_word(1, 8)]
    assert top_codes.judge(stops, unflagged, [0.05] * 5, arming)[0] == 1
    # a window-edge stop may never carry the flag
    assert top_codes.judge(stops[:4], good[:3] + [result_word(2, 14, near_start=1)], [0.05] * 4)[0] == 1


# ------------------------------------------------------------------------------
# Margins and counter choice
# ------------------------------------------------------------------------------

def test_margin_picks_the_smaller_side():
    changes = [1.0, 2.0, 3.0]
    assert top_codes.margin(2.3, changes, 0.1) == (pytest.approx(0.2), "setup")
    assert top_codes.margin(2.8, changes, 0.1) == (pytest.approx(0.2), "hold")


def test_margin_needs_changes_on_both_sides():
    with pytest.raises(top_codes.RecordError):
        top_codes.margin(0.5, [1.0, 2.0], 0.1)


def test_counter_choice_at_both_window_edges():
    # delta_0 = 0.375 T, bin 50 ps: A from 0.625 to 1.125 ns after the rising edge
    assert top_codes.counter_choice(14, 0.05, 0.375) == "A"   # 0.675 ns
    assert top_codes.counter_choice(12, 0.05, 0.375) == "B"   # 0.575 ns
    assert top_codes.counter_choice(22, 0.05, 0.375) == "A"   # 1.075 ns
    assert top_codes.counter_choice(24, 0.05, 0.375) == "B"   # 1.175 ns


def test_newest_rising_skips_one_bubble():
    assert top_codes.newest_rising([1] * 6 + [0] * 10 + [1] * 56) == 6
    assert top_codes.newest_rising([1] * 3 + [0] + [1] * 2 + [0] * 10 + [1] * 56) == 6


# ------------------------------------------------------------------------------
# Record reading
# ------------------------------------------------------------------------------

LOG = """corner typical
delta_0 24
setup_ps 110
judge_until 5.0e-08
record_end 1.6e-08
capture_ps 100
schedule 1 e0 1.0e-09 offset 2.0e-10 arming_window 0
schedule 2 e0 8.0e-09 offset 1.3e-09 arming_window 0
conversion 1 e0 1.022e-08 enable 1.07e-08 stopped 1.2e-09 idd_ma 3.7
conversion 2 e0 2.022e-08 enable 2.07e-08 stopped 9.2e-09 idd_ma 3.7
"""


def clock_events(until_ns):
    events = []
    for k in range(until_ns):
        events.append((k * 1_000_000 + 500_000, {"dclk": "1"}))
        events.append((k * 1_000_000 + 1_000_000, {"dclk": "0"}))
    return events


def two_conversions(extra=()):
    events = clock_events(16) + [
        (1_300_000, {"dstopped": "1"}),
        (1_400_000, taps_changes(4, 14)),
        (5_300_000, {**result_changes(result_word(1, 4)), "dvalid": "1"}),
        (6_300_000, {"dvalid": "0", "dstopped": "0"}),
        (9_300_000, {"dstopped": "1"}),
        (9_400_000, taps_changes(6, 16)),
        (13_300_000, {**result_changes(result_word(2, 6)), "dvalid": "1"}),
    ] + list(extra)
    return sorted(events, key=lambda event: event[0])


def test_conversions_from_record(tmp_path, record_as_replay):
    events = two_conversions()
    (tmp_path / "codes.vcd").write_text(make_vcd(events, ALL_NAMES))
    (tmp_path / "pins.vcd").write_text(make_vcd([], ["dreset_n"]))
    (tmp_path / "run.log").write_text(LOG)
    assert top_codes.main(str(tmp_path)) == 0
    _, traces = top_codes.read_vcd((tmp_path / "codes.vcd").read_text())
    results, bins, count, captures, _ = top_codes.conversions(traces, 2)
    assert count == 2
    assert results == [result_word(1, 4), result_word(2, 6)]
    assert bins == [pytest.approx(0.05), pytest.approx(0.05)]
    assert captures == [pytest.approx(1.3), pytest.approx(9.3)]


def test_missing_pin_record_fails(tmp_path, record_as_replay):
    (tmp_path / "codes.vcd").write_text(make_vcd(two_conversions(), ALL_NAMES))
    (tmp_path / "run.log").write_text(LOG)
    assert top_codes.main(str(tmp_path)) == 1


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    assert top_codes.main(str(tmp_path)) == 1


def test_garbled_record_fails(tmp_path):
    (tmp_path / "codes.vcd").write_text("$timescale 1 fs $end\n$enddefinitions $end\n#12\n1?\n")
    (tmp_path / "run.log").write_text(LOG)
    assert top_codes.main(str(tmp_path)) == 1


def test_captures_from_the_analog_stopped_edge():
    assert top_codes.read_log(LOG)[6] == [pytest.approx(1.3), pytest.approx(9.3)]


def test_log_without_a_stopped_edge_fails():
    with pytest.raises(top_codes.RecordError):
        top_codes.read_log(LOG.replace("conversion 2 e0 2.022e-08 enable 2.07e-08 stopped 9.2e-09",
                                       "conversion 2 e0 2.022e-08 enable stopped"))
    with pytest.raises(top_codes.RecordError):
        top_codes.read_log(LOG.replace("conversion 2 e0", "note 2 e0"))


def test_log_without_record_end_fails():
    with pytest.raises(top_codes.RecordError):
        top_codes.read_log(LOG.replace("record_end 1.6e-08\n", ""))


def test_words_from_the_replay_are_judged(tmp_path, monkeypatch):
    def results(folder, traces, words, enable, end, until):
        return [(5.3, result_word(1, 4)), (13.3, result_word(1, 6))]
    monkeypatch.setattr(top_codes.logic_replay, "results", results)
    _, traces = top_codes.read_vcd(make_vcd(two_conversions(), ALL_NAMES))
    assert top_codes.conversions(traces, 2, words=results(*[None] * 6))[0] == \
        [result_word(1, 4), result_word(1, 6)]


def test_log_without_schedule_fails(tmp_path):
    (tmp_path / "codes.vcd").write_text(make_vcd([], ALL_NAMES))
    (tmp_path / "run.log").write_text("corner typical\ndelta_0 24\nsetup_ps 110\njudge_until 5e-8\n")
    assert top_codes.main(str(tmp_path)) == 1


def test_records_after_the_judged_part_are_left_out():
    events = two_conversions([(14_300_000, {"dvalid": "0"}), (15_300_000, {"dvalid": "1"})])
    _, traces = top_codes.read_vcd(make_vcd(events, ALL_NAMES))
    assert top_codes.conversions(traces, 2, 15.0)[2] == 2
    assert top_codes.conversions(traces, 2)[2] == 3


def test_probe_stop_before_the_first_e0_is_no_conversion():
    events = two_conversions([(200_000, {"dstopped": "1"}), (600_000, {"dstopped": "0"})])
    _, traces = top_codes.read_vcd(make_vcd(events, ALL_NAMES))
    assert top_codes.conversions(traces, 2, since=1.0)[3] == [pytest.approx(1.3), pytest.approx(9.3)]
    assert top_codes.conversions(traces, 2)[3] == [pytest.approx(0.2), pytest.approx(1.3)]


def test_e0_of_each_conversion_from_the_schedule():
    assert top_codes.read_log(LOG)[7] == [pytest.approx(1.0), pytest.approx(8.0)]


def test_garbled_schedule_line_fails():
    with pytest.raises(top_codes.RecordError):
        top_codes.read_log(LOG + "schedule 3 e0 1e-8 offset\n")


def test_level_high_from_the_start_is_no_edge():
    trace = [(0.0, "1"), (2.0, "x"), (2.1, "0"), (5.0, "x"), (5.1, "1")]
    assert top_codes.rising_edges(trace) == [5.1]
