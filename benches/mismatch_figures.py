#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch_figures.py  edge count and DNL from the mismatch bench
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

STOPS = 1
RAIL_TAPS = 40

# Cells per RUN leaf, from the input end (cells 0 and 1 are lead dummies)
LEAF_CELLS = [9, 9, 9, 8, 8, 8, 8, 8, 8]


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a binary ngspice raw file of one real plot, by lower-case name."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()

    count = points = None
    names = []
    in_variables = False
    for line in header:
        if line.startswith("Flags:") and "real" not in line:
            raise MeasureError(f"{path} holds complex data")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())
    if count is None or points is None or len(names) != count or points < 2:
        raise MeasureError(f"{path} has a garbled header")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path} holds {len(body)} bytes, not {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def vector(vectors, name):
    if name not in vectors:
        raise MeasureError(f"vector {name} is missing")
    return vectors[name]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, value, level, rising):
    """Interpolated times where value passes level upwards (or downwards)."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = value[index], value[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def first_after(times, after):
    later = times[times > after]
    if len(later) == 0:
        raise MeasureError(f"no crossing after {after * 1e9:.3f} ns")
    return later[0]


def first_after_or(times, after, default):
    later = times[times > after]
    return later[0] if len(later) else default


def value_at(time, value, at):
    return float(np.interp(at, time, value))


# ------------------------------------------------------------------------------
# Running line
# ------------------------------------------------------------------------------

def tap_signal(vectors, tap):
    """Clock level at a tap as a differential: OUT_P - OUT_N on even taps."""
    cell = tap + 2
    positive = vector(vectors, f"v(xline.p{cell})")
    negative = vector(vectors, f"v(xline.n{cell})")
    return positive - negative if tap % 2 == 0 else negative - positive


def leaf_of_tap(tap):
    cell = tap + 2
    for leaf, last in enumerate(np.cumsum(LEAF_CELLS)):
        if cell < last:
            return leaf
    raise MeasureError(f"tap {tap} has no RUN leaf")


def bins_in_use(time, signals, freeze_offsets, start, rising, period):
    """Bins of one clock edge over one period of the line, from tap 0 onwards.

    Each crossing time is taken less the freeze time of its tap, so a RUN leaf
    that freezes late shortens the bin that ends on its first tap.
    """
    effective = [start - freeze_offsets[0]]
    crossing = start
    for tap in range(1, len(signals)):
        later = first_after(crossings(time, signals[tap], 0.0, rising), crossing)
        if later - crossing > period / 2:
            raise MeasureError(f"edge lost between taps {tap - 1} and {tap}")
        crossing = later
        effective.append(crossing - freeze_offsets[tap])
        if effective[-1] - effective[0] >= period:
            return np.diff(effective), crossing
    raise MeasureError("the saved taps hold less than one clock period")


def dnl(bins):
    if len(bins) < 2 or np.any(bins <= 0):
        raise MeasureError("bins are missing or not positive")
    return float(np.max(np.abs(bins / np.mean(bins) - 1.0)))


# ------------------------------------------------------------------------------
# Frozen words
# ------------------------------------------------------------------------------

def majority(bits):
    padded = np.concatenate(([bits[0]], bits, [bits[-1]]))
    votes = padded[:-2].astype(int) + padded[1:-1] + padded[2:]
    return votes >= 2


def edges(bits, level):
    """Edge k has taps k-2 and k-1 at level and taps k and k+1 at the other."""
    padded = np.concatenate(([bits[0], bits[0]], bits))
    found = np.zeros(len(bits), dtype=bool)
    for k in range(len(bits) - 1):
        found[k] = (padded[k] == level and padded[k + 1] == level
                    and padded[k + 2] != level and padded[k + 3] != level)
    return found


def edge_count(bits, half_period):
    """Rising-edge positions within half a period of the newest one."""
    rising = np.nonzero(edges(majority(np.asarray(bits, dtype=bool)), True))[0]
    if len(rising) == 0:
        return 0
    return int(np.sum(rising < rising[0] + half_period))


def worst_count(counts):
    """The count furthest from one, a larger count on a tie."""
    if len(counts) == 0:
        raise MeasureError("no edge counts")
    return max(counts, key=lambda count: (abs(count - 1), count))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(vectors, vdd):
    time = vector(vectors, "time")
    half = vdd / 2

    stops = crossings(time, vector(vectors, "v(stop)"), half, True)
    if len(stops) != STOPS:
        raise MeasureError(f"{len(stops)} stops found, {STOPS} expected")

    # freeze time of each leaf, from RUN falling and RUN_B rising
    leaves = len(LEAF_CELLS)
    freeze = np.zeros((STOPS, leaves))
    release = np.zeros(STOPS)
    for stop_index, stop in enumerate(stops):
        rises = []
        for leaf in range(leaves):
            run = vector(vectors, f"v(run{leaf})")
            run_b = vector(vectors, f"v(run_b{leaf})")
            fall = first_after(crossings(time, run, half, False), stop)
            rise_b = first_after(crossings(time, run_b, half, True), stop)
            freeze[stop_index, leaf] = (fall + rise_b) / 2
            rises.append(first_after_or(crossings(time, run, 0.1 * vdd, True), fall, time[-1]))
        hold = vector(vectors, "v(hold)")
        hold_high = first_after(crossings(time, hold, 0.9 * vdd, True), stop)
        hold_falls = crossings(time, hold, 0.9 * vdd, False)
        hold_low = first_after(hold_falls, hold_high) if np.any(hold_falls > hold_high) else np.inf
        release[stop_index] = min(min(rises), hold_low)
    # freeze offsets from the first stop, which follows a long clear as in use
    offsets = freeze[0] - stops[0]

    # running line before the first freeze
    signals = [tap_signal(vectors, tap) for tap in range(RAIL_TAPS)]
    tap0_rises = crossings(time, signals[0], 0.0, True)
    tap0_falls = crossings(time, signals[0], 0.0, False)
    if len(tap0_rises) < 3 or len(tap0_falls) < 2:
        raise MeasureError("too few clock edges at tap 0")
    period = tap0_rises[2] - tap0_rises[1]
    tap_offsets = np.array([offsets[leaf_of_tap(tap)] for tap in range(RAIL_TAPS)])

    # Bins come from the rail crossings of the running line and the freeze time
    # of each RUN leaf, so they hold the mismatch of the cells and of the tree.
    # They leave out the offset of each tap latch, which would move its bin by
    # offset over slope. The first edge into a settled line is skipped.
    results = {}
    for name, start, rising in (("rise", tap0_rises[1], True), ("fall", tap0_falls[1], False)):
        bins, last = bins_in_use(time, signals, tap_offsets, start, rising, period)
        if last > np.min(freeze):
            raise MeasureError(f"{name} edge reaches tap {len(bins)} after the first freeze")
        results[name] = bins

    mean_bin = float(np.mean(results["rise"]))
    half_period = int(round(period / 2 / mean_bin))

    # frozen words, read before the line runs again or HOLD falls
    counts, unresolved, codes = [], [], []
    for stop_index in range(STOPS):
        read = release[stop_index] - 10e-12
        if read <= np.max(freeze[stop_index]):
            raise MeasureError(f"stop {stop_index}: released before it froze")
        levels = np.array([value_at(time, vector(vectors, f"v(tap{tap})"), read)
                           for tap in range(72)])
        bits = levels > half
        counts.append(edge_count(bits, half_period))
        unresolved.append(int(np.sum((levels > 0.1 * vdd) & (levels < 0.9 * vdd))))
        rising = np.nonzero(edges(majority(bits), True))[0]
        codes.append(int(rising[0]) if len(rising) else -1)

    return {
        "edges": worst_count(counts),
        "dnl_lsb": max(dnl(results["rise"]), dnl(results["fall"])),
        "dnl_rise_lsb": dnl(results["rise"]),
        "dnl_fall_lsb": dnl(results["fall"]),
        "bin_ps": mean_bin * 1e12,
        "bins_in_use": len(results["rise"]),
        "freeze_skew_ps": float(np.ptp(offsets)) * 1e12,
        "unresolved_taps": max(unresolved),
        "codes": codes,
        "counts": counts,
    }


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    raw = os.path.join(folder, "mismatch.raw")
    try:
        vectors = read_raw(raw)
        # Removed once read: sixteen samples of waveforms would take the build past
        # the size that the sign-off copies whole for its fault checks.
        os.remove(raw)
        result = figures(vectors, vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("newest rising edge per stop: " + " ".join(str(code) for code in result["codes"]))
    print("edge positions per stop: " + " ".join(str(count) for count in result["counts"]))
    for name in ("edges", "dnl_lsb", "dnl_rise_lsb", "dnl_fall_lsb", "bin_ps", "bins_in_use",
                 "freeze_skew_ps", "unresolved_taps"):
        value = result[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
