import csv
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import rawfile, spectrum  # noqa: E402
from model import bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
GAINS = (1, 2)
AMPLITUDES_VPP = (0.3, 0.6, 1.0, 1.5, 2.0, 2.5, 3.0, 5.0)
FREQUENCIES_HZ = (10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6)
CHECK_CORNER = "tt"
CHECK_HZ = (500e3, 1e6)
SETTLE_S = 20e-6
WORKERS = 3
COMMAND = "make thd-record"
# the model testbench's own figures at 50 kHz, by gain: 3.0 Vpp model and transistors
REFERENCE = {1: ("thd_model_db", "thd_transistors_db"), 2: ("thd_gain2_model_db", "thd_gain2_transistors_db")}


def deck(run, frequency, gain):
    parameters = json.loads((run / "model_parameters.json").read_text())
    circuit = bench.model_circuit(run / "rolda_ota.osdi", bench.model_card("rolda_ota_model", parameters),
                                  header=(run / "header.spice").read_text(),
                                  cells=(run / "cells.spice").read_text())
    lines = [f"rolda model: thd at {frequency:g} Hz, gain -{gain}", circuit,
             "vdd vdd 0 {vdd}", "vocm vocm 0 {vcm}", f"vg2 g2x 0 {{{gain - 1}*vdd}}",
             "rg2 g2x gain2 1k"]
    for k, amplitude in enumerate(AMPLITUDES_VPP):
        side = amplitude / 4 / gain
        lines += [f"vsp{k} sp{k} 0 sin({{vcm}} {side:g} {frequency:g})",
                  f"vsn{k} sn{k} 0 sin({{vcm}} {-side:g} {frequency:g})",
                  f"rsp{k} sp{k} inp{k} 1k", f"rsn{k} sn{k} inn{k} 1k",
                  f"x{k} vdd 0 inp{k} inn{k} outp{k} outn{k} vocm vdd gain2 0 rolda",
                  f"xlp{k} outp{k} 0 cap_cmim w=36.5u l=36.5u",
                  f"xln{k} outn{k} 0 cap_cmim w=36.5u l=36.5u"]
    outputs = " ".join(f"v(outp{k}) v(outn{k})" for k in range(len(AMPLITUDES_VPP)))
    stop = SETTLE_S + 2 / frequency
    # the smallest amplitudes sit near -150 dB. Backward Euler (maxord=1, which the
    # transistors need) leaves a floor near -125 dB at 50 kHz, so the model runs second order
    lines += [".option reltol=1e-6 maxord=2", ".control", f"save {outputs}",
              f"tran {min(2e-9, 1 / frequency / 1000):.4g} {stop:.6g} 0 {min(5e-9, 1 / frequency / 1000):.4g}",
              f"write record.raw {outputs}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(run, spice, corner, frequency, gain):
    folder = run.parent.parent.parent / "thd_record" / corner / f"gain{gain}" / f"{frequency:g}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.sp").write_text(deck(run, frequency, gain))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
    with open(folder / "record.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "record.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    results = {}
    try:
        if status != 0:
            raise ValueError(f"ngspice exited with {status}")
        data = rawfile.read_one(folder / "record.raw")
        t = data[data.scale].real
        for k, amplitude in enumerate(AMPLITUDES_VPP):
            y = (data[f"v(outp{k})"] - data[f"v(outn{k})"]).real
            results[amplitude] = spectrum.thd_db(t, y, frequency, periods=2)
    except (ValueError, KeyError, rawfile.RawfileError) as failure:
        for amplitude in AMPLITUDES_VPP:
            results[amplitude] = f"failed: {failure} ({folder / 'record.log'})"
    return (corner, gain), frequency, results


def check_transistors(run, spice, frequency, gain):
    """The transistors (the netlist that the model testbench simulated) in the thd testbench
    at a higher frequency, at 3.0 Vpp, as a check on the record."""
    folder = run.parent.parent.parent / "thd_record" / "transistors" / f"gain{gain}" / f"{frequency:g}"
    folder.mkdir(parents=True, exist_ok=True)
    circuit = (run / "header.spice").read_text() + (run / "cells.spice").read_text() + bench.top_level()
    (folder / "thd.sp").write_text(bench.thd_deck(circuit, frequency, gain=gain))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
    with open(folder / "thd.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "thd.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    try:
        if status != 0:
            raise ValueError(f"ngspice exited with {status}")
        return gain, frequency, bench.thd_of(rawfile.read_one(folder / "thd.raw"), frequency)
    except (ValueError, KeyError, rawfile.RawfileError) as failure:
        return gain, frequency, f"failed: {failure} ({folder / 'thd.log'})"


def table_rst(title, grid):
    header = ["Vpp"] + [f"{f / 1e3:g} kHz" for f in FREQUENCIES_HZ]
    rows = [header] + [[f"{a:g}"] + [cell(grid[f][a]) for f in FREQUENCIES_HZ] for a in AMPLITUDES_VPP]
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in rows:
        text.append("   * - " + row[0])
        text += [f"     - {value}" for value in row[1:]]
    return text + [""]


def corner_rst(corner, grids, reference):
    text = [corner, "~" * len(corner), ""]
    readings = [f"{reference[model]:.1f} dB for the model and {reference[transistors]:.1f} dB for the transistors "
                f"at gain -{gain}" for gain, (model, transistors) in REFERENCE.items()]
    text += [f"At 3.0 Vpp and 50 kHz the model testbench read {' and '.join(readings)}.", ""]
    for gain in GAINS:
        text += table_rst(f"gain -{gain}", grids[corner, gain])
    return "\n".join(text)


def cell(value):
    return f"{value:.1f}" if isinstance(value, float) else value


def model_figures(run):
    figures = {}
    for line in (run / "command.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = float(value)
    for names in REFERENCE.values():
        for name in names:
            if name not in figures:
                raise SystemExit(f"{run / 'command.log'} has no {name}")
    return figures


def plot(grids, transistors, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (by_amplitude, by_frequency) = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100)
    styles = {1: "-", 2: "--"}
    for corner, color in zip(CORNERS, ("C0", "C1", "C2")):
        for gain in GAINS:
            grid = grids[corner, gain]
            label = f"{corner}, gain -{gain}"
            points = [(a, grid[50e3][a]) for a in AMPLITUDES_VPP if isinstance(grid[50e3][a], float)]
            by_amplitude.semilogx(*zip(*points), styles[gain], marker="o", color=color, label=label)
            points = [(f, grid[f][3.0]) for f in FREQUENCIES_HZ if isinstance(grid[f][3.0], float)]
            by_frequency.semilogx(*zip(*points), styles[gain], marker="o", color=color, label=label)
    for gain, marker in zip(GAINS, ("x", "+")):
        points = [(f, value) for (g, f), value in transistors.items() if g == gain and isinstance(value, float)]
        if points:
            by_frequency.semilogx(*zip(*points), linestyle="none", marker=marker, color="black",
                                  label=f"transistors, {CHECK_CORNER}, gain -{gain}")
    by_amplitude.set(xlabel="output (Vpp differential)", ylabel="THD (dB)", title="50 kHz")
    by_frequency.set(xlabel="frequency (Hz)", ylabel="THD (dB)", title="3.0 Vpp differential")
    by_amplitude.set_xticks(AMPLITUDES_VPP, [f"{a:g}" for a in AMPLITUDES_VPP])
    by_amplitude.minorticks_off()
    for axes in (by_amplitude, by_frequency):
        axes.axhline(-74, color="grey", linestyle="--", linewidth=1)
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=6)
    figure.suptitle("THD of the Verilog-A model, parameters from each corner (make thd-record)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": "model/thd_record.py"})


def shown(path):
    """A path as given from the project's root where it lies inside it."""
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: thd_record.py SIGNOFF_OUT OUT_STEM")
    out = Path(sys.argv[1]).resolve()
    stem = Path(sys.argv[2])
    spice = out / "spice"
    runs = {corner: out / "spec" / "model" / corner for corner in CORNERS}
    for corner, run in runs.items():
        for name in ("model_parameters.json", "rolda_ota.osdi", "header.spice", "cells.spice", "command.log"):
            if not (run / name).exists():
                raise SystemExit(f"{run / name} is missing: run the model testbench at {corner} first")

    with ThreadPoolExecutor(WORKERS) as pool:
        checks = [pool.submit(check_transistors, runs[CHECK_CORNER], spice, f, g) for g in GAINS for f in CHECK_HZ]
        records = [pool.submit(simulate, runs[c], spice, c, f, g)
                   for c in CORNERS for g in GAINS for f in FREQUENCIES_HZ]
        finished = [job.result() for job in records]
        transistors = {(gain, frequency): value for gain, frequency, value in (job.result() for job in checks)}
    grids = {(c, g): {} for c in CORNERS for g in GAINS}
    for key, frequency, results in finished:
        grids[key][frequency] = results

    with open(stem.with_suffix(".csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "gain", "vpp", "frequency_hz", "thd_db"])
        for corner in CORNERS:
            for gain in GAINS:
                for frequency in FREQUENCIES_HZ:
                    for amplitude in AMPLITUDES_VPP:
                        writer.writerow([corner, -gain, amplitude, f"{frequency:g}",
                                         cell(grids[corner, gain][frequency][amplitude])])

    title = "THD record of the Verilog-A model"
    command = " ".join(["python3 model/thd_record.py"] + sys.argv[1:])
    sections = [f".. generated by `{command}` from the model testbench's runs at {', '.join(CORNERS)} in the "
                f"sign-off run {shown(out)} (`{COMMAND}` makes both); do not edit", "",
                title, "=" * len(title), "",
                "THD (dB) of the model in the kit's gain network and 2 pF loads, with the parameters "
                "that the model testbench extracted from the transistors (rolda_ota and rolda_cmfb "
                "extracted) at each corner, at gain -1 and at gain -2 (gain2 high, the input scaled by 1/2 "
                "so that the output amplitude is the same). Each figure is a coherent FFT of the last two "
                f"periods after {SETTLE_S * 1e6:g} us. A failed simulation is written as failed, with its log.", ""]
    for corner in CORNERS:
        sections.append(corner_rst(corner, grids, model_figures(runs[corner])))

    heading = "Model against transistors above 50 kHz"
    sections += [heading, "~" * len(heading), "",
                 f"The model is fitted to dc and small-signal characteristics and compared with the transistors "
                 f"at 50 kHz only. As a check, the thd testbench was run on the transistors at {CHECK_CORNER} and "
                 f"3.0 Vpp at higher frequencies (same netlist as the model testbench).", "",
                 ".. list-table::", "   :header-rows: 1", "",
                 "   * - gain", "     - frequency", "     - model (dB)", "     - transistors (dB)"]
    for gain in GAINS:
        for frequency in CHECK_HZ:
            sections += [f"   * - -{gain}", f"     - {frequency / 1e3:g} kHz",
                         f"     - {cell(grids[CHECK_CORNER, gain][frequency][3.0])}",
                         f"     - {cell(transistors[gain, frequency])}"]
    sections.append("")
    stem.with_suffix(".rst").write_text("\n".join(sections))
    plot(grids, transistors, stem.with_suffix(".png"))

    failures = [f"{c} gain -{g} {f:g} Hz {a} Vpp: {grids[c, g][f][a]}" for c in CORNERS for g in GAINS
                for f in FREQUENCIES_HZ for a in AMPLITUDES_VPP if not isinstance(grids[c, g][f][a], float)]
    failures += [f"transistors gain -{g} {f:g} Hz: {value}" for (g, f), value in transistors.items()
                 if not isinstance(value, float)]
    print("\n".join(failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
