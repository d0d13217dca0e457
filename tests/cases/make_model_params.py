#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_model_params.py  Writes the logic bench's model parameter files
# ------------------------------------------------------------------------------
"""Writes model_slow.params and model_typical.params next to this script.

The figures are chosen by hand to be plausible for the logic bench and are not
measured. The line gets a small fixed ripple over an even bin, so that the
encoder never sees a perfectly uniform line, and falling edges run slightly
slower than rising ones.
"""

import math
import os

TAPS = 72

# name: (bin, line entry, falling lag, ripple, cell jitter, comparator jitter,
#        comparator delay at walk_mv, run, stopped, hold, arming, latency, capture)
SETS = {
    "slow": dict(bin=51.4, entry=360.0, fall_lag=6.0, ripple=2.0, cell_jitter=0.078,
                 comparator_jitter=0.22, comparator=(1046.0, 1036.0, 1030.0),
                 run=535.0, stopped=339.0, hold=640.0, arming=197.0,
                 latency=668.0, capture=314.0),
    "typical": dict(bin=32.0, entry=233.0, fall_lag=4.0, ripple=1.2, cell_jitter=0.045,
                    comparator_jitter=0.15, comparator=(762.0, 757.0, 755.0),
                    run=343.0, stopped=205.0, hold=410.0, arming=156.0,
                    latency=434.0, capture=209.0),
}

HEADER = """\
# ------------------------------------------------------------------------------
# model_{name}.params  LUZEM core model, {name} figures for the logic bench
# ------------------------------------------------------------------------------
# Written by tests/cases/make_model_params.py. A hand-written set for the logic
# bench, not a measured one. The phase at which counter A changes, seen from the
# freeze (latency - line entry - stopped - capture + run), is {phase:.0f} ps, and a
# stop already at the latch when it is armed freezes the line {arming_freeze:.0f} ps
# after E0 reaches tap 0.
"""


def line(values):
    return " ".join(f"{value:.2f}" for value in values)


def text(name, figures):
    rise = [figures["entry"] + k * figures["bin"] + figures["ripple"] * math.sin(1.7 * k)
            for k in range(TAPS)]
    fall = [value + figures["fall_lag"] for value in rise]
    phase = (figures["latency"] - figures["entry"] - figures["stopped"] - figures["capture"]
             + figures["run"])
    arming_freeze = figures["latency"] + figures["arming"] + figures["run"] - figures["entry"]
    rows = [
        ("period_ps", "1000"),
        ("rise_ps", line(rise)),
        ("fall_ps", line(fall)),
        ("entry_stages", "4"),
        ("cell_jitter_ps", f"{figures['cell_jitter']}"),
        ("comparator_jitter_ps", f"{figures['comparator_jitter']}"),
        ("walk_mv", "150 250 400"),
        ("comparator_ps", " ".join(f"{value:.0f}" for value in figures["comparator"])),
        ("run_ps", f"{figures['run']:.0f}"),
        ("stopped_ps", f"{figures['stopped']:.0f}"),
        ("hold_ps", f"{figures['hold']:.0f}"),
        ("arming_ps", f"{figures['arming']:.0f}"),
        ("clear_ps", "200"),
        ("aperture_ps", "0"),
        ("latency_ps", f"{figures['latency']:.0f}"),
        ("capture_ps", f"{figures['capture']:.0f}"),
        ("seed", "1"),
    ]
    body = "\n".join(f"{key:<21} {value}" for key, value in rows)
    return HEADER.format(name=name, phase=phase, arming_freeze=arming_freeze) + "\n" + body + "\n"


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    for name, figures in SETS.items():
        with open(os.path.join(here, f"model_{name}.params"), "w") as handle:
            handle.write(text(name, figures))


if __name__ == "__main__":
    main()
