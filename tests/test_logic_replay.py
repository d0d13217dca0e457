# ------------------------------------------------------------------------------
# test_logic_replay.py  Tests of the control logic replay
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic_replay  # noqa: E402

RECORD_END = 20.0


def record(stop_at=12.3, until=RECORD_END):
    """Pin record of one ARM-mode conversion, delta_0 = 0, as d_cosim saw it."""
    traces = {"dclk": [(0.0, "0")]}
    time = 0.5
    while time <= until:
        traces["dclk"].append((time, "1" if len(traces["dclk"]) % 2 else "0"))
        time += 0.5
    traces["dreset_n"] = [(0.0, "0"), (1.14, "1")]
    traces["darm"] = [(0.0, "0"), (3.2, "1"), (6.2, "0")]
    traces["dstopped"] = [(0.0, "0"), (stop_at, "1")]
    for k in range(8):
        traces[f"dcfg{k}"] = [(0.0, "0")]
    for k in range(72):
        frozen = "1" if k < 10 or k >= 25 else "0"
        traces[f"dtap{k}"] = [(0.0, "0"), (stop_at - 0.2, frozen)]
    return traces


def test_clock_continues_at_the_recorded_period():
    trace = [(0.0, "0"), (0.5, "1"), (1.0, "0"), (1.5, "1"), (2.0, "0")]
    assert logic_replay.continued_clock(trace, 2.0, 4.0) == [
        (2.5, "1"), (3.0, "0"), (3.5, "1"), (4.0, "0")]


def test_clock_needs_two_periods():
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.continued_clock([(0.0, "0"), (0.5, "1"), (1.0, "0")], 1.0, 4.0)


def test_stimulus_drives_every_change_in_time_order():
    text = logic_replay.stimulus(record(), 24.0)
    assert "STOPPED <= 1'b1;" in text
    assert "TAP[24] <= 1'b0;" in text and "TAP[25] <= 1'b1;" in text
    delays = [int(line.strip()[1:-1]) for line in text.splitlines() if line.strip().startswith("#")]
    assert all(delay > 0 for delay in delays)
    assert sum(delays) == 24_000_000


def test_stimulus_needs_every_input():
    traces = record()
    del traces["darm"]
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.stimulus(traces, 24.0)


def test_garbled_output_fails():
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.parse("event 1000 1 0 0101\n")
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.parse("nothing here\n")


def test_valid_words_need_a_known_low_first():
    records = [(0.0, "x", "x", "x" * 16), (1.0, "1", "0", "0" * 16),
               (2.0, "1", "1", "0" * 15 + "1"), (3.0, "1", "0", "0" * 15 + "1"),
               (4.0, "1", "1", "0" * 14 + "10")]
    assert logic_replay.valid_words(records) == [(2.0, 1), (4.0, 2)]


def test_disagreement_in_time_or_word_fails():
    replayed = [(5.0, 7), (9.0, 8)]
    logic_replay.agree(replayed, [(5.001, 7), (9.001, 8)], 1.0, 10.0, "VALID edges")
    logic_replay.agree(replayed, [(0.5, 3), (5.001, 7), (9.001, 8)], 1.0, 10.0, "VALID edges")
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.agree(replayed, [(5.001, 7), (9.001, 9)], 1.0, 10.0, "VALID edges")
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.agree(replayed, [(5.01, 7), (9.001, 8)], 1.0, 10.0, "VALID edges")
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.agree(replayed, [(5.001, 7)], 1.0, 10.0, "VALID edges")


def test_reset_release_is_the_last_rise():
    trace = [(0.0, "0"), (0.011, "1"), (0.023, "0"), (1.18, "1")]
    assert logic_replay.reset_release(trace) == 1.18
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.reset_release([(0.0, "0")])


def test_replay_gives_the_result_after_the_record(tmp_path):
    traces = record()
    words = logic_replay.valid_words(logic_replay.simulate(str(tmp_path), traces, 45.0))
    assert len(words) == 1 and words[0][0] > RECORD_END
    enable = logic_replay.enable_rises(logic_replay.simulate(str(tmp_path), traces, 45.0))
    assert logic_replay.results(str(tmp_path), traces, [], enable, RECORD_END, 45.0) == words
    with pytest.raises(logic_replay.ReplayError):
        logic_replay.results(str(tmp_path), traces, [(15.0, words[0][1])], enable,
                             RECORD_END, 45.0)
