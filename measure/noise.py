import numpy as np

EDGE_TOLERANCE = 1e-9


def integrate(f, density, f_low, f_high):
    """Rms noise from f_low to f_high of a density in V/sqrt(Hz).

    The power density is taken as a power law between neighbouring points,
    which is exact for white and 1/f noise on any frequency grid.
    """
    f = np.asarray(f, float)
    density = np.asarray(density, float)
    if not np.all(np.isfinite(density) & (density > 0)):
        raise ValueError("noise density must be positive and finite")
    if not np.all(np.diff(f) > 0) or not f[0] > 0:
        raise ValueError("frequencies must be positive and rising")

    # ngspice rounds its log grid, so an edge a hair outside the data is accepted
    if not (f[0] * (1 - EDGE_TOLERANCE) <= f_low < f_high <= f[-1] * (1 + EDGE_TOLERANCE)):
        raise ValueError(f"band {f_low:.4g} to {f_high:.4g} Hz is not inside the data "
                         f"from {f[0]:.4g} to {f[-1]:.4g} Hz")
    f_low = max(f_low, f[0])
    f_high = min(f_high, f[-1])

    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate(([f_low], f[inside], [f_high]))
    power = np.exp(np.interp(np.log(grid), np.log(f), 2 * np.log(density)))
    return float(np.sqrt(np.sum(_power_law_areas(grid, power))))


def dynamic_range_db(full_scale_rms, noise_rms):
    if not (np.isfinite(full_scale_rms) and full_scale_rms > 0):
        raise ValueError(f"full scale must be positive, got {full_scale_rms}")
    if not (np.isfinite(noise_rms) and noise_rms > 0):
        raise ValueError(f"noise must be positive, got {noise_rms}")
    return float(20 * np.log10(full_scale_rms / noise_rms))


def _power_law_areas(f, power):
    span = np.log(f[1:] / f[:-1])
    exponent = np.log(power[1:] / power[:-1]) / span + 1
    flat = exponent == 0
    integral = np.where(flat, span, np.expm1(exponent * span) / np.where(flat, 1, exponent))
    return power[:-1] * f[:-1] * integral
