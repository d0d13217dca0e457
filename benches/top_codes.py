#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# top_codes.py  Whole-circuit codes to intervals and bad conversions
# ------------------------------------------------------------------------------
"""Reads the event record of the top bench and judges its conversions.

The deck writes the logic's RESULT, VALID, STOPPED and TAP vectors with
eprvcd into codes.vcd and declares the stop schedule as .param stop1..stopN
(offsets from E0). Each result is scaled as firmware would: the bin comes from
the line itself, as half the clock period over the mean distance between the
edges that the frozen TAP words hold, averaged over the run as firmware would
calibrate it. An edge found at tap k is read as k - 0.5 bins old, as the logic
reads FINE.
"""

import os
import re
import sys

PERIOD_NS = 1.0
TAP_COUNT = 72
TAP_SETTLE_NS = 2.0

# RESULT fields
OVERFLOW_BIT = 15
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

def read_schedule(deck):
    """Stop offsets from E0 in ns, from the deck's .param stop1..stopN."""
    stops = {}
    for line in deck.lower().splitlines():
        if not line.startswith(".param"):
            continue
        for index, number, unit in re.findall(r"\bstop(\d+)\s*=\s*([0-9.]+(?:e-?\d+)?)([fpnum]?)\b", line):
            stops[int(index)] = float(number) * (UNITS[unit] if unit else 1e9)
    if not stops:
        raise RecordError("no .param stopN in the deck")
    order = sorted(stops)
    if order != list(range(1, len(order) + 1)):
        raise RecordError(f"stop parameters are not stop1..stop{len(order)}")
    return [stops[k] for k in order]


def decode(result):
    return {
        "overflow": bool(result >> OVERFLOW_BIT & 1),
        "no_edge": bool(result >> NO_EDGE_BIT & 1),
        "coarse": result >> COARSE_SHIFT & COARSE_MASK,
        "fine": result & FINE_MASK,
    }


def judge(stops, results, bins):
    """Counts bad conversions: missing, flagged, or not rising with the stop.

    results[k] and bins[k] belong to the k-th conversion in time, stops[k] is
    its offset from E0. Intervals are walked in order of stop offset, and one
    that does not exceed every interval before it is bad.
    """
    intervals = []
    bad = 0
    for k, stop in enumerate(stops):
        if k >= len(results) or results[k] is None or bins[k] is None:
            bad += 1
            intervals.append(None)
            continue
        code = decode(results[k])
        if code["overflow"] or code["no_edge"]:
            bad += 1
            intervals.append(None)
            continue
        intervals.append((code["coarse"] - 1) * PERIOD_NS + (code["fine"] - 0.5) * bins[k])
    highest = None
    for k in sorted(range(len(stops)), key=lambda index: stops[index]):
        interval = intervals[k]
        if interval is None:
            continue
        if highest is not None and interval <= highest:
            bad += 1
        else:
            highest = interval
    good = [(stops[k], intervals[k]) for k in range(len(stops)) if intervals[k] is not None]
    spread = None
    if good:
        offsets = [interval - stop for stop, interval in good]
        spread = (max(offsets) - min(offsets)) * 1e3
    return bad, intervals, spread


def conversions(traces, stop_count):
    result_names = [f"dres{k}" for k in range(15, -1, -1)]
    tap_names = [f"dtap{k}" for k in range(TAP_COUNT - 1, -1, -1)]
    for name in ["dvalid", "dstopped"] + result_names + tap_names:
        if name not in traces:
            raise RecordError(f"no trace {name}")
    valid = rising_edges(traces["dvalid"])
    stopped = rising_edges(traces["dstopped"])
    results, bins = [], []
    for k in range(stop_count):
        results.append(word_at(traces, result_names, valid[k]) if k < len(valid) else None)
        if k >= len(stopped):
            bins.append(None)
            continue
        half = half_period_taps(tap_list(word_at(traces, tap_names, stopped[k] + TAP_SETTLE_NS)))
        bins.append(None if half is None else PERIOD_NS / 2 / half)
    return results, bins, len(valid)


def main(folder):
    try:
        with open(os.path.join(folder, "codes.vcd")) as handle:
            scale, traces = read_vcd(handle.read())
        with open(os.path.join(folder, "run.sp")) as handle:
            stops = read_schedule(handle.read())
        results, bins, count = conversions(traces, len(stops))
    except (OSError, RecordError, ValueError) as error:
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
    bad, intervals, spread = judge(stops, results, [mean_bin] * len(stops))
    for k, stop in enumerate(stops):
        shown = "missing" if intervals[k] is None else f"{intervals[k]:.4f} ns"
        code = "none" if results[k] is None else f"0x{results[k]:04x}"
        fields = "" if results[k] is None else \
            " (COARSE {coarse}, FINE {fine})".format(**decode(results[k]))
        print(f"conversion {k + 1}: stop {stop:.4f} ns, result {code}{fields}, interval {shown}")
    print(f"bin_from_line_ps = {mean_bin * 1e3:.2f}")
    print(f"bad_conversions = {bad}")
    if spread is not None:
        print(f"offset_spread_ps = {spread:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
