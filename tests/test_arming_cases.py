# ------------------------------------------------------------------------------
# test_arming_cases.py  Tests of the arming bench judge
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import arming_cases  # noqa: E402

BIN = 0.032
PERIOD = 1.0


def result_word(coarse, fine, overflow=0, no_edge=0, near_start=0):
    return overflow << 15 | near_start << 14 | no_edge << 13 | coarse << 7 | fine


def case(offset_ps, freeze_after_e0, latch_to_run=0.335, armed=10.7356, e0_tap=10.4817):
    """A conversion in ns whose stop reaches the latch offset_ps from arming."""
    latch = armed + offset_ps * 1e-3
    freeze = max(latch, armed) + latch_to_run if freeze_after_e0 is None else e0_tap + freeze_after_e0
    return {"planned": offset_ps * 1e-3, "e0_source": 10.22, "e0_tap": e0_tap, "armed": armed,
            "armed_low": armed - 0.0127, "armed_high": armed + 0.0193, "latch": latch,
            "freeze": freeze}


def log_line(index, values):
    fields = " ".join(f"{name} {values[name] * 1e-9:.6e}" for name in arming_cases.CASE_FIELDS)
    return f"case {index} {fields}"


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def test_log_known():
    first = case(804.0, 1.3919)
    text = "\n".join(["noise", log_line(1, first), log_line(2, case(-30.0, None)),
                      "period 1E-09 bin 3.2E-11"])
    cases, bin_ns, period_ns = arming_cases.read_log(text)
    assert len(cases) == 2
    assert bin_ns == pytest.approx(0.032)
    assert period_ns == pytest.approx(1.0)
    assert cases[0]["freeze"] - cases[0]["e0_tap"] == pytest.approx(1.3919, abs=1e-5)


def test_log_negative_time_is_none():
    values = case(0.0, None)
    values["armed"] = -1e9
    text = log_line(1, values) + "\nperiod 1E-09 bin 3.2E-11\n"
    cases, _, _ = arming_cases.read_log(text)
    assert cases[0]["armed"] is None


def test_log_missing_bin_fails():
    with pytest.raises(arming_cases.CaseError):
        arming_cases.read_log(log_line(1, case(0.0, None)))


def test_log_garbled_case_fails():
    line = log_line(1, case(0.0, None)).replace("freeze", "frieze")
    with pytest.raises(arming_cases.CaseError):
        arming_cases.read_log(line + "\nperiod 1E-09 bin 3.2E-11")


def test_log_gap_in_cases_fails():
    text = "\n".join([log_line(1, case(0.0, None)), log_line(3, case(0.0, None)),
                      "period 1E-09 bin 3.2E-11"])
    with pytest.raises(arming_cases.CaseError):
        arming_cases.read_log(text)


# ------------------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------------------

def test_kind_follows_the_sign_of_the_offset():
    assert arming_cases.kind_of(case(-30.0, None)) == "before"
    assert arming_cases.kind_of(case(30.0, None)) == "after"
    assert arming_cases.kind_of(case(-10.0, None)) == "at"
    assert arming_cases.kind_of(case(10.0, None)) == "at"


def test_interval_scale():
    # COARSE 2, FINE 13 at a 32 ps bin: one period and 12.5 bins
    assert arming_cases.top_codes.interval_of(result_word(2, 13), BIN, PERIOD) == pytest.approx(1.4)


def test_read_stop_after_arming_is_good():
    cases = [case(804.0, 1.3919)]
    bad, worst, verdicts, _ = arming_cases.judge(cases, [(30.0, result_word(2, 13))], BIN, PERIOD)
    assert bad == 0
    assert worst == pytest.approx((1.4 - 1.3919) / BIN, abs=1e-3)
    assert verdicts[0][2] == "read"


def test_half_fine_is_bad():
    # FINE read at half its value is 6 bins short
    cases = [case(804.0, 1.3919)]
    assert arming_cases.judge(cases, [(30.0, result_word(2, 7))], BIN, PERIOD)[0] == 1


def test_one_period_slip_is_bad():
    cases = [case(804.0, 1.3919)]
    assert arming_cases.judge(cases, [(30.0, result_word(3, 13))], BIN, PERIOD)[0] == 1


def test_flag_rules():
    first = case(804.0, 1.3919)
    words = [(30.0, result_word(2, 13))]
    flagged = result_word(1, 19, near_start=1)
    unflagged = result_word(1, 19)
    freeze = 0.59
    for offset, word, expected in ((-100.0, flagged, 0), (-100.0, unflagged, 1),
                                   (-10.0, flagged, 0), (10.0, unflagged, 0),
                                   (100.0, flagged, 0)):
        cases = [first, case(offset, freeze)]
        bad, _, _, _ = arming_cases.judge(cases, words + [(40.0, word)], BIN, PERIOD)
        assert bad == expected, (offset, word)


def test_held_stop_after_arming_is_bad():
    # read to its freeze, but the freeze came 100 ps after the latch delay
    first = case(804.0, 1.3919)
    late = case(100.0, None, latch_to_run=0.435)
    late_freeze = late["freeze"] - late["e0_tap"]
    fine = round(late_freeze / BIN + 0.5)
    words = [(30.0, result_word(2, 13)), (40.0, result_word(1, fine))]
    bad, _, verdicts, _ = arming_cases.judge([first, late], words, BIN, PERIOD)
    assert bad == 1
    assert "off the stop" in verdicts[1][2]


def test_missing_result_and_arm_not_taken_are_bad():
    first = case(804.0, 1.3919)
    lost = case(300.0, None)
    lost["armed"] = None
    words = [(30.0, result_word(2, 13))]
    bad, _, verdicts, _ = arming_cases.judge([first, case(-100.0, 0.59), lost], words, BIN, PERIOD)
    assert bad == 2
    assert verdicts[1][2] == "no result"
    assert verdicts[2][2] == "ARM not taken"


def test_extra_result_is_bad():
    words = [(30.0, result_word(2, 13)), (41.0, result_word(2, 13))]
    bad, _, _, spare = arming_cases.judge([case(804.0, 1.3919)], words, BIN, PERIOD)
    assert (bad, spare) == (1, 1)


def test_worst_error_either_order():
    # one read 0.0081 ns late (+0.25 LSB), the other 0.0100 ns early (-0.31 LSB)
    late = case(804.0, 1.3919)
    early = case(300.0, 0.8900)
    late_word = result_word(2, 13)
    early_word = result_word(1, 28)
    first = arming_cases.judge([late, early], [(30.0, late_word), (40.0, early_word)], BIN, PERIOD)
    second = arming_cases.judge([early, late], [(30.0, early_word), (40.0, late_word)], BIN, PERIOD)
    assert first[1] == pytest.approx(-0.0100 / BIN, abs=1e-3)
    assert second[1] == pytest.approx(-0.0100 / BIN, abs=1e-3)
    assert first[0] == second[0] == 0


def test_no_first_freeze_fails():
    first = case(804.0, 1.3919)
    first["freeze"] = None
    with pytest.raises(arming_cases.CaseError):
        arming_cases.judge([first], [], BIN, PERIOD)


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text(log_line(1, case(804.0, 1.3919)) + "\nperiod 1E-09 bin 3.2E-11\n")
    assert arming_cases.main(str(tmp_path)) == 1
