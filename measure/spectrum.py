import numpy as np
from scipy.interpolate import CubicSpline

SAMPLES_PER_PERIOD = 256


def resample(t, y, f0, periods, samples=SAMPLES_PER_PERIOD):
    """Sample y uniformly over its last whole periods, with samples points a period."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if periods < 1 or periods != int(periods):
        raise ValueError(f"periods must be a whole number, got {periods}")
    periods = int(periods)
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        raise ValueError(f"record of {t[-1] - t[0]:.4g} s is shorter than "
                         f"{periods} periods of {f0:.4g} Hz")

    # ngspice can repeat a time point at a breakpoint, which the spline refuses
    first = max(np.searchsorted(t, start) - 4, 0)
    times, unique = np.unique(t[first:], return_index=True)
    spline = CubicSpline(times, y[first:][unique])

    count = periods * samples
    return spline(start + span * np.arange(count) / count)


def _bins(t, y, f0, periods, samples):
    uniform = resample(t, y, f0, periods, samples)
    return 2 * np.fft.rfft(uniform) / uniform.size


def harmonics(t, y, f0, periods, count=9, samples=SAMPLES_PER_PERIOD):
    """Amplitudes of the fundamental and harmonics 2..count, fundamental first."""
    if not 1 <= count < samples // 2:
        raise ValueError(f"count must be from 1 to {samples // 2 - 1}, got {count}")
    spectrum = _bins(t, y, f0, periods, samples)
    return np.abs(spectrum[int(periods) * np.arange(1, count + 1)])


def thd_db(t, y, f0, periods, count=9, samples=SAMPLES_PER_PERIOD):
    if count < 2:
        raise ValueError("thd needs at least the second harmonic")
    amplitudes = harmonics(t, y, f0, periods, count, samples)
    return 10 * np.log10(np.sum(amplitudes[1:] ** 2) / _fundamental(amplitudes) ** 2)


def hd_db(t, y, f0, periods, order, samples=SAMPLES_PER_PERIOD):
    """Level of one harmonic relative to the fundamental."""
    if order < 2:
        raise ValueError(f"harmonic order must be 2 or more, got {order}")
    amplitudes = harmonics(t, y, f0, periods, order, samples)
    return 20 * np.log10(amplitudes[order - 1] / _fundamental(amplitudes))


def hd2_db(t, y, f0, periods, samples=SAMPLES_PER_PERIOD):
    return hd_db(t, y, f0, periods, 2, samples)


def hd3_db(t, y, f0, periods, samples=SAMPLES_PER_PERIOD):
    return hd_db(t, y, f0, periods, 3, samples)


def gain_at(t, x, y, f0, periods, samples=SAMPLES_PER_PERIOD):
    """Complex ratio Y/X at f0, so an inverting unity stage reads about -1+0j."""
    index = int(periods)
    source = _bins(t, x, f0, periods, samples)[index]
    if source == 0:
        raise ValueError(f"input has no component at {f0:.4g} Hz")
    return complex(_bins(t, y, f0, periods, samples)[index] / source)


def _fundamental(amplitudes):
    if not amplitudes[0] > 0:
        raise ValueError("signal has no fundamental")
    return amplitudes[0]
