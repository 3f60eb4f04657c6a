"""Write doc/crossings.rst from the values of a `make crossings` run.

    python3 crossings/table.py VALUES_CSV OUTPUT_RST
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings/rolda_crossings.toml"


def rows_of(path):
    return {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"{row['min']:g} at least"
    elif "max" in row:
        text = f"{row['max']:g} at most"
    else:
        text = "reported"
    if row.get("stretch") and ("min" in row or "max" in row):
        text += " (reported)"
    text += f" {row['unit']}"
    if row.get("samples"):
        text += f", {row.get('statistic', 'worst')} of {row['samples']} samples"
    return text


def read_values(values_path, rows, corners):
    # a sampled row's place reads "corner, sigma of 10 samples", and a row with its
    # own deck parameters "corner gain=2.0"
    values, netlists = {}, set()
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].split()[0]
            if record["row"] not in rows or corner not in corners:
                raise SystemExit(f"{values_path}: unexpected row {record['row']} at {record['where']}")
            values[record["row"], corner] = float(record["value"])
            netlists.add(record["netlist"])
    return values, netlists


def drawn_cells(config):
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    return [cell["name"] for path in includes
            for cell in tomllib.loads((ROOT / path).read_text()).get("cell", []) if cell.get("layout")]


def main(values_path, output_path):
    config = tomllib.loads(CONFIG.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    rows = rows_of(CONFIG)
    values, netlists = read_values(values_path, rows, corners)

    table = []
    for name, row in rows.items():
        cells = [f"{values[name, corner]:.4g}" if (name, corner) in values else "no figure"
                 for corner in corners]
        table.append([name, limit_text(row)] + cells)

    corner_lines = []
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        corner_lines.append(f"   * - {corner['name']}\n     - {corner['process']}\n"
                            f"     - {corner['vdd']:g} V\n     - {corner['temp']:g} C\n"
                            f"     - {passives}")

    source = " and ".join(sorted(netlists)) or "no netlist"
    drawn = drawn_cells(config)
    if drawn:
        source_text = [f"The run labels its figures {source}, because the other blocks are simulated",
                       f"from their schematics, while {' and '.join(drawn)} are simulated from",
                       "their extracted layouts (wiring capacitance only)."]
    else:
        source_text = [f"Figures come from the {source} netlists of the cells, as the run reported them."]

    lines = [
        "Corner crossings",
        "================",
        "",
        "The testbenches are run once at each crossing of the supply, temperature and",
        "passive ranges below, outside CI, by ``make crossings``. The run is",
        "``signoff run crossings/rolda_crossings.toml``, which judges every figure against",
        "its row. The rows carry the bounds of the rows of the same name in",
        "signoff/rolda.limits.toml, signoff/rolda_gain2.limits.toml and signoff/rolda.toml,",
        "and the verdict with every miss",
        "is in the run's report (build/crossings/report.json).",
        *source_text,
        "This file is generated from the run's values by crossings/table.py.",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Corner\n     - MOS\n     - Supply\n     - Temperature\n     - rppd and cap_cmim",
        *corner_lines,
        "",
        ".. list-table:: Figures",
        "   :header-rows: 1",
        "",
        "   * - Row\n     - Limit\n" + "\n".join(f"     - {corner}" for corner in corners),
    ]
    for entry in table:
        lines.append("   * - " + "\n     - ".join(entry))
    Path(output_path).write_text("\n".join(lines) + "\n")
    missing = sum(cell == "no figure" for entry in table for cell in entry[2:])
    print(f"{output_path}: {len(rows)} rows at {len(corners)} corners, {missing} without a figure")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: table.py VALUES_CSV OUTPUT_RST")
    main(*sys.argv[1:])
