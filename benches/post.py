import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import loop, noise, rawfile, settle, spectrum, worst  # noqa: E402

SIGNAL_HZ = 50e3
FULL_SCALE_RMS = 3.0 / (2 * math.sqrt(2))
BAND_V = 0.5e-3
# the step testbench's output step, +0.75 to -0.75 V differential, and its input edge
STEP_V = 1.5
STEP_EDGE_S = 8e-6


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def plot(name):
    return rawfile.read_one(run_dir() / name)


def report(**figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def crossing(t, y, level, rising=True):
    """First time y passes level in the given direction."""
    above = y >= level
    steps = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if steps.size == 0:
        raise SystemExit(f"signal never crosses {level:.3g} V")
    k = steps[0]
    return float(t[k] + (level - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k]))


def require_enabled(name):
    on = plot(name)["v(xdut.ota_on)" if "loop" in name else "v(xdut.xcore.ota_on)"]
    if on[0].real < supply() / 2:
        raise SystemExit("the operating point is not the enabled state (ota_on low)")


def excursion(t, y, t_from, common, t_to=None, span_from=None):
    """Largest move of an output beyond the span of its start, its final value and vocm.

    The span is taken from span_from (t_from unless given) to the end of the record,
    and the move is looked for between t_from and t_to."""
    span_start = t_from if span_from is None else span_from
    window = (t >= t_from) & (t < (t[-1] + 1 if t_to is None else t_to))
    if not window.any() or span_start > t[-1]:
        raise SystemExit(f"no samples from {min(t_from, span_start):.4g} s on")
    final = settle.final_value(t, y)
    start = y[t >= span_start][0]
    low = min(start, final, common)
    high = max(start, final, common)
    return float(max(np.max(y[window]) - high, low - np.min(y[window]), 0.0))


def edge_excursions(t, outputs, edges, common, span_from):
    """Excursion of the outputs in the window of each edge, up to the next edge."""
    found = {}
    names = list(edges)
    for k, name in enumerate(names):
        stop = edges[names[k + 1]] if k + 1 < len(names) else None
        found[name] = max(excursion(t, y, edges[name], common, stop, span_from) for y in outputs)
    return found


def node_ranges(data, t, nodes, after):
    """Lowest and highest voltage of each node from a time on, over every copy given."""
    figures = {}
    for node, vectors in nodes.items():
        window = t >= after
        figures[f"{node}_min_v"] = min(float(np.min(data[v][window])) for v in vectors)
        figures[f"{node}_max_v"] = max(float(np.max(data[v][window])) for v in vectors)
    return figures


def func():
    data = plot("func.raw")
    t = data[data.scale]
    x = data["v(sp)"] - data["v(sn)"]
    y = data["v(outp)"] - data["v(outn)"]
    gain = spectrum.gain_at(t, x, y, SIGNAL_HZ, periods=2)
    report(gain=gain.real, gain_phase_deg=math.degrees(math.atan2(gain.imag, -gain.real)))


def thd():
    data = plot("thd.raw")
    t = data[data.scale]
    y = data["v(outp)"] - data["v(outn)"]
    report(thd_db=spectrum.thd_db(t, y, SIGNAL_HZ, periods=2),
           hd2_db=spectrum.hd2_db(t, y, SIGNAL_HZ, periods=2),
           hd3_db=spectrum.hd3_db(t, y, SIGNAL_HZ, periods=2),
           swing_vpp=2 * spectrum.harmonics(t, y, SIGNAL_HZ, periods=2, count=1)[0])


def noise_figures():
    require_enabled("noise_op.raw")
    data = plot("noise.raw")
    density = np.abs(data["onoise_spectrum"])
    vn = noise.integrate(data[data.scale], density, 10, 1e6)
    report(vn_uv=vn * 1e6, dr_db=noise.dynamic_range_db(FULL_SCALE_RMS, vn))


def step():
    data = plot("step.raw")
    t = data[data.scale]
    y = data["v(outp)"] - data["v(outn)"]
    settling, size = settle.step_settling_time(t, y, STEP_EDGE_S, -STEP_V, BAND_V)
    report(settle_ns=settling * 1e9, step_v=size)


def loop_figures():
    require_enabled("loop_op.raw")
    data = plot("loop.raw")
    f = data[data.scale]
    figures = {}
    for mode in ("dm", "cm"):
        gain = loop.double_injection(data[f"tv_{mode}"], data[f"ti_{mode}"])
        pm, crossover = loop.margin(f, gain)
        figures[f"pm_{mode}_deg"] = pm
        figures[f"fc_{mode}_mhz"] = crossover / 1e6
        figures[f"lf_gain_{mode}_db"] = 20 * math.log10(abs(gain[0]))
    report(**figures)


CASES = {"0": "0", "p": "+1.5", "m": "-1.5"}
SOURCES = {"xsfp": ("nmos", "foldp"), "xsfn": ("nmos", "foldn"), "xscp": ("nmos", "foldp"),
           "xscn": ("nmos", "foldn"), "xtail": ("pmos", "tail"), "xlp": ("pmos", "lp"),
           "xln": ("pmos", "ln")}
INTERNAL = ("tail", "foldp", "foldn", "lp", "ln", "o1p", "o1n")
EDGES = ("bias_on", "casc_on", "ota_on")


def saturation_margin(data, dut, copy, t, after, before=math.inf):
    """Least drain-source voltage beyond saturation among the first-stage sources."""
    vdd = supply()
    window = (t >= after) & (t < before)
    least = math.inf
    for device, (kind, node) in SOURCES.items():
        vdss = np.abs(data[f"v(@n.{copy}.{device}.nsg13_hv_{kind}[vdss])"])
        v = data[f"v({dut}.xcore.xota.{node})"]
        vds = v if kind == "nmos" else vdd - v
        least = min(least, float(np.min((vds - vdss)[window])))
    return least


def sequence_edges(data, t, dut, after=0.0):
    """Rising edges of bias_on, casc_on and ota_on after a time."""
    vdd = supply()
    window = t >= after
    return {name: crossing(t[window], data[f"v({dut}.xcore.{name})"][window], vdd / 2)
            for name in EDGES}


def wake():
    data = plot("wake.raw")
    t = data[data.scale]
    vdd = supply()
    common = float(os.environ["SIGNOFF_VCM"])
    edge = crossing(t, data["v(enx)"], vdd / 2)
    edges = sequence_edges(data, t, "xdut0")

    settling, excursions, margins, margins_t1 = {}, {}, {}, {}
    per_edge = {name: {} for name in EDGES}
    for case, label in CASES.items():
        outputs = [data[f"v(out{side}{case})"] for side in "pn"]
        settling[label] = max(settle.settling_time(t, y, edge, BAND_V) for y in outputs)
        excursions[label] = max(excursion(t, y, edge, common) for y in outputs)
        for name, value in edge_excursions(t, outputs, edges, common, edge).items():
            per_edge[name][label] = value
        margins[label] = saturation_margin(data, f"xdut{case}", f"xc{case}", t, edges["ota_on"])
        margins_t1[label] = saturation_margin(data, f"xdut{case}", f"xc{case}", t, edges["casc_on"])

    tau = max(settle.time_constant(t, data["v(xdut0.xcore.vbnc)"], edges["casc_on"]),
              settle.time_constant(t, data["v(xdut0.xcore.vbpc)"], edges["casc_on"]))
    nodes = {node: [f"v(xdut{case}.xcore.xota.{node})" for case in CASES] for node in INTERNAL}
    report(settle_us=worst.pick(settling, "max")[1] * 1e6,
           excursion_mv=worst.pick(excursions, "max")[1] * 1e3,
           **{f"excursion_{name}_mv": worst.pick(per_edge[name], "max")[1] * 1e3 for name in EDGES},
           **{f"excursion_{case}_mv": excursions[label] * 1e3
              for case, label in zip(("zero", "plus", "minus"), CASES.values())},
           sat_margin_mv=worst.pick(margins, "min")[1] * 1e3,
           sat_margin_t1_mv=worst.pick(margins_t1, "min")[1] * 1e3,
           tau_us=tau * 1e6,
           t1_us=(edges["casc_on"] - edge) * 1e6,
           t2_us=(edges["ota_on"] - edge) * 1e6,
           **node_ranges(data, t, nodes, edge))


LOW_PULSES_US = (("2ns", 6, 12), ("30ns", 12, 18), ("80ns", 18, 24))
SHORT_HIGH_US = (26, 30)
LAST_WAKE_US = (30, 36)


def enable():
    data = plot("enable.raw")
    t = data[data.scale]
    vdd = supply()
    common = float(os.environ["SIGNOFF_VCM"])
    en = data["v(enx)"]
    outputs = [data["v(outp)"], data["v(outn)"]]

    settling, excursions, margins = {}, {}, {}
    per_edge = {name: {} for name in ("power_down",) + EDGES}
    for label, start, stop in LOW_PULSES_US:
        window = (t >= start * 1e-6) & (t <= stop * 1e-6)
        tw = t[window]
        ys = [y[window] for y in outputs]
        fall = crossing(tw, en[window], vdd / 2, rising=False)
        rise = crossing(tw, en[window], vdd / 2)
        edges = {"power_down": fall, **sequence_edges(data, t, "xdut", rise)}
        for name, value in edge_excursions(tw, ys, edges, common, tw[0]).items():
            per_edge[name][label] = value
        settling[label] = max(settle.settling_time(tw, y, rise, BAND_V) for y in ys)
        excursions[label] = max(excursion(tw, y, tw[0], common) for y in ys)
        margins[label] = saturation_margin(data, "xdut", "xc", t, edges["casc_on"], stop * 1e-6)

    start, stop = LAST_WAKE_US
    window = (t >= start * 1e-6) & (t <= stop * 1e-6)
    tw = t[window]
    edge = crossing(tw, en[window], vdd / 2)
    settling["wake"] = max(settle.settling_time(tw, y[window], edge, BAND_V) for y in outputs)
    excursions["wake"] = max(excursion(tw, y[window], tw[0], common) for y in outputs)

    start, stop = SHORT_HIGH_US
    short = (t >= start * 1e-6) & (t < stop * 1e-6)
    excursions["short high"] = max(excursion(t[short], y[short], t[short][0], common) for y in outputs)
    nodes = {node: [f"v(xdut.xcore.xota.{node})"] for node in INTERNAL}
    report(settle_us=worst.pick(settling, "max")[1] * 1e6,
           excursion_mv=worst.pick(excursions, "max")[1] * 1e3,
           **{f"excursion_{name}_mv": worst.pick(values, "max")[1] * 1e3
              for name, values in per_edge.items()},
           **{f"settle_{label}_us": settling[label] * 1e6 for label, _, _ in LOW_PULSES_US},
           **{f"excursion_{label}_mv": excursions[label] * 1e3 for label, _, _ in LOW_PULSES_US},
           sat_margin_t1_mv=worst.pick(margins, "min")[1] * 1e3,
           short_high_ota_on_v=float(np.max(data["v(xdut.xcore.ota_on)"][short])),
           **node_ranges(data, t, nodes, LOW_PULSES_US[0][1] * 1e-6))


GAIN_STEPS_US = (("up", 5, 6.5), ("down", 6.5, 8))


def gain_step(t, y, edge):
    """Settling time and excursion beyond the start and final values of one output after a
    gain2 edge, over a record that ends before the next edge."""
    start = float(np.interp(edge, t, y))
    return settle.settling_time(t, y, edge, BAND_V), excursion(t, y, edge, start)


def gainchange():
    data = plot("gainchange.raw")
    t = data[data.scale]
    vdd = supply()
    select = data["v(g2x)"]

    settling, excursions, levels = {}, {}, {}
    for label, start, stop in GAIN_STEPS_US:
        window = (t >= start * 1e-6) & (t <= stop * 1e-6)
        tw = t[window]
        edge = crossing(tw, select[window], vdd / 2, rising=label == "up")
        for case in "pm":
            ys = [data[f"v(out{side}{case})"][window] for side in "pn"]
            levels[label, case] = settle.final_value(tw, ys[0] - ys[1])
            for side, y in zip("pn", ys):
                settling[label, case + side], excursions[label, case + side] = gain_step(tw, y, edge)

    # the outputs must really have moved between the two gains
    ratio = min(levels["up", case] / levels["down", case] for case in "pm")
    if abs(ratio - 2) > 0.2:
        raise SystemExit(f"output ratio between gain -2 and gain -1 is {ratio:.3g}, not 2")

    def worst_of(values, label):
        return worst.pick({key[1]: value for key, value in values.items() if key[0] == label}, "max")[1]

    report(settle_us=worst.pick(settling, "max")[1] * 1e6,
           excursion_mv=worst.pick(excursions, "max")[1] * 1e3,
           **{f"settle_{label}_us": worst_of(settling, label) * 1e6 for label, _, _ in GAIN_STEPS_US},
           **{f"excursion_{label}_mv": worst_of(excursions, label) * 1e3 for label, _, _ in GAIN_STEPS_US},
           gain_ratio=ratio)

BENCHES = {"func": func, "thd": thd, "noise": noise_figures, "step": step,
           "loop": loop_figures, "wake": wake, "enable": enable,
           "gainchange": gainchange}


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {{{','.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
