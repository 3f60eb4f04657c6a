#!/usr/bin/env python3
"""Draw the datasheet curves of one sign-off run as PNG files.

    python3 doc/figures.py [RUN_FOLDER [OUT_FOLDER]]

RUN_FOLDER defaults to build/signoff/rolda/spec and OUT_FOLDER to doc/. The figures in
the legends are those that benches/post.py reports for the same rawfiles.
"""
import contextlib
import importlib.util
import io
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import loop, noise, rawfile, settle, worst  # noqa: E402

_spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
NOISE_BAND_HZ = (10, 1e6)
# run folders of the rows with gain2 high
GAIN2_SUFFIX = "_gain_2"
STEP_SHOWN_NS = (-20, 200)
SETTLE_SHOWN_MV = 2.5
WAKE_SHOWN_US = (0.5, 6.0)
SMALL = (6.4, 4.2)
LARGE = (8.0, 6.0)
DPI = 100
FOOTER = 0.025
EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.M)
HEADER = re.compile(r"\* run at [^,]+, ([^,]+), ([^,\n]+)")
PARAMETER = re.compile(r"^\.param (vdd|vcm)=(\S+)\s*$", re.M)


class FigureError(Exception):
    pass


def require(condition, message):
    if not condition:
        raise FigureError(message)


def excursion_peak(t, y, t_from, common):
    """Size, time and level of the largest move of y beyond the span of its first value
    from t_from, its final value and common, as post.excursion measures the size.

    Time and level are None when y never leaves the span.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    require(t.size == y.size and t.size > 1, f"{t.size} times against {y.size} values")
    require(np.all(np.isfinite(y)) and math.isfinite(common), "values must be finite")
    window = np.flatnonzero(t >= t_from)
    require(window.size > 0, f"no samples from {t_from:.4g} s, the record ends at {t[-1]:.4g} s")

    final = settle.final_value(t, y)
    low = min(y[window[0]], final, common)
    high = max(y[window[0]], final, common)
    top = window[np.argmax(y[window])]
    bottom = window[np.argmin(y[window])]
    rise = y[top] - high
    fall = low - y[bottom]
    if max(rise, fall) <= 0:
        return 0.0, None, None
    index = top if rise >= fall else bottom
    return float(max(rise, fall)), float(t[index]), float(y[index])


# run folders

def run_name(run):
    report = run.parent / "report.json"
    require(report.is_file(), f"{report} is missing, so the run cannot be named")
    name = json.loads(report.read_text()).get("name")
    config = Path("signoff") / f"{name}.toml"
    require((ROOT / config).is_file(), f"{report} names run {name!r}, but {config} does not exist")
    return f"signoff run {config}"


def view(folders):
    views = set()
    for folder in folders:
        cells = folder / "cells.spice"
        require(cells.is_file(), f"{cells} is missing")
        views.add(frozenset(EXTRACTED.findall(cells.read_text())))
    require(len(views) == 1, f"the run folders {', '.join(map(str, folders))} mix views")
    extracted = views.pop()
    if not extracted:
        return "schematic"
    if extracted == {"rolda_ota", "rolda_cmfb"}:
        return "extracted core"
    return ", ".join(sorted(extracted)) + " extracted"


def corner(folder):
    """Legend label and the vdd and vcm parameters of one run deck."""
    deck = folder / "run.sp"
    require(deck.is_file(), f"{deck} is missing")
    text = deck.read_text()
    header = HEADER.match(text)
    require(header, f"{deck} does not begin with its corner")

    values = {}
    for name, value in PARAMETER.findall(text):
        values.setdefault(name, set()).add(float(value))
    for name in ("vdd", "vcm"):
        require(len(values.get(name, ())) == 1, f"{deck} does not give one value of {name}")
    label = f"{folder.name} ({header[1]}, {header[2]})"
    return label, values["vdd"].pop(), values["vcm"].pop()


def post_figures(bench, folder):
    """Run the bench's own function of benches/post.py on one folder and check that it
    reproduces the figures the run logged."""
    _, vdd, vcm = corner(folder)
    logged = folder / "post.log"
    require(logged.is_file(), f"{logged} is missing")
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=repr(vdd), SIGNOFF_VCM=repr(vcm))

    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed):
            post.BENCHES[bench]()
    except SystemExit as error:
        raise FigureError(f"{folder}: post.py {bench}: {error}") from None
    lines = printed.getvalue().splitlines()
    require(lines == logged.read_text().splitlines(),
            f"{folder}: post.py {bench} now prints {lines}, the run logged "
            f"{logged.read_text().splitlines()}")

    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        require(equals and name.isidentifier(), f"{folder}: unparsed line {line!r} from post.py")
        figures[name] = float(value)
    return figures


def load(folder, name):
    path = folder / name
    require(path.is_file(), f"rawfile {path} is missing")
    return rawfile.read_one(path)


def folders(run, bench, *rawfiles, suffix=""):
    found = [run / bench / (name + suffix) for name in CORNERS]
    for folder in found:
        require(folder.is_dir(), f"run folder {folder} is missing")
        for name in rawfiles:
            require((folder / name).is_file(), f"rawfile {folder / name} is missing")
    return found


# measurements

def noise_data(run, suffix=""):
    curves = []
    for folder in folders(run, "noise", "noise.raw", "noise_op.raw", suffix=suffix):
        figures = post_figures("noise", folder)
        data = load(folder, "noise.raw")
        f = data[data.scale]
        density = np.abs(data["onoise_spectrum"])
        low, high = NOISE_BAND_HZ
        band = (f >= low * (1 - noise.EDGE_TOLERANCE)) & (f <= high * (1 + noise.EDGE_TOLERANCE))
        require(np.count_nonzero(band) > 1 and np.all(density[band] > 0),
                f"{folder}: no positive noise density from 10 Hz to 1 MHz")
        curves.append((folder, f[band], density[band], figures))
    return curves


def step_data(run):
    curves = []
    for folder in folders(run, "step", "step.raw"):
        figures = post_figures("step", folder)
        data = load(folder, "step.raw")
        t = data[data.scale]
        y = data["v(outp)"] - data["v(outn)"]
        time_ns = (t - post.STEP_EDGE_S) * 1e9
        shown = (time_ns >= STEP_SHOWN_NS[0]) & (time_ns <= STEP_SHOWN_NS[1])
        require(np.count_nonzero(shown) > 1, f"{folder}: no samples around the step edge")
        curves.append((folder, time_ns[shown], y[shown], settle.final_value(t, y), figures))
    return curves


def loop_data(run):
    curves = []
    for folder in folders(run, "loop", "loop.raw", "loop_op.raw"):
        figures = post_figures("loop", folder)
        data = load(folder, "loop.raw")
        f = data[data.scale]
        gains = {}
        for mode in ("dm", "cm"):
            gain = loop.double_injection(data[f"tv_{mode}"], data[f"ti_{mode}"])
            require(np.all(np.isfinite(gain)) and np.all(gain != 0),
                    f"{folder}: {mode} loop gain is not finite")
            gains[mode] = gain
        curves.append((folder, f, gains, figures))
    return curves


def wake_data(run):
    columns = []
    for folder in folders(run, "wake", "wake.raw"):
        figures = post_figures("wake", folder)
        _, vdd, common = corner(folder)
        data = load(folder, "wake.raw")
        t = data[data.scale]
        edge = post.crossing(t, data["v(enx)"], vdd / 2)
        casc_on = post.crossing(t, data["v(xdut0.xcore.casc_on)"], vdd / 2)
        ota_on = post.crossing(t, data["v(xdut0.xcore.ota_on)"], vdd / 2)

        peaks = {case: {} for case in post.CASES}
        for case, nets in peaks.items():
            for side in "pn":
                net = f"out{side}{case}"
                y = data[f"v({net})"]
                nets[net] = excursion_peak(t, y, edge, common)
                expected = post.excursion(t, y, edge, common)
                require(math.isclose(nets[net][0], expected, rel_tol=1e-12, abs_tol=1e-15),
                        f"{folder}: {net} moves {nets[net][0]:.6g} V here, "
                        f"{expected:.6g} V in post.py")
        sizes = {case: max(peak[0] for peak in nets.values()) for case, nets in peaks.items()}
        case, size = worst.pick(sizes, "max")
        require(f"{size * 1e3:.6g}" == f"{figures['excursion_mv']:.6g}",
                f"{folder}: largest excursion {size * 1e3:.6g} mV, "
                f"post.py reports {figures['excursion_mv']:.6g}")
        net = max(peaks[case], key=lambda name: peaks[case][name][0])

        columns.append({
            "folder": folder, "t": t, "common": common, "case": case, "net": net,
            "peak": peaks[case][net], "edge": edge, "casc_on": casc_on, "ota_on": ota_on,
            "outputs": {name: data[f"v({name}{case})"] for name in ("outp", "outn")},
            "gates": {name: data[f"v(xdut{case}.xcore.{name})"] for name in ("vbnc", "vbpc")},
            "figures": figures,
        })
    return columns


# drawing

def save(figure, path, run):
    figure.get_layout_engine().set(rect=(0, FOOTER, 1, 1 - FOOTER))
    figure.text(0.995, 0.004, "generated by doc/figures.py", ha="right", va="bottom",
                fontsize=6, color="grey")
    source = os.path.relpath(run.resolve(), ROOT)
    figure.savefig(path, dpi=DPI, metadata={"Source": f"doc/figures.py from {source}"},
                   pil_kwargs={"optimize": True})
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def draw_noise(pyplot, gains, heading, run, out):
    figure, axes = pyplot.subplots(figsize=SMALL, layout="constrained")
    for gain, curves in gains.items():
        style = "-" if gain == 1 else "--"
        for folder, f, density, figures in curves:
            label, _, _ = corner(folder)
            name = folder.name.removesuffix(GAIN2_SUFFIX)
            axes.loglog(f, density * 1e9, style, color=COLORS[name],
                        label=f"{label}, gain -{gain}: {figures['vn_uv']:.1f} µV rms, "
                              f"DR {figures['dr_db']:.1f} dB")
            print(f"noise {folder.name}: vn_uv = {figures['vn_uv']:.6g}, "
                  f"dr_db = {figures['dr_db']:.6g}")
    axes.set_xlim(*NOISE_BAND_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/√Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(title="v(outp,outn), rms from 10 Hz to 1 MHz", fontsize=7, title_fontsize=8)
    axes.set_title(heading, fontsize=9)
    save(figure, out / "noise.png", run)
    pyplot.close(figure)


def draw_step(pyplot, curves, heading, run, out):
    figure, (whole, zoom) = pyplot.subplots(2, 1, figsize=LARGE, layout="constrained")
    band_mv = post.BAND_V * 1e3
    for folder, time_ns, y, final, figures in curves:
        label, _, _ = corner(folder)
        color = COLORS[folder.name]
        settled = figures["settle_ns"]
        whole.plot(time_ns, y, color=color, label=f"{label}: step {figures['step_v']:.3f} V")
        zoom.plot(time_ns, (y - final) * 1e3, color=color, label=f"{label}: {settled:.1f} ns")
        zoom.axvline(settled, color=color, linestyle=":")
        print(f"step {folder.name}: settle_ns = {settled:.6g}, step_v = {figures['step_v']:.6g}, "
              f"final = {final:.6g} V")

    whole.set_xlim(*STEP_SHOWN_NS)
    whole.set_ylabel("outp - outn (V)")
    whole.set_xlabel("time from the input edge (ns)")
    whole.grid(True, alpha=0.3)
    whole.legend(fontsize=8)

    zoom.axhspan(-band_mv, band_mv, color="tab:green", alpha=0.15, label=f"±{band_mv:g} mV band")
    zoom.set_xlim(0, STEP_SHOWN_NS[1])
    zoom.set_ylim(-SETTLE_SHOWN_MV, SETTLE_SHOWN_MV)
    zoom.set_ylabel("outp - outn, less final value (mV)")
    zoom.set_xlabel("time from the input edge (ns)")
    zoom.grid(True, alpha=0.3)
    zoom.legend(title="settling time (dotted)", fontsize=8, title_fontsize=8)
    figure.suptitle(heading, fontsize=10)
    save(figure, out / "step.png", run)
    pyplot.close(figure)


def draw_loop(pyplot, curves, heading, run, out):
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=LARGE, sharex=True,
                                                 layout="constrained")
    styles = {"dm": ("-", "differential"), "cm": ("--", "common mode")}
    for folder, f, gains, figures in curves:
        label, _, _ = corner(folder)
        color = COLORS[folder.name]
        for mode, (style, name) in styles.items():
            gain = gains[mode]
            margin = figures[f"pm_{mode}_deg"]
            crossover = figures[f"fc_{mode}_mhz"] * 1e6
            magnitude.semilogx(f, 20 * np.log10(np.abs(gain)), color=color, linestyle=style)
            phase.semilogx(f, np.degrees(np.unwrap(np.angle(gain))), color=color, linestyle=style,
                           label=f"{name}, {label}: PM {margin:.1f}°, "
                                 f"fc {crossover / 1e6:.2f} MHz")
            magnitude.plot(crossover, 0, "o", color=color, markersize=4)
            phase.plot(crossover, margin - 180, "o", color=color, markersize=4)
            print(f"loop {folder.name} {mode}: pm = {margin:.6g} deg, "
                  f"fc = {crossover / 1e6:.6g} MHz, "
                  f"gain at 1 Hz = {figures[f'lf_gain_{mode}_db']:.6g} dB")

    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.grid(True, which="both", alpha=0.3)
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("loop gain phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-360, 20)
    phase.set_yticks(range(-360, 1, 45))
    phase.grid(True, which="both", alpha=0.3)
    phase.legend(fontsize=7, loc="lower left")
    figure.suptitle(f"{heading}\ndots mark the crossover, solid differential, dashed common mode",
                    fontsize=10)
    save(figure, out / "loop_gain.png", run)
    pyplot.close(figure)


def draw_wake(pyplot, columns, heading, run, out):
    figure, axes = pyplot.subplots(2, len(columns), figsize=LARGE, sharex="col", sharey="row",
                                   layout="constrained")
    events = (("edge", "en edge", "grey", "--"), ("casc_on", "casc_on", "tab:green", ":"),
              ("ota_on", "ota_on", "tab:purple", "-."))
    for column, (outputs, gates) in zip(columns, axes.T):
        folder = column["folder"]
        t_us = column["t"] * 1e6
        size, when, level = column["peak"]
        copy = post.CASES[column["case"]]
        for (name, y), style in zip(column["outputs"].items(), ("-", "--")):
            outputs.plot(t_us, y, linestyle=style, label=name)
        outputs.axhline(column["common"], color="grey", linewidth=0.8, label="vocm")
        for name, y in column["gates"].items():
            gates.plot(t_us, y, label=name)

        for key, name, color, style in events:
            for axes_row in (outputs, gates):
                axes_row.axvline(column[key] * 1e6, color=color, linestyle=style, linewidth=1,
                                 label=name if axes_row is gates else None)
        if when is not None:
            outputs.plot(when * 1e6, level, "o", color="tab:red", markersize=5)
            outputs.annotate(f"{size * 1e3:.0f} mV\n{column['net']}, {when * 1e6:.2f} us",
                             (when * 1e6, level), xytext=(8, 0),
                             textcoords="offset points", fontsize=7, color="tab:red",
                             va="bottom" if level < column["common"] else "top")

        right = max(WAKE_SHOWN_US[1], (when or 0) * 1e6 + 0.5)
        outputs.set_xlim(WAKE_SHOWN_US[0], min(right, t_us[-1]))
        outputs.set_title(f"{corner(folder)[0]}\ninputs {copy} V differential", fontsize=8)
        gates.set_xlabel("time (us)")
        outputs.grid(True, alpha=0.3)
        gates.grid(True, alpha=0.3)

        figures = column["figures"]
        where = f"on {column['net']} at {when * 1e6:.4g} us" if when is not None else "nowhere"
        print(f"wake {folder.name}: copy with inputs at {copy} V, "
              f"excursion_mv = {figures['excursion_mv']:.6g} {where}, "
              f"en edge at {column['edge'] * 1e6:.4g} us, t1_us = {figures['t1_us']:.6g}, "
              f"t2_us = {figures['t2_us']:.6g}, settle_us = {figures['settle_us']:.6g}")

    axes[0, 0].set_ylabel("outputs (V)")
    axes[1, 0].set_ylabel("cascode gates of that copy (V)")
    axes[0, 0].legend(fontsize=7, loc="upper left")
    axes[1, -1].legend(fontsize=7, loc="center right")
    figure.suptitle(f"{heading}\nthe copy with the largest excursion at each corner, "
                    "red dot at the largest excursion", fontsize=10)
    save(figure, out / "wake.png", run)
    pyplot.close(figure)


def main(arguments):
    if len(arguments) > 2:
        raise SystemExit("usage: figures.py [RUN_FOLDER [OUT_FOLDER]]")
    run = Path(arguments[0] if arguments else ROOT / "build/signoff/rolda/spec")
    out = Path(arguments[1] if len(arguments) > 1 else ROOT / "doc")
    require(run.is_dir(), f"run folder {run} does not exist")
    require(out.is_dir(), f"output folder {out} does not exist")

    # every curve is read and measured, and every title found, before any file is
    # written, so a fault leaves no set of figures half drawn
    label = run_name(run)
    curves = {"noise": {1: noise_data(run), 2: noise_data(run, GAIN2_SUFFIX)},
              "step": step_data(run), "loop": loop_data(run), "wake": wake_data(run)}
    headings = {bench: f"{bench} testbench, {view(folders(run, bench))}, {label}"
                for bench in curves}

    # matplotlib is imported only here, so the tests load the measurement without it
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    drawings = {"noise": draw_noise, "step": draw_step, "loop": draw_loop, "wake": draw_wake}
    for bench, draw in drawings.items():
        draw(pyplot, curves[bench], headings[bench], run, out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FigureError, rawfile.RawfileError, ValueError, OSError) as error:
        raise SystemExit(f"figures.py: {error}") from None
    except KeyError as error:
        raise SystemExit(f"figures.py: {error.args[0]}") from None
