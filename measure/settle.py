import numpy as np

TAIL = 0.02
RISE = 1 - np.exp(-1)


def final_value(t, y):
    """Mean of y over the last 2% of the record."""
    t = np.asarray(t, float)
    tail = t >= t[-1] - TAIL * (t[-1] - t[0])
    return float(np.mean(np.asarray(y, float)[tail]))


def settling_time(t, y, t_edge, band, final=None):
    """Time from t_edge until y stays within +-band of final."""
    t, y = _record(t, y, t_edge)
    if not band > 0:
        raise ValueError(f"band must be positive, got {band}")
    if final is None:
        final = final_value(t, y)

    after = np.flatnonzero(t >= t_edge)
    outside = after[np.abs(y[after] - final) > band]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise ValueError(f"y never settles within {band:.4g} of {final:.4g} "
                         f"by the end of the record at {t[-1]:.4g} s")

    # band exit lies between the last sample outside and the next one
    edge = final + np.copysign(band, y[last] - final)
    fraction = (y[last] - edge) / (y[last] - y[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t_edge)


def step_settling_time(t, y, t_edge, step, band):
    """Settling time of a step of the given signed size at t_edge into +-band of final, and
    the step's measured size, from the last sample before the edge to the final value. A
    step more than 10 % from the given size fails."""
    t, y = _record(t, y, t_edge)
    before = y[max(np.searchsorted(t, t_edge) - 1, 0)]
    size = final_value(t, y) - before
    if abs(size - step) > 0.1 * abs(step):
        raise ValueError(f"the step is {size:.3f} V, not {step:.3f} V")
    return settling_time(t, y, t_edge, band), size

def time_constant(t, y, t_start, final=None):
    """Time from t_start until y has covered 1 - 1/e of its way to final."""
    t, y = _record(t, y, t_start)
    if final is None:
        final = final_value(t, y)
    start = np.interp(t_start, t, y)
    if final == start:
        raise ValueError(f"y has no step after {t_start:.4g} s")

    progress = (y - start) / (final - start)
    after = np.flatnonzero(t > t_start)
    reached = after[progress[after] >= RISE]
    if reached.size == 0:
        raise ValueError(f"y never covers 63.2% of its way from {start:.4g} to {final:.4g}")

    index = reached[0]
    if index == after[0]:
        previous_time, previous_progress = t_start, 0.0
    else:
        previous_time, previous_progress = t[index - 1], progress[index - 1]
    fraction = (RISE - previous_progress) / (progress[index] - previous_progress)
    return float(previous_time + fraction * (t[index] - previous_time) - t_start)


def _record(t, y, instant):
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not t[0] <= instant <= t[-1]:
        raise ValueError(f"instant {instant:.4g} s is outside the record "
                         f"from {t[0]:.4g} to {t[-1]:.4g} s")
    return t, y
