# ------------------------------------------------------------------------------
# synthetic.py  Known waveforms for the tests of measurement code
# ------------------------------------------------------------------------------

import numpy as np

PS = 1e-12


def square(time, rises, falls, ramp=20 * PS):
    """0 to 1 level with linear edges centred on the given times."""
    points = [(time[0], 0.0)]
    for edge, level in sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls]):
        points.append((edge - ramp / 2, 1.0 - level))
        points.append((edge + ramp / 2, level))
    points.append((time[-1], points[-1][1]))
    xs, ys = zip(*points)
    return np.interp(time, xs, ys)
