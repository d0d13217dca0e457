# ------------------------------------------------------------------------------
# figures.py  precision, agreement and code density of model records
# ------------------------------------------------------------------------------

import numpy as np


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def decode(word):
    """RESULT as flags (OVERFLOW, NEAR_START, NO_EDGE), COARSE and FINE."""
    return {
        "overflow": (word >> 15) & 1,
        "near_start": (word >> 14) & 1,
        "no_edge": (word >> 13) & 1,
        "coarse": (word >> 7) & 0x3F,
        "fine": word & 0x7F,
    }


def read_results(path, count):
    """Lines of offset_ps, amplitude_mv and RESULT in hex, one a stop."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                fields = line.split()
                if len(fields) != 3:
                    raise RecordError(f"{path} line {number} is not 'offset amplitude result'")
                try:
                    rows.append((float(fields[0]), float(fields[1]), int(fields[2], 16)))
                except ValueError:
                    raise RecordError(f"{path} line {number} does not parse: {line.strip()}")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    if len(rows) != count:
        raise RecordError(f"{path} holds {len(rows)} results, {count} stops were sent")
    return rows


def flagged(word):
    fields = decode(word)
    return fields["overflow"] or fields["near_start"] or fields["no_edge"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def precision(rows, period_ps):
    """RMS single-shot error after the calibration that firmware would make.

    The interval is (COARSE - 1) T + FINE t_bin - offset. t_bin comes from the
    code density of FINE over the record (the period over the number of whole
    codes that it holds) and the offset from the mean error, as from one known
    delay. What is left is the precision.
    """
    if len(rows) < 1000:
        raise RecordError("a precision record needs at least 1000 stops")
    bad = [row for row in rows if flagged(row[2])]
    if bad:
        raise RecordError(f"{len(bad)} of {len(rows)} stops came out flagged, first at {bad[0][0]} ps")
    offset = np.array([row[0] for row in rows])
    coarse = np.array([decode(row[2])["coarse"] for row in rows], dtype=float)
    fine = np.array([decode(row[2])["fine"] for row in rows], dtype=float)
    counts = np.array([np.sum(fine == code) for code in np.arange(fine.min(), fine.max() + 1)])
    inner = counts[1:-1]
    if len(inner) < 4 or np.any(inner == 0):
        raise RecordError("the record does not fill the codes of one period")
    bin_ps = period_ps * np.mean(inner) / len(rows)
    error = offset - ((coarse - 1) * period_ps + fine * bin_ps)
    return float(np.std(error)), float(bin_ps)


def code_density(rows):
    """DNL and INL of FINE from a record of stops at uniformly random phases.

    The lowest and highest codes are left out, since the period boundary cuts
    them short.
    """
    fine = np.array([decode(row[2])["fine"] for row in rows if not flagged(row[2])])
    if len(fine) < 1000:
        raise RecordError("a code-density record needs at least 1000 unflagged stops")
    codes = np.arange(fine.min(), fine.max() + 1)
    counts = np.array([np.sum(fine == code) for code in codes], dtype=float)[1:-1]
    if len(counts) < 4:
        raise RecordError("too few codes in the record")
    if np.any(counts == 0):
        raise RecordError("a code inside the range was never hit")
    dnl = counts / np.mean(counts) - 1.0
    inl = np.cumsum(dnl)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), dnl


def code_distance(model, transistor, taps_per_period):
    """Model code less transistor code in LSB, a code being (COARSE - 1)
    periods of taps plus FINE."""
    a, b = decode(model), decode(transistor)
    code_a = (a["coarse"] - 1) * taps_per_period + a["fine"]
    code_b = (b["coarse"] - 1) * taps_per_period + b["fine"]
    return float(code_a - code_b)


def agreement(model_rows, transistor_rows, taps_per_period):
    """Largest code distance in LSB between two records of the same stops.

    Flags must agree.
    """
    if len(model_rows) != len(transistor_rows) or not model_rows:
        raise RecordError("the two records differ in length or are empty")
    worst = 0.0
    for model, transistor in zip(model_rows, transistor_rows):
        if abs(model[0] - transistor[0]) > 1e-6:
            raise RecordError("the two records hold different stops")
        a, b = decode(model[2]), decode(transistor[2])
        for flag in ("overflow", "near_start", "no_edge"):
            if a[flag] != b[flag]:
                raise RecordError(f"{flag} differs at the stop {model[0]} ps")
        worst = max(worst, abs(code_distance(model[2], transistor[2], taps_per_period)))
    return float(worst)
