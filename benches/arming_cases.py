#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# arming_cases.py  Arming bench conversions and bad cases
# ------------------------------------------------------------------------------
"""Judges each conversion of the arming bench against its own stop.

A stop that reaches the latch before ENABLE at the core passes 10% of the
supply was present when the latch armed, so its time is lost and the result
must carry NEAR_START. Any other stop must come out flagged or read correctly:
an unflagged result needs an interval within 1.5 LSB of the freeze at RUN0,
and after ENABLE passes 90% a freeze that follows the stop by the
latch-to-RUN0 delay of the first conversion within the same 1.5 LSB. Every ARM
must give exactly one result. Stops flagged after arming are good here and
are counted apart, since the present logic flags by a fixed window after E0.
"""

import os
import sys

import top_codes

LINE_LIMIT_LSB = 1.5
CASE_FIELDS = ("planned", "e0_source", "e0_tap", "armed", "armed_low", "armed_high",
               "latch", "freeze")


class CaseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def read_log(text):
    """(cases, bin in ns, period in ns) from the deck's log.

    Each case is a dict of the fields of its 'case' line in ns, in conversion
    order. A time the deck could not measure is printed negative and read as
    None.
    """
    cases = {}
    bin_ns = period_ns = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "case":
            if len(words) != 2 + 2 * len(CASE_FIELDS) or \
                    tuple(words[2::2]) != CASE_FIELDS:
                raise CaseError(f"unread case line {line!r}")
            try:
                values = [float(word) * 1e9 for word in words[3::2]]
                index = int(float(words[1]))
            except ValueError as error:
                raise CaseError(f"unread case line {line!r}") from error
            case = dict(zip(CASE_FIELDS, values))
            for name in CASE_FIELDS[3:]:
                if case[name] < 0:
                    case[name] = None
            cases[index] = case
        elif words[0] == "period" and len(words) == 4 and words[2] == "bin":
            try:
                period_ns = float(words[1]) * 1e9
                bin_ns = float(words[3]) * 1e9
            except ValueError as error:
                raise CaseError(f"unread line {line!r}") from error
    if not cases:
        raise CaseError("no case in the log")
    if sorted(cases) != list(range(1, len(cases) + 1)):
        raise CaseError("case lines are not 1..N")
    if bin_ns is None or period_ns is None or bin_ns <= 0 or period_ns <= 0:
        raise CaseError("no period and bin in the log")
    return [cases[k] for k in sorted(cases)], bin_ns, period_ns


# ------------------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------------------

def kind_of(case):
    """'before', 'at' or 'after' the arming, from the stop's arrival at the latch."""
    if case["latch"] < case["armed_low"]:
        return "before"
    if case["latch"] <= case["armed_high"]:
        return "at"
    return "after"


def assign(cases, words):
    """The first unused result after each freeze, in conversion order."""
    results = []
    used = 0
    for case in cases:
        found = None
        if case["freeze"] is not None:
            while used < len(words) and words[used][0] <= case["freeze"]:
                used += 1
            if used < len(words):
                found = words[used][1]
                used += 1
        results.append(found)
    return results, len(words) - used


def judge_case(case, result, bin_ns, period_ns, reference):
    """(good, kind, note, interval error in LSB or None) of one conversion.

    reference is the latch-to-RUN0 delay of the first conversion in ns.
    """
    if case["armed"] is None or case["armed_low"] is None or case["armed_high"] is None:
        return False, "none", "ARM not taken", None
    if case["latch"] is None:
        return False, "none", "no stop at the latch", None
    kind = kind_of(case)
    if case["freeze"] is None:
        return False, kind, "no freeze", None
    if result is None:
        return False, kind, "no result", None
    code = top_codes.decode(result)
    if code["overflow"] or code["no_edge"]:
        return False, kind, "OVERFLOW or NO_EDGE", None
    if code["near_start"]:
        return True, kind, "flagged after arming" if kind == "after" else "flagged", None
    if kind == "before":
        return False, kind, "taken unflagged before arming", None
    error = (top_codes.interval_of(result, bin_ns, period_ns) - (case["freeze"] - case["e0_tap"])) / bin_ns
    if abs(error) > LINE_LIMIT_LSB:
        return False, kind, f"interval {error:+.2f} LSB from the freeze", error
    late = (case["freeze"] - case["latch"] - reference) / bin_ns
    if kind == "after" and abs(late) > LINE_LIMIT_LSB:
        return False, kind, f"freeze {late:+.2f} LSB off the stop", error
    return True, kind, "read", error


def judge(cases, words, bin_ns, period_ns):
    """(bad count, worst interval error in LSB or None, [(good, kind, note, result)]).

    words holds (time in ns, RESULT) of each VALID in time order.
    """
    first = cases[0]
    if first["latch"] is None or first["freeze"] is None:
        raise CaseError("the first conversion gives no latch-to-RUN0 delay")
    reference = first["freeze"] - first["latch"]
    results, spare = assign(cases, words)
    verdicts = []
    errors = []
    bad = spare
    for case, result in zip(cases, results):
        good, kind, note, error = judge_case(case, result, bin_ns, period_ns, reference)
        bad += 0 if good else 1
        if error is not None:
            errors.append(error)
        verdicts.append((good, kind, note, result))
    worst = max(errors, key=abs) if errors else None
    return bad, worst, verdicts, spare


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main(folder):
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            cases, bin_ns, period_ns = read_log(handle.read())
        with open(os.path.join(folder, "codes.vcd")) as handle:
            _, traces = top_codes.read_vcd(handle.read())
        words = top_codes.recorded_words(traces)
        bad, worst, verdicts, spare = judge(cases, words, bin_ns, period_ns)
    except (OSError, CaseError, top_codes.RecordError, ValueError) as error:
        print(f"arming_cases: {error}", file=sys.stderr)
        return 1
    for index, (case, (good, kind, note, result)) in enumerate(zip(cases, verdicts), 1):
        offset = "none" if case["latch"] is None or case["armed"] is None else \
            f"{(case['latch'] - case['armed']) * 1e3:+.1f} ps"
        freeze = "none" if case["freeze"] is None else \
            f"{(case['freeze'] - case['e0_tap']):.4f} ns"
        if result is None:
            shown = "none"
        else:
            code = top_codes.decode(result)
            shown = (f"0x{result:04x} (NEAR_START {code['near_start']:d}, COARSE {code['coarse']}, "
                     f"FINE {code['fine']}), interval "
                     f"{top_codes.interval_of(result, bin_ns, period_ns):.4f} ns")
        print(f"case {index}: stop at the latch {offset} from arming ({kind}), freeze {freeze} "
              f"after E0 at tap 0, result {shown}: {'good' if good else 'bad'}, {note}")
    if spare:
        print(f"{spare} results more than ARMs")
    first = cases[0]
    if first["armed"] is not None:
        print(f"arming_ps = {(first['armed'] - first['e0_source']) * 1e3:.1f}")
        print(f"enable_edge_ps = {(first['armed_high'] - first['armed_low']) * 1e3:.1f}")
    if worst is not None:
        print(f"interval_error_lsb = {abs(worst):.2f}")
    late_flags = sum(1 for good, kind, note, _ in verdicts if note == "flagged after arming")
    print(f"flagged_after_arming = {late_flags}")
    print(f"bad_cases = {bad}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
