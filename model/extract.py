import numpy as np
from scipy.optimize import least_squares

NONLINEAR_ORDER = 5
# as `SOFT and `FLOOR in rolda_ota.va
SOFT = 0.05
FLOOR = 1e-6


def miller_admittance(s, cc, rz, cgd):
    """Admittance from o1 to the output: cc behind rz, with the driver's cgd beside it."""
    return s * cc / (1 + s * rz * cc) + s * cgd


def _solve(residual, start, bounds):
    return least_squares(residual, start, bounds=bounds, x_scale="jac",
                         xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=2000)


def _relative(error, scale):
    scaled = error / np.abs(scale)
    return np.concatenate([scaled.real, scaled.imag])


def fit_second_stage(f, halves, co):
    """Second stage and Miller network from the half-circuit output node, with the output
    node's own capacitance co (farads) given.

    Each half gives u, vo and the current out of the amplifier into its load:
    current = -gm2 u - (go2 + s co) vo + Y (u - vo).
    """
    s = 2j * np.pi * np.asarray(f)
    scale = np.array([1e-3, 1e-6, 1e-12, 1e3, 1e-15])
    if not co >= 0:
        raise ValueError(f"co is {co}")

    def residual(p):
        gm2, go2, cc, rz, cgd = p * scale
        parts = []
        for u, vo, current in halves:
            model = -gm2 * u - (go2 + s * co) * vo + miller_admittance(s, cc, rz, cgd) * (u - vo)
            parts.append(_relative(current - model, current))
        return np.concatenate(parts)

    fit = _solve(residual, [1.5, 10, 2, 1, 30], ([1e-3, 0, 1e-3, 1e-3, 0], [100, 1e3, 100, 100, 1e4]))
    gm2, go2, cc, rz, cgd = fit.x * scale
    return dict(gm2=gm2, go2=go2, co=co, cc=cc, rz=rz, cgd=cgd), _rms(fit.fun)


def fit_first_stage(f, vid, u, vo, stage, c1):
    """First stage from the half-circuit o1 node, with the second stage's Miller network and
    the node's own capacitance c1 (farads) given.

    -gm1 vid / 2 / (1 + s / wf) = u (g1 + s c1) + Y (u - vo)
    """
    s = 2j * np.pi * np.asarray(f)
    load = miller_admittance(s, stage["cc"], stage["rz"], stage["cgd"]) * (u - vo)
    scale = np.array([1e-3, 1e-9, 1e6])
    if not c1 >= 0:
        raise ValueError(f"c1 is {c1}")

    def residual(p):
        gm1, g1, fold_hz = p * scale
        drive = -gm1 * vid / 2 / (1 + s / (2 * np.pi * fold_hz))
        return _relative(drive - u * (g1 + s * c1) - load, drive)

    fit = _solve(residual, [0.7, 300, 300], ([1e-3, 0, 1], [100, 1e6, 1e5]))
    gm1, g1, fold_hz = fit.x * scale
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


def polynomial(u, parameters, order=NONLINEAR_ORDER):
    """u + a2 u^2 + ... and its slope."""
    u = np.asarray(u, float)
    value, slope = u.copy(), np.ones_like(u)
    for k in range(2, order + 1):
        value = value + parameters[f"a{k}"] * u ** k
        slope = slope + k * parameters[f"a{k}"] * u ** (k - 1)
    return value, slope


def saturated_current(u, p):
    """The driver's current in saturation, as the model computes it."""
    u = np.asarray(u, float)
    bound = np.clip(u, p["ulo"], p["uhi"])
    value, slope = polynomial(bound, p)
    level = p["iload"] + p["gm2"] * value
    slope = p["gm2"] * slope
    z = 1 + slope * (u - bound) / (2 * level)
    below = level * (SOFT * np.logaddexp(0, np.minimum(z, 1) / SOFT)) ** 2
    excess = level * (z ** 2 - 1)
    above = level + excess / np.sqrt(1 + (excess / (p["imax"] - level)) ** 2)
    return np.where(u < p["ulo"], below, np.where(u > p["uhi"], above, level))


def triode(v, current, iload, vdsat, exponent, vknee):
    """Share of the saturated current left at drain-source voltage v."""
    knee = vdsat * (np.asarray(current, float) / iload + FLOOR) ** exponent
    excess = knee - np.asarray(v, float) - vknee
    effective = knee - 0.5 * (excess + np.sqrt(excess ** 2 + 4 * vknee * knee))
    x = effective / knee
    return x * (2 - x)


def load_current(vo, p):
    """The load's current into the output."""
    return p["iload"] * triode(p["vdd"] - np.asarray(vo, float), p["iload"], p["iload"],
                               p["vdsat_load"], 0, p["vknee"])


def driver_current(u, vo, p):
    """The driver's current out of the output."""
    current = saturated_current(u, p)
    return current * triode(vo, current, p["iload"], p["vdsat"], p["vdsat_exponent"], p["vknee"])


def output_current(u, vo, p):
    """Static current that the second stage draws from its output, go2 left out."""
    return driver_current(u, vo, p) - load_current(vo, p)


def fit_nonlinearity(u, vo, current, p, order=NONLINEAR_ORDER):
    """Driver current against its gate voltage, from both sides of a dc sweep along the real
    load line.

    The measured current less go2 (vo - vocm) is the driver's current less the load's. The
    driver's saturated current, with its triode share taken out, is fitted as
    iload + gm2 (u + a2 u^2 + ...) over the sweep's range of u.
    """
    u = np.asarray(u, float)
    vo = np.asarray(vo, float)
    if u.size < 3 * order or np.ptp(u) <= 0 or u.shape != vo.shape or u.shape != np.shape(current):
        raise ValueError("too few distinct points for the second-stage polynomial")
    driver = load_current(vo, p) - np.asarray(current, float) - p["go2"] * (vo - p["vocm"])
    if np.any(driver <= 0):
        raise ValueError("the driver's current is not positive over the sweep")
    saturated = driver
    for _ in range(20):
        saturated = driver / triode(vo, saturated, p["iload"], p["vdsat"], p["vdsat_exponent"], p["vknee"])
    coefficients = np.polynomial.polynomial.polyfit(u, saturated - p["iload"], order)
    gm2 = coefficients[1]
    if not gm2 > 0:
        raise ValueError(f"second-stage transconductance is {gm2:.3g} S")
    curve = dict(gm2=gm2, ulo=float(u.min()), uhi=float(u.max()),
                 **{f"a{k}": coefficients[k] / gm2 for k in range(2, order + 1)})
    span = np.linspace(curve["ulo"], curve["uhi"], 201)
    value, slope = polynomial(span, curve, order)
    if np.any(slope <= 0) or np.any(p["iload"] + gm2 * value <= 0):
        raise ValueError("the fitted driver current does not rise over the sweep")
    fitted = np.polynomial.polynomial.polyval(u, coefficients)
    error = np.max(np.abs(saturated - p["iload"] - fitted)) / np.ptp(saturated)
    return curve, float(error)


def largest_current(p, vdd, gate):
    """The driver's current with its gate at the supply, by the square law from its
    saturation voltage vdsat at the quiescent gate voltage."""
    if not vdd > gate > 0:
        raise ValueError(f"driver gate at {gate:.3g} V with a {vdd:.3g} V supply")
    return p["iload"] * ((vdd - gate + p["vdsat"]) / p["vdsat"]) ** 2


def fit_knee(u, vo, current, p):
    """vdsat, vdsat_exponent, vdsat_load and vknee from the sweep beyond the polynomial's range,
    where the driver and the load leave saturation. The residual is the output current against
    the measured one, relative to iload."""
    u = np.asarray(u, float)
    vo = np.asarray(vo, float)
    measured = -np.asarray(current, float) - p["go2"] * (vo - p["vocm"])
    if u.size < 5:
        raise ValueError("too few sweep points beyond the polynomial's range")
    names = ("vdsat", "vdsat_exponent", "vdsat_load", "vknee")

    def residual(x):
        trial = dict(p, **dict(zip(names, x)))
        return (output_current(u, vo, trial) - measured) / p["iload"]

    fit = _solve(residual, [p[name] for name in names], ([0.001, 0, 0.001, 1e-4], [2, 1, 2, 0.5]))
    return dict(zip(names, map(float, fit.x))), float(np.max(np.abs(fit.fun)))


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
