#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# top_codes.py  Whole-circuit codes to intervals and bad conversions
# ------------------------------------------------------------------------------
"""Reads the event record of the top bench and judges its conversions.

The deck writes the logic's clock, RESULT, VALID, STOPPED and TAP vectors with
eprvcd into codes.vcd and its other input pins into pins.vcd, and its log holds
the schedule (E0 and stop offset of each conversion, and whether the stop falls
in the arming window), delta_0, the capture setup time and the end of the
record. The results are those of the logic replayed from its pins past the end
of the record (logic_replay.py), checked against the record where both exist. Each result is scaled as firmware would: the bin comes
from the line itself, as half the clock period over the mean distance between
the edges that the frozen TAP words hold, averaged over the run. An edge found
at tap k is read as k - 0.5 bins old, as the logic reads FINE.
"""

import os
import re
import sys

import logic_replay

PERIOD_NS = 1.0
TAP_COUNT = 72
TAP_SETTLE_NS = 2.0
LINE_LIMIT_LSB = 1.5
HOLD_NS = 0.0

# RESULT fields
OVERFLOW_BIT = 15
NEAR_START_BIT = 14
NO_EDGE_BIT = 13
COARSE_SHIFT = 7
COARSE_MASK = 0x3F
FINE_MASK = 0x7F

UNITS = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6}


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# VCD reader
# ------------------------------------------------------------------------------

def read_vcd(text):
    """Returns (timescale in ns, {name: [(time, value), ...]}) for one-bit vars."""
    scale = None
    codes = {}
    changes = {}
    time = None
    in_header = True
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if in_header:
            if line.startswith("$timescale"):
                match = re.match(r"\$timescale\s+(\d+)\s*(fs|ps|ns)\s+\$end", line)
                if not match:
                    raise RecordError(f"line {number}: unread timescale {line!r}")
                scale = int(match.group(1)) * {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}[match.group(2)]
            elif line.startswith("$var"):
                parts = line.split()
                if len(parts) != 6 or parts[2] != "1" or parts[5] != "$end":
                    raise RecordError(f"line {number}: unread variable {line!r}")
                codes[parts[3]] = parts[4]
                changes[parts[4]] = []
            elif line.startswith("$enddefinitions"):
                in_header = False
            continue
        if line.startswith("$"):
            continue
        if line.startswith("#"):
            if not line[1:].isdigit():
                raise RecordError(f"line {number}: unread time {line!r}")
            time = int(line[1:])
            continue
        value, code = line[0], line[1:]
        if value not in "01xz" or code not in codes:
            raise RecordError(f"line {number}: unread change {line!r}")
        changes[codes[code]].append((0 if time is None else time, value))
    if scale is None:
        raise RecordError("no timescale")
    if in_header:
        raise RecordError("no end of definitions")
    return scale, {name: [(t * scale, v) for t, v in changes[name]]
                   for name in changes}


def value_at(trace, time):
    """Last value of a trace at or before time; 'x' before its first change."""
    value = "x"
    for when, level in trace:
        if when > time:
            break
        value = level
    return value


def rising_edges(trace):
    """Times where a trace goes from a known 0 to 1, unknown states between."""
    edges = []
    known = None
    for when, level in trace:
        if level == "1" and known == "0":
            edges.append(when)
        if level in "01":
            known = level
    return edges


def word_at(traces, names, time):
    bits = [value_at(traces[name], time) for name in names]
    if any(bit not in "01" for bit in bits):
        raise RecordError(f"unknown bit in {names[0]}.. at {time:.3f} ns")
    return int("".join(bits), 2)


# ------------------------------------------------------------------------------
# Line edges
# ------------------------------------------------------------------------------

def tap_list(word):
    return [(word >> k) & 1 for k in range(TAP_COUNT)]


def half_period_taps(taps):
    """Mean taps per half period over every edge that the word holds.

    Lone bubbles are voted out by a three-tap majority first. With fewer than
    two edges there is no figure.
    """
    clean = taps[:1] + [1 if taps[k - 1] + taps[k] + taps[k + 1] >= 2 else 0
                        for k in range(1, len(taps) - 1)] + taps[-1:]
    edges = [k for k in range(1, len(clean)) if clean[k] != clean[k - 1]]
    if len(edges) < 2:
        return None
    return (edges[-1] - edges[0]) / (len(edges) - 1)


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

def read_log(log):
    """Schedule and constants from the deck's log.

    Returns (stops, arming, delta_0 in periods, setup in ns, judge_until in ns,
    record_end in ns, captures in ns, e0 in ns): stops[k] is the offset of
    conversion k + 1 from its E0 in ns, arming[k] is True for a stop that
    reaches the stop latch in its arming window, records after judge_until are
    not judged, the transistor run ends at record_end, captures[k] is the
    analog STOPPED edge of conversion k + 1 plus the capture clock tree's
    delay, and e0[k] is the E0 of conversion k + 1.
    """
    rows = {}
    stopped = {}
    delta = setup = until = end = capture = None
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "schedule":
            if len(words) != 8 or words[2] != "e0" or words[4] != "offset" or words[6] != "arming_window":
                raise RecordError(f"unread schedule line {line!r}")
            rows[int(float(words[1]))] = (float(words[5]) * 1e9, float(words[7]) != 0,
                                          float(words[3]) * 1e9)
        elif words[0] == "delta_0" and len(words) == 2:
            delta = float(words[1]) / 64
        elif words[0] == "setup_ps" and len(words) == 2:
            setup = float(words[1]) * 1e-3
        elif words[0] == "judge_until" and len(words) == 2:
            until = float(words[1]) * 1e9
        elif words[0] == "record_end" and len(words) == 2:
            end = float(words[1]) * 1e9
        elif words[0] == "capture_ps" and len(words) == 2:
            capture = float(words[1]) * 1e-3
        elif words[0] == "conversion" and len(words) >= 8 and words[2] == "e0":
            if words[4] != "enable" or words[6] != "stopped":
                raise RecordError(f"unread conversion line {line!r}")
            stopped[int(float(words[1]))] = float(words[7]) * 1e9
    if not rows:
        raise RecordError("no schedule in the log")
    if sorted(rows) != list(range(1, len(rows) + 1)):
        raise RecordError("schedule rows are not 1..N")
    if delta is None or setup is None or until is None or end is None or capture is None:
        raise RecordError("no delta_0, setup_ps, judge_until, record_end or capture_ps in the log")
    if sorted(stopped) != sorted(rows):
        raise RecordError("the log has no STOPPED edge for every scheduled conversion")
    return ([rows[k][0] for k in sorted(rows)], [rows[k][1] for k in sorted(rows)], delta, setup,
            until, end, [stopped[k] + capture for k in sorted(rows)], [rows[k][2] for k in sorted(rows)])


def decode(result):
    return {
        "overflow": bool(result >> OVERFLOW_BIT & 1),
        "near_start": bool(result >> NEAR_START_BIT & 1),
        "no_edge": bool(result >> NO_EDGE_BIT & 1),
        "coarse": result >> COARSE_SHIFT & COARSE_MASK,
        "fine": result & FINE_MASK,
    }


def interval_of(result, bin_ns, period_ns=PERIOD_NS):
    code = decode(result)
    return (code["coarse"] - 1) * period_ns + (code["fine"] - 0.5) * bin_ns


def line_distances(points):
    """Distance of each (stop, interval) from a slope-one line through the others."""
    distances = []
    for k, (stop, interval) in enumerate(points):
        others = [b - a for j, (a, b) in enumerate(points) if j != k]
        if not others:
            raise RecordError("a line needs two conversions")
        offset = sum(others) / len(others)
        distances.append(abs(interval - stop - offset))
    return distances


def judge(stops, results, bins, arming=None):
    """Counts bad conversions and the largest distance from a line of slope one.

    results[k] and bins[k] belong to the k-th conversion in time, stops[k] is
    its offset from E0. A stop outside the arming window is bad when its result
    is missing or flagged, when its interval is below that of an earlier stop,
    when it equals that of a stop one bin or more earlier (two stops less than
    a bin apart may share a code), or when it lies more than 1.5 LSB from a
    line of slope one through the other such stops. A stop in the arming
    window may instead come out flagged NEAR_START, and is bad only when
    missing, otherwise flagged, or unflagged and off that line by more than
    1.5 LSB.
    """
    arming = arming or [False] * len(stops)
    bin_ns = None
    known = [value for value in bins if value is not None]
    if known:
        bin_ns = sum(known) / len(known)
    intervals = [None] * len(stops)
    bad = 0
    for k in range(len(stops)):
        if k >= len(results) or results[k] is None or bins[k] is None:
            bad += 1
            continue
        code = decode(results[k])
        if code["overflow"] or code["no_edge"] or (code["near_start"] and not arming[k]):
            bad += 1
            continue
        if code["near_start"]:
            continue
        intervals[k] = interval_of(results[k], bins[k])
    window = [k for k in range(len(stops)) if intervals[k] is not None and not arming[k]]
    highest = None
    highest_stop = None
    for k in sorted(window, key=lambda index: stops[index]):
        if highest is None or intervals[k] > highest:
            highest, highest_stop = intervals[k], stops[k]
        elif intervals[k] < highest or stops[k] - highest_stop >= bin_ns:
            bad += 1
    worst = None
    if len(window) >= 2:
        distances = line_distances([(stops[k], intervals[k]) for k in window])
        worst = max(distances) / bin_ns
        offset = sum(intervals[k] - stops[k] for k in window) / len(window)
        for k in range(len(stops)):
            if arming[k] and intervals[k] is not None:
                if abs(intervals[k] - stops[k] - offset) / bin_ns > LINE_LIMIT_LSB:
                    bad += 1
    return bad, intervals, worst


def newest_rising(taps):
    """Tap index of the newest rising edge (first 1 to 0 from tap 0), one bubble voted out."""
    clean = taps[:1] + [1 if taps[k - 1] + taps[k] + taps[k + 1] >= 2 else 0
                        for k in range(1, len(taps) - 1)] + taps[-1:]
    for k in range(1, len(clean)):
        if clean[k - 1] == 1 and clean[k] == 0:
            return k
    return None


def margin(capture, changes, setup):
    """Margin of a capture to the counter changes around it, less setup or hold.

    Returns (margin in ns, 'setup' or 'hold'), the smaller side.
    """
    before = [when for when in changes if when <= capture]
    after = [when for when in changes if when > capture]
    if not before or not after:
        raise RecordError(f"no counter change on both sides of the capture at {capture:.3f} ns")
    setup_side = capture - before[-1] - setup
    hold_side = after[0] - capture - HOLD_NS
    return (setup_side, "setup") if setup_side <= hold_side else (hold_side, "hold")


def counter_choice(rise_tap, bin_ns, delta):
    """'A' where the freeze lies between delta_0 + T/4 and delta_0 + 3T/4 after a rising edge."""
    since = ((rise_tap - 0.5) * bin_ns - delta * PERIOD_NS) % PERIOD_NS
    return "A" if PERIOD_NS / 4 <= since <= 3 * PERIOD_NS / 4 else "B"


def recorded_words(traces):
    """(time, RESULT) at each rising VALID of the record."""
    result_names = [f"dres{k}" for k in range(15, -1, -1)]
    for name in ["dvalid"] + result_names:
        if name not in traces:
            raise RecordError(f"no trace {name}")
    return [(when, word_at(traces, result_names, when)) for when in rising_edges(traces["dvalid"])]


def conversions(traces, stop_count, until=float("inf"), words=None, since=0.0):
    """Results, bins, result count, capture times and TAP words of each stop.

    words holds (time, RESULT) of each rising VALID, from the record where not
    given. STOPPED edges before since (the bench's probe stop before its first
    conversion) are no conversions.
    """
    tap_names = [f"dtap{k}" for k in range(TAP_COUNT - 1, -1, -1)]
    for name in ["dstopped"] + tap_names:
        if name not in traces:
            raise RecordError(f"no trace {name}")
    if words is None:
        words = recorded_words(traces)
    valid = [(when, result) for when, result in words if when < until]
    stopped = [when for when in rising_edges(traces["dstopped"]) if since <= when < until][:stop_count]
    results, bins, words = [], [], []
    for k in range(stop_count):
        results.append(valid[k][1] if k < len(valid) else None)
        if k >= len(stopped):
            bins.append(None)
            words.append(None)
            continue
        taps = tap_list(word_at(traces, tap_names, stopped[k] + TAP_SETTLE_NS))
        half = half_period_taps(taps)
        bins.append(None if half is None else PERIOD_NS / 2 / half)
        words.append(taps)
    return results, bins, len(valid), stopped, words


def main(folder):
    try:
        with open(os.path.join(folder, "codes.vcd")) as handle:
            scale, traces = read_vcd(handle.read())
        with open(os.path.join(folder, "pins.vcd")) as handle:
            traces.update(read_vcd(handle.read())[1])
        with open(os.path.join(folder, "run.log")) as handle:
            stops, arming, delta, setup, until, end, captures, e0 = read_log(handle.read())
        if "dclk" not in traces or "denable" not in traces:
            raise RecordError("no trace dclk or denable")
        replayed = logic_replay.results(folder, traces, recorded_words(traces),
                                        rising_edges(traces["denable"]), end, until)
        results, bins, count, _, words = conversions(traces, len(stops), until, replayed, min(e0))
    except (OSError, RecordError, ValueError, logic_replay.ReplayError) as error:
        print(f"top_codes: {error}", file=sys.stderr)
        return 1
    if count > len(stops):
        print(f"top_codes: {count} results for {len(stops)} stops", file=sys.stderr)
        return 1
    known = [value for value in bins if value is not None]
    if not known:
        print("top_codes: no TAP word holds two edges", file=sys.stderr)
        return 1
    mean_bin = sum(known) / len(known)
    try:
        bad, intervals, worst = judge(stops, results, [mean_bin if value is not None else None
                                                       for value in bins], arming)
    except RecordError as error:
        print(f"top_codes: {error}", file=sys.stderr)
        return 1
    judged = [k for k in range(len(stops)) if intervals[k] is not None and not arming[k]]
    offset = sum(intervals[k] - stops[k] for k in judged) / len(judged) if judged else None
    if offset is not None:
        print(f"fixed offset {offset:.4f} ns: mean of interval less stop over the judged conversions")
    clock = traces["dclk"]
    rises = [when for when in rising_edges(clock)]
    falls = [when for when, level in clock if level == "0"]
    margins = []
    for k, stop in enumerate(stops):
        shown = "missing" if intervals[k] is None else f"{intervals[k]:.4f} ns"
        if intervals[k] is not None and offset is not None:
            shown += f" (less the offset {intervals[k] - offset:.4f} ns)"
        code = "none" if results[k] is None else f"0x{results[k]:04x}"
        fields = "" if results[k] is None else \
            " (NEAR_START {near_start:d}, COARSE {coarse}, FINE {fine})".format(**decode(results[k]))
        kind = "arming window" if arming[k] else "window edge"
        note = ""
        if words[k] is not None and k < len(captures):
            rise_tap = newest_rising(words[k])
            if rise_tap is not None:
                choice = counter_choice(rise_tap, mean_bin, delta)
                try:
                    value, side = margin(captures[k], rises if choice == "A" else falls, setup)
                except RecordError as error:
                    print(f"top_codes: {error}", file=sys.stderr)
                    return 1
                note = f", counter {choice}, margin {value * 1e3:.0f} ps past {side}"
                if not arming[k]:
                    margins.append(value)
        print(f"conversion {k + 1}: stop {stop:.4f} ns ({kind}), result {code}{fields}, "
              f"interval {shown}{note}")
    print(f"bin_from_line_ps = {mean_bin * 1e3:.2f}")
    print(f"bad_conversions = {bad}")
    if worst is None:
        print("top_codes: fewer than two good conversions, so no line figure", file=sys.stderr)
        return 1
    print(f"line_distance_lsb = {worst:.2f}")
    if margins:
        print(f"capture_margin_ps = {min(margins) * 1e3:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
