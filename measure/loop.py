import numpy as np

# a loop that starts further than this from 0 degrees has the wrong sign and would read
# a margin near 0 or 360 degrees, while 135 still admits an integrator
START_PHASE_LIMIT = 135


def double_injection(tv, ti):
    """Loop gain T from Middlebrook's two injections.

    tv is -v_y/v_x from the voltage injection and ti is -i_y/i_x from the
    current injection, each taken at the same frequencies.
    """
    tv = np.asarray(tv, complex)
    ti = np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def margin(f, T):
    """Phase margin in degrees and unity-gain frequency in Hz of the loop gain T.

    T includes the inversion that makes the feedback negative, so it reads about
    +|T| at low frequency and the margin is 180 degrees less the lag at crossover.
    """
    f = np.asarray(f, float)
    T = np.asarray(T, complex)
    magnitude = np.abs(T)
    phase = np.degrees(np.unwrap(np.angle(T)))
    if abs(phase[0]) > START_PHASE_LIMIT:
        raise ValueError(f"loop gain starts at {phase[0]:.1f} degrees, not near 0; "
                         "T must include the inversion of the negative feedback")

    crossings = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if crossings.size == 0:
        raise ValueError(f"|T| never falls through 1 between {f[0]:.4g} and {f[-1]:.4g} Hz "
                         f"(it spans {magnitude.min():.3g} to {magnitude.max():.3g})")

    below = crossings[0]
    above = below + 1
    fraction = np.log(magnitude[below]) / np.log(magnitude[below] / magnitude[above])
    crossover = f[below] * (f[above] / f[below]) ** fraction
    phase_at_crossover = phase[below] + fraction * (phase[above] - phase[below])
    return float(180 + phase_at_crossover), float(crossover)
