#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/rolda.toml")
PENDING = Path("signoff/pending")
COMMAND = f"signoff run {CONFIG}"
MODEL_BENCH = "model"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
DIGITS = 4

CELL_LINE = re.compile(r"^\* (\S+?)(, extracted by (\S+))?$")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
STATUS = re.compile(r"^(met|missed|measured) on the .+?( \(stretch\))?$")

# every figure that the model testbench prints, in the order of the tables
MODEL_PARAMETERS = [
    ("cin_ff", "input capacitance of each summing node from the pair (cin), from the block", "fF"),
    ("gm1_ms", "input-pair transconductance (gm1)", "mS"),
    ("islew_ua", "first-stage slew current (islew)", "uA"),
    ("fold_mhz", "folding-node pole (fold_hz)", "MHz"),
    ("g1_ns", "first-stage output conductance (g1)", "nS"),
    ("c1_ff", "first-stage output capacitance (c1), from the block", "fF"),
    ("o1_low_v", "lowest o1 about its quiescent level (o1_low), the rail", "V"),
    ("o1_high_v", "highest o1 about its quiescent level (o1_high), the rail", "V"),
    ("gm2_ms", "second-stage transconductance (gm2)", "mS"),
    ("a2_per_v", "second-stage curve, square term (a2)", "1/V"),
    ("a3_per_v2", "second-stage curve, cubic term (a3)", "1/V2"),
    ("a4_per_v3", "second-stage curve, fourth-order term (a4)", "1/V3"),
    ("a5_per_v4", "second-stage curve, fifth-order term (a5)", "1/V4"),
    ("ulo_mv", "lower end of the fitted curve (ulo)", "mV"),
    ("uhi_mv", "upper end of the fitted curve (uhi)", "mV"),
    ("go2_us", "second-stage output conductance (go2)", "uS"),
    ("co_ff", "second-stage output capacitance (co), from the block", "fF"),
    ("iload_ua", "second-stage load current (iload), from the block", "uA"),
    ("imax_ma", "largest driver current (imax), from the block", "mA"),
    ("vdd_v", "supply (vdd), the corner's", "V"),
    ("vdsat_mv", "driver saturation voltage at its quiescent current (vdsat)", "mV"),
    ("vdsat_exponent", "growth of the driver saturation voltage with current (vdsat_exponent)", ""),
    ("vdsat_load_mv", "load saturation voltage (vdsat_load)", "mV"),
    ("vknee_mv", "width of the triode knee (vknee)", "mV"),
    ("cc_pf", "Miller capacitance (cc)", "pF"),
    ("rz_kohm", "nulling resistance (rz)", "kOhm"),
    ("cgd_ff", "driver gate-drain capacitance (cgd)", "fF"),
    ("gmc_us", "common-mode transconductance into each o1 (gmc)", "uS"),
    ("cm_mhz", "common-mode error pole (cm_hz)", "MHz"),
    ("noise_white_v2_per_hz", "input-referred white noise density (noise_white)", "V2/Hz"),
    ("noise_flicker_v2", "input-referred flicker coefficient (noise_flicker)", "V2"),
    ("noise_white_nv", "input-referred white noise, the root of noise_white", "nV/sqrt(Hz)"),
    ("flicker_corner_hz", "flicker corner, noise_flicker over noise_white", "Hz"),
    ("open_loop_gain_db", "open-loop differential gain at 100 Hz, transistors", "dB"),
    ("gbw_mhz", "gain-bandwidth, gm1 / (2 pi cc)", "MHz"),
    ("second_stage_fit_rms", "second-stage ac fit, rms relative error", ""),
    ("first_stage_fit_rms", "first-stage ac fit, rms relative error", ""),
    ("common_mode_fit_rms", "common-mode fit from 100 kHz to 30 MHz, rms relative error", ""),
    ("nonlinearity_fit_max", "second-stage curve fit, largest error over the current span", ""),
    ("knee_fit_max", "saturation knee fit beyond the curve, largest error over the current span", ""),
    ("noise_fit_rms", "noise fit, rms of the natural log of model over transistors", ""),
]
MODEL_COMPARISONS = [
    ("thd_transistors_db", "THD at 3.0 Vpp differential and 50 kHz, transistors", "dB"),
    ("thd_model_db", "THD at 3.0 Vpp differential and 50 kHz, model", "dB"),
    ("thd_delta_db", "THD difference, model against transistors (row model_thd)", "dB"),
    ("thd_gain2_transistors_db", "THD at 3.0 Vpp, 50 kHz, gain -2, transistors", "dB"),
    ("thd_gain2_model_db", "THD at 3.0 Vpp, 50 kHz, gain -2, model", "dB"),
    ("thd_delta_gain2_db", "THD difference at gain -2 (row model_thd_gain2)", "dB"),
    ("thd_overrange_transistors_db", "THD at 5.0 Vpp differential and 50 kHz, transistors", "dB"),
    ("thd_overrange_model_db", "THD at 5.0 Vpp differential and 50 kHz, model", "dB"),
    ("thd_delta_overrange_db", "THD difference at 5.0 Vpp (row model_thd_overrange)", "dB"),
    ("settle_transistors_ns", "settling of a 1.5 V differential step to 0.5 mV, transistors", "ns"),
    ("settle_model_ns", "settling of a 1.5 V differential step to 0.5 mV, model", "ns"),
    ("settle_delta_pct", "settling difference, model against transistors (row model_settling)", "%"),
    ("pm_transistors_deg", "differential phase margin, transistors", "deg"),
    ("pm_model_deg", "differential phase margin, model", "deg"),
    ("pm_delta_deg", "phase margin difference, model against transistors (row model_pm)", "deg"),
    ("fc_transistors_mhz", "differential loop crossover, transistors", "MHz"),
    ("fc_model_mhz", "differential loop crossover, model", "MHz"),
    ("slew_transistors_v_per_us", "slope from 20 to 80 % of a 1.5 V differential step, transistors", "V/us"),
    ("slew_model_v_per_us", "slope from 20 to 80 % of a 1.5 V differential step, model (fitted)", "V/us"),
    ("vn_transistors_uv", "differential output noise from 10 Hz to 1 MHz, transistors", "uV rms"),
    ("vn_model_uv", "differential output noise from 10 Hz to 1 MHz, model (fitted)", "uV rms"),
]
MODEL_NAMES = [name for name, _, _ in MODEL_PARAMETERS + MODEL_COMPARISONS]


class ResultsError(Exception):
    pass


def require(condition, message):
    if not condition:
        raise ResultsError(message)


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path):
    path = Path(path)
    require(path.is_file(), f"{shown(path)} is missing")
    return path.read_text()


def number(value, digits=DIGITS):
    require(math.isfinite(value), f"{value} is not a finite number")
    if value == 0:
        return "0"
    value = float(f"{value:.{digits}g}")
    exponent = math.floor(math.log10(abs(value)))
    if exponent < -3 or exponent >= 6:
        return f"{value:.{digits - 1}e}"
    return f"{value:.{max(0, digits - 1 - exponent)}f}"


def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)
    # a cell of punctuation alone reads as a section adornment
    return "\\" + text if re.fullmatch(r"[^\w\s\\]+", text) else text


# configuration

@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: list = None
    samples: int = 0
    statistic: str = ""
    reason: str = ""
    cell: str = ""
    out_of_reach: list = None
    at: dict = None

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def label(self):
        return self.about or self.name


@dataclass
class Config:
    corners: list
    rows: list
    drawn: list


def load_config(path, root=ROOT):
    corners, rows, drawn = [], [], []

    def visit(file, seen):
        require(file not in seen, f"{shown(file)} includes itself")
        try:
            data = tomllib.loads(read_text(file))
        except tomllib.TOMLDecodeError as error:
            raise ResultsError(f"{shown(file)}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            visit(root / name, seen | {file})
        corners.extend(corner["name"] for corner in data.get("corner", []))
        drawn.extend(cell["name"] for cell in data.get("cell", []) if "layout" in cell)
        for spec in data.get("spec", []):
            known = set(Row.__dataclass_fields__)
            unknown = set(spec) - known
            require(not unknown, f"{shown(file)}: row {spec.get('name')} has keys "
                                 f"{', '.join(sorted(unknown))} that results.py does not know")
            rows.append(Row(**spec))

    visit(Path(root) / path, frozenset())
    require(corners, f"{shown(path)} names no corner")
    require(len({row.name for row in rows}) == len(rows), f"{shown(path)} repeats a row name")
    return Config(corners, rows, drawn)


def read_pending(path, rows, design="rolda"):
    """Rows of the design that the open list names."""
    names = [row.name for row in rows]
    open_rows = set()
    for count, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        require(reason.strip(), f"{shown(path)} line {count} has no reason: {line!r}")
        parts = key.split(":")
        require(len(parts) <= 3, f"{shown(path)} line {count}: unparsed key {key!r}")
        if len(parts) < 3 or parts[1] != "spec" or not fnmatch.fnmatchcase(design, parts[0]):
            continue
        matched = fnmatch.filter(names, parts[2])
        require(matched, f"{shown(path)} line {count} names row {parts[2]}, which no [[spec]] has")
        open_rows.update(matched)
    return open_rows


# run folders

@dataclass
class Entry:
    row: str
    where: str
    value: float
    unit: str


def read_values(path):
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    require(header == VALUES_HEADER, f"{shown(path)} begins with {header}, not {VALUES_HEADER}")
    entries, seen = [], set()
    for line, fields in enumerate(reader, 2):
        require(len(fields) == len(VALUES_HEADER), f"{shown(path)} line {line}: unparsed {fields}")
        row, where, value, unit, _ = fields
        try:
            value = float(value)
        except ValueError:
            raise ResultsError(f"{shown(path)} line {line}: {value!r} is not a number") from None
        require(math.isfinite(value), f"{shown(path)} line {line}: {value} is not finite")
        require((row, where) not in seen, f"{shown(path)} line {line}: {row} at {where} again")
        seen.add((row, where))
        entries.append(Entry(row, where, value, unit))
    return entries


def margin(row, value):
    bounds = [value - row.min if row.min is not None else math.inf,
              row.max - value if row.max is not None else math.inf]
    return min(bounds)


def row_corners(row, corners):
    return row.corners or (["tt"] if row.samples else corners)


def split_where(row, where):
    """A place of values.csv without the row's deck parameters ("tt gain=2.0, sigma of 10
    samples" reads "tt, sigma of 10 samples"), and the folder suffix that they give."""
    head, comma, statistic = where.partition(",")
    words = head.split()
    parameters = [word for word in words if "=" in word]
    rest = [word for word in words if "=" not in word]
    found = {}
    for word in parameters:
        name, _, value = word.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            raise ResultsError(f"row {row.name} at {where}: unparsed parameter {word!r}") from None
    wanted = {name: float(value) for name, value in (row.at or {}).items()}
    require(found == wanted, f"row {row.name} at {where}: parameters {found}, the row sets {wanted}")
    suffix = "".join(f"_{word.replace('=', '_')}" for word in parameters)
    return " ".join(rest) + comma + statistic, suffix


def figure_cells(row, entries, corners):
    """Cell text at each corner, and the run folders of the bench that gave the figures.

    A row with no entry at all gives None, since its testbench has not run.
    """
    mine = [entry for entry in entries if entry.row == row.name]
    if not mine:
        return None, []
    suffixes = set()
    for k, entry in enumerate(mine):
        require(entry.unit == row.unit,
                f"row {row.name} at {entry.where} is in {entry.unit!r}, the row in {row.unit!r}")
        where, suffix = split_where(row, entry.where)
        suffixes.add(suffix)
        mine[k] = Entry(entry.row, where, entry.value, entry.unit)
    require(len(suffixes) == 1, f"row {row.name} has values at several parameter sets")
    suffix = suffixes.pop()
    scope = row_corners(row, corners)
    for corner in scope:
        require(corner in corners, f"row {row.name} names corner {corner}, which is not configured")
    by_where = {entry.where: entry for entry in mine}
    cells = {corner: "" for corner in corners}
    folders, expected = [], set()

    for corner in scope:
        if row.samples and row.statistic:
            where = f"{corner}, {row.statistic} of {row.samples} samples"
            require(where in by_where, f"row {row.name} has no {row.statistic} at {corner}")
            cells[corner] = f"{number(by_where[where].value)} ({row.statistic} of {row.samples} samples)"
            expected.add(where)
            folders += [f"{corner}{suffix}_sample_{k}" for k in range(1, row.samples + 1)]
        elif row.samples:
            wheres = [f"{corner} sample {k}" for k in range(1, row.samples + 1)]
            missing = [where for where in wheres if where not in by_where]
            require(not missing, f"row {row.name} lacks {', '.join(missing)}")
            require(row.min is not None or row.max is not None,
                    f"row {row.name} has samples but neither a limit nor a statistic, so no worst")
            worst = min(wheres, key=lambda where: margin(row, by_where[where].value))
            sample = SAMPLE.match(worst)[2]
            cells[corner] = (f"{number(by_where[worst].value)} "
                             f"(worst of {row.samples}, sample {sample})")
            expected.update(wheres)
            folders += [f"{corner}{suffix}_sample_{k}" for k in range(1, row.samples + 1)]
        else:
            require(corner in by_where, f"row {row.name} has no value at corner {corner}")
            cells[corner] = number(by_where[corner].value)
            expected.add(corner)
            folders.append(corner + suffix)

    stray = sorted(set(by_where) - expected)
    require(not stray, f"row {row.name} has values at {', '.join(stray)}, outside its corners")
    return cells, folders


def cells_of(path):
    """Cells of one run folder's cells.spice, each with the tool that extracted it or None."""
    lines = read_text(path).splitlines()
    cells = {}
    for line, following in zip(lines, lines[1:]):
        found = CELL_LINE.match(line)
        if found and following.lower().split()[:2] == [".subckt", found[1].lower()]:
            cells[found[1]] = found[3]
    require(cells, f"{shown(path)} lists no cell")
    return cells


def view(cells, drawn):
    extracted = sorted(name for name, tool in cells.items() if tool)
    if not extracted:
        text = "schematic"
    elif set(extracted) == set(drawn):
        text = "extracted core"
    else:
        text = " and ".join(extracted) + " extracted"
    if len(cells) == 1:
        text += f" ({next(iter(cells))} alone)"
    return text


def source(spec, row, folders, drawn, extracted):
    views = set()
    for folder in folders:
        cells = cells_of(spec / row.bench / folder / "cells.spice")
        views.add(view(cells, drawn))
        extracted.update((name, tool) for name, tool in cells.items() if tool)
    require(len(views) == 1, f"row {row.name} mixes views: {', '.join(sorted(views))}")
    text = views.pop()
    return f"model against {text}" if row.bench == MODEL_BENCH else text


def read_statuses(path, rows):
    """The tool's own verdict on each row, from table.md, which lists the rows in order."""
    lines = [line for line in read_text(path).splitlines() if line.startswith("|")]
    require(len(lines) >= 2, f"{shown(path)} holds no table")
    body = lines[2:]
    require(len(body) == len(rows),
            f"{shown(path)} has {len(body)} rows, the configuration {len(rows)}")
    statuses = {}
    for line, row in zip(body, rows):
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        require(len(fields) == 8, f"{shown(path)}: unparsed line {line!r}")
        require(fields[0] == row.label,
                f"{shown(path)} lists {fields[0]!r} where the configuration has row {row.name}")
        statuses[row.name] = fields[7]
    return statuses


def status(row, verdict, measured, pending):
    if verdict == "not measured":
        require(not measured, f"row {row.name} has values, but the run's table says not measured")
        word = "not measured"
    else:
        found = STATUS.match(verdict)
        require(found, f"row {row.name}: unparsed status {verdict!r}")
        require(measured, f"row {row.name} has no values, but the run's table says {verdict!r}")
        word = {"met": "met", "missed": "missed", "measured": "reported"}[found[1]]
        if found[2] and word != "reported":
            word += " (stretch)"
    return f"{word}, open" if row.name in pending else word


def limit(row):
    if row.min is not None and row.max is not None:
        text = f"{row.min:g} to {row.max:g}"
    elif row.max is not None:
        text = f"at most {row.max:g}"
    elif row.min is not None:
        text = f"at least {row.min:g}"
    else:
        text = "reported"
    if row.stretch and text != "reported":
        text += ", stretch"
    if row.samples:
        text += (f", {row.statistic} of {row.samples} samples" if row.statistic
                 else f", every one of {row.samples} samples")
    if row.corners:
        text += ", at " + " and ".join(row.corners)
    if row.at:
        text += ", " + ", ".join(f"{name} = {value:g}" for name, value in row.at.items())
    return text


# model testbench

def read_model_log(path):
    figures = {}
    for line, text in enumerate(read_text(path).splitlines(), 1):
        name, equals, value = text.partition(" = ")
        require(equals and name.isidentifier(), f"{shown(path)} line {line}: unparsed {text!r}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ResultsError(f"{shown(path)} line {line}: {value!r} is not a number") from None
        require(math.isfinite(figures[name]), f"{shown(path)} line {line}: {name} is not finite")
    missing = [name for name in MODEL_NAMES if name not in figures]
    unknown = [name for name in figures if name not in MODEL_NAMES]
    require(not missing, f"{shown(path)} lacks {', '.join(missing)}")
    require(not unknown, f"{shown(path)} gives {', '.join(unknown)}, which results.py does not describe")
    return figures


def read_model(spec, corners, allow_missing):
    folder = spec / MODEL_BENCH
    if not folder.exists():
        require(allow_missing, f"{shown(folder)} is missing, so the model testbench has not run "
                               "(--allow-missing-model writes a draft without it)")
        return None
    return {corner: read_model_log(folder / corner / "command.log") for corner in corners}


def check_model_rows(config, entries, logs):
    """Each model row of values.csv must be the figure that the testbench printed beside
    its parameters, so the two tables come from the same run."""
    for row in config.rows:
        if row.bench != MODEL_BENCH:
            continue
        name = row.figure.split(".", 1)[1]
        for entry in entries:
            if entry.row == row.name:
                require(logs is not None, f"values.csv has {row.name} but the model logs are missing")
                logged = logs.get(entry.where, {}).get(name)
                require(logged is not None and math.isclose(logged, entry.value, rel_tol=1e-5),
                        f"values.csv has {row.name} = {entry.value} at {entry.where}, "
                        f"the model testbench printed {logged}")


# drawn cells

def read_report(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ResultsError(f"{shown(path)}: {error}") from None


def drawn_cells(build, names, macro_report):
    rows = []
    for name in names:
        path = build / name / "report.json"
        report = read_report(path)
        area = report.get("figures", {}).get(f"{name}.area_um2")
        require(isinstance(area, (int, float)), f"{shown(path)} gives no {name}.area_um2")
        layout = f"build/gds/{name}.gds"
        digest = report.get("inputs", {}).get(layout)
        require(digest and digest == macro_report.get("inputs", {}).get(layout),
                f"{shown(path)} judged another {layout} than the macro's run simulated")
        checks = []
        for check in ("drc", "lvs"):
            found = report.get("checks", {}).get(check)
            require(found and found.get("items"), f"{shown(path)} has no {check} result")
            texts = "; ".join(item["text"] for item in found["items"])
            checks.append(f"{found['status']} ({texts})")
        rows.append((name, area, *checks))
    return rows


# writing

def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def results(build, allow_missing_model=False, root=ROOT):
    build = Path(build)
    config = load_config(CONFIG, root)
    pending = read_pending(root / PENDING, config.rows)
    run = build / "rolda"
    spec = run / "spec"
    macro_report = read_report(run / "report.json")
    entries = read_values(spec / "values.csv")
    statuses = read_statuses(spec / "table.md", config.rows)

    known = {row.name for row in config.rows}
    stray = sorted({entry.row for entry in entries} - known)
    require(not stray, f"values.csv has rows {', '.join(stray)}, which the configuration lacks")

    table, extracted = [], set()
    for row in config.rows:
        cells, folders = figure_cells(row, entries, config.corners)
        if cells is None:
            scope = row_corners(row, config.corners)
            cells = {corner: "not measured" if corner in scope else "" for corner in config.corners}
            where = "none"
        else:
            where = source(spec, row, folders, config.drawn, extracted)
        table.append([f"``{row.name}``, {escape(row.about)}" if row.about else f"``{row.name}``",
                      escape(limit(row)), escape(row.unit), *[cells[c] for c in config.corners],
                      where, status(row, statuses[row.name], bool(folders), pending)])

    logs = read_model(spec, config.corners, allow_missing_model)
    check_model_rows(config, entries, logs)
    drawn = drawn_cells(build, config.drawn, macro_report)

    version = macro_report.get("version")
    verdict = macro_report.get("verdict")
    require(version and verdict, f"{shown(run / 'report.json')} gives no version or verdict")
    tools = {}
    order = config.drawn + sorted({name for name, _ in extracted} - set(config.drawn))
    for name, tool in sorted(extracted, key=lambda pair: order.index(pair[0])):
        tools.setdefault(tool, []).append(name)
    views = "".join(f", {' and '.join(names)} extracted by {tool}" for tool, names in tools.items())
    option = " --allow-missing-model" if allow_missing_model else ""
    lines = [f".. generated by doc/results.py{option} from the run of ``{COMMAND}``",
             f"   (signoff {version}, verdict {verdict}{views}); edit the generator, not this file", ""]

    lines += [f"The figures are from ``{COMMAND}``. The source of each is read from the cells "
              "that its testbench simulated, and rows on the open list in signoff/pending are "
              "marked open.", ""]
    lines += list_table("Electrical characteristics",
                        ["Row", "Limit", "Unit", *config.corners, "Source", "Status"],
                        table, [34, 14, 6] + [10] * len(config.corners) + [10, 8])

    if logs is None:
        lines += [f"The model testbench has not run in this build ({shown(spec / MODEL_BENCH)} does "
                  "not exist), so the model's parameters and its comparison with the transistors "
                  "are not given.", ""]
    else:
        views = {view(cells_of(spec / MODEL_BENCH / c / "cells.spice"), config.drawn) for c in config.corners}
        require(len(views) == 1, f"the model testbench mixes views: {', '.join(sorted(views))}")
        lines += [f"The model testbench fits the Verilog-A model to the amplifier ({views.pop()}) at "
                  "each corner and runs both through the thd testbench.", ""]
        for title, described in (("Model parameters", MODEL_PARAMETERS),
                                 ("Model against transistors", MODEL_COMPARISONS)):
            rows = [[escape(text), escape(unit), *[number(logs[c][name]) for c in config.corners]]
                    for name, text, unit in described]
            lines += list_table(title, ["Figure", "Unit", *config.corners], rows,
                                [46, 12] + [14] * len(config.corners))

    rows = [[name, number(area), drc, lvs] for name, area, drc, lvs in drawn]
    rows.append(["core", number(sum(cell[1] for cell in drawn)), "", ""])
    lines += list_table("Drawn cells, from their own sign-off runs", ["Cell", "Area (um2)", "DRC", "LVS"],
                        rows, [14, 12, 30, 44])
    return "\n".join(lines).rstrip() + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="results.py")
    parser.add_argument("build", nargs="?", default=ROOT / "build" / "signoff")
    parser.add_argument("out", nargs="?", default=ROOT / "doc" / "results.rst")
    parser.add_argument("--allow-missing-model", action="store_true",
                        help="write a draft when the model testbench has not run")
    options = parser.parse_args(arguments)
    text = results(options.build, options.allow_missing_model)
    Path(options.out).write_text(text)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ResultsError as error:
        raise SystemExit(f"results.py: {error}") from None
