import numpy as np
from scipy.optimize import least_squares

NONLINEAR_ORDER = 5


def miller_admittance(s, cc, rz, cgd):
    """Admittance from o1 to the output: cc behind rz, with the driver's cgd beside it."""
    return s * cc / (1 + s * rz * cc) + s * cgd


def _solve(residual, start, bounds):
    return least_squares(residual, start, bounds=bounds, x_scale="jac",
                         xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)


def _relative(error, scale):
    scaled = error / np.abs(scale)
    return np.concatenate([scaled.real, scaled.imag])


def fit_second_stage(f, halves):
    """Second stage and Miller network from the half-circuit output node.

    Each half (differential and common mode) gives u, vo and the current out of the
    amplifier into its load: current = -gm2 u - (go2 + s co) vo + Y (u - vo). One load
    alone leaves gm2, go2 and the capacitances free to trade against each other, and the
    two halves see different loads.
    """
    s = 2j * np.pi * np.asarray(f)
    scale = np.array([1e-3, 1e-6, 1e-15, 1e-12, 1e3, 1e-15])

    def residual(p):
        gm2, go2, co, cc, rz, cgd = p * scale
        parts = []
        for u, vo, current in halves:
            model = -gm2 * u - (go2 + s * co) * vo + miller_admittance(s, cc, rz, cgd) * (u - vo)
            parts.append(_relative(current - model, current))
        return np.concatenate(parts)

    fit = _solve(residual, [1.5, 10, 10, 2, 1, 30],
                 ([1e-3, 0, 0, 1e-3, 1e-3, 0], [100, 1e3, 1e4, 100, 100, 1e4]))
    gm2, go2, co, cc, rz, cgd = fit.x * scale
    return dict(gm2=gm2, go2=go2, co=co, cc=cc, rz=rz, cgd=cgd), _rms(fit.fun)


def fit_first_stage(f, vid, u, vo, stage):
    """First stage from the half-circuit o1 node, with the second stage's Miller network known.

    -gm1 vid / 2 / (1 + s / wf) = u (g1 + s c1) + Y (u - vo)
    """
    s = 2j * np.pi * np.asarray(f)
    load = miller_admittance(s, stage["cc"], stage["rz"], stage["cgd"]) * (u - vo)
    scale = np.array([1e-3, 1e-9, 1e-15, 1e6])

    def residual(p):
        gm1, g1, c1, fold_hz = p * scale
        drive = -gm1 * vid / 2 / (1 + s / (2 * np.pi * fold_hz))
        return _relative(drive - u * (g1 + s * c1) - load, drive)

    fit = _solve(residual, [0.7, 300, 100, 300],
                 ([1e-3, 0, 0, 1], [100, 1e6, 1e5, 1e5]))
    gm1, g1, c1, fold_hz = fit.x * scale
    return dict(gm1=gm1, g1=g1, c1=c1, fold_hz=fold_hz), _rms(fit.fun)


def fit_common_mode(f, error, u, vo, stages):
    """Common-mode loop as gmc / (1 + s / wc), from the current that the error amplifier
    must put into each o1 node for the measured common-mode voltages."""
    s = 2j * np.pi * np.asarray(f)
    p = stages
    injected = u * (p["g1"] + s * p["c1"]) + miller_admittance(s, p["cc"], p["rz"], p["cgd"]) * (u - vo)
    ratio = injected / error
    scale = np.array([1e-6, 1e6])

    def residual(x):
        gmc, cm_hz = x * scale
        return _relative(ratio - gmc / (1 + s / (2 * np.pi * cm_hz)), ratio)

    fit = _solve(residual, [100, 10], ([1e-3, 1e-3], [1e5, 1e4]))
    gmc, cm_hz = fit.x * scale
    return dict(gmc=gmc, cm_hz=cm_hz), _rms(fit.fun)


def fit_nonlinearity(u, vo, current, go2, vocm, order=NONLINEAR_ORDER):
    """Second-stage current against its gate voltage along the real load line.

    gm2 (u + a2 u^2 + ... ) = -current - go2 (vo - vocm), from both sides of a dc sweep.
    """
    u = np.asarray(u, float)
    if u.size < 3 * order or np.ptp(u) <= 0:
        raise ValueError("too few distinct points for the second-stage polynomial")
    target = -np.asarray(current, float) - go2 * (np.asarray(vo, float) - vocm)
    coefficients = np.polynomial.polynomial.polyfit(u, target, order)
    gm2 = coefficients[1]
    if not gm2 > 0:
        raise ValueError(f"second-stage transconductance is {gm2:.3g} S")
    fitted = np.polynomial.polynomial.polyval(u, coefficients)
    terms = {f"a{k}": coefficients[k] / gm2 for k in range(2, order + 1)}
    return dict(gm2=gm2, **terms), float(np.max(np.abs(target - fitted)) / np.ptp(target))


def fit_noise(f, total, network, unit_gain_power):
    """Input-referred white and flicker noise (V^2/Hz) from output densities (V/sqrt(Hz)).

    total is the transistors' output noise, network the model's with its own noise off,
    unit_gain_power the output power for 1 V^2/Hz of input noise.
    """
    f = np.asarray(f, float)
    excess = (np.asarray(total) ** 2 - np.asarray(network) ** 2) / np.asarray(unit_gain_power)
    if np.any(~np.isfinite(excess)) or np.any(excess <= 0):
        raise ValueError("the amplifier's own noise is not above the network's at every frequency")
    basis = np.column_stack([np.ones_like(f), 1 / f]) / excess[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if white <= 0 or flicker < 0:
        raise ValueError(f"noise fit gave white {white:.3g}, flicker {flicker:.3g}")
    return dict(noise_white=white, noise_flicker=flicker), _rms(np.log(excess / (white + flicker / f)))


def slew_rate(t, y, t_from, low=0.2, high=0.8):
    """Mean slope between 20 % and 80 % of a step that starts at t_from, in V/s."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    window = t >= t_from
    if np.count_nonzero(window) < 3:
        raise ValueError("no record after the step")
    t, y = t[window], y[window]
    start, final = y[0], y[-1]
    size = final - start
    if size == 0:
        raise ValueError("the output did not step")
    progress = (y - start) / size
    times = []
    for level in (low, high):
        k = np.flatnonzero(progress >= level)
        if k.size == 0 or k[0] == 0:
            raise ValueError(f"the output never passes {level:.0%} of its step")
        k = k[0]
        times.append(t[k - 1] + (level - progress[k - 1]) * (t[k] - t[k - 1]) / (progress[k] - progress[k - 1]))
    return float((high - low) * abs(size) / (times[1] - times[0]))


def _rms(values):
    return float(np.sqrt(np.mean(np.square(values))))
