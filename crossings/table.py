"""Write doc/crossings.rst from the values of a `make crossings` run.

    python3 crossings/table.py VALUES_CSV OUTPUT_RST
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "crossings/rolda_crossings.toml"
BOUND_SOURCES = (ROOT / "signoff/rolda.limits.toml", ROOT / "signoff/rolda.toml")
COMMAND = "make crossings"


def rows_of(path):
    return {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}


def check_bounds(rows):
    """Every crossing row must carry the bounds of the row of the same name that CI judges."""
    judged = {}
    for path in BOUND_SOURCES:
        judged.update(rows_of(path))
    for name, row in rows.items():
        if name not in judged:
            raise SystemExit(f"crossing row {name} has no row of that name in signoff/")
        for key in ("figure", "min", "max"):
            if row.get(key) != judged[name].get(key):
                raise SystemExit(f"crossing row {name}: {key} is {row.get(key)!r}, "
                                 f"signoff/ has {judged[name].get(key)!r}")


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"{row['min']:g} at least"
    if "max" in row:
        return f"{row['max']:g} at most"
    return "reported"


def verdict(row, value):
    low = row.get("min", -float("inf"))
    high = row.get("max", float("inf"))
    return low <= value <= high


def main(values_path, output_path):
    config = tomllib.loads(CONFIG.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    rows = rows_of(CONFIG)
    check_bounds(rows)

    values, netlists = {}, set()
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in rows or record["where"] not in corners:
                raise SystemExit(f"{values_path}: unexpected row {record['row']} at {record['where']}")
            values[record["row"], record["where"]] = float(record["value"])
            netlists.add(record["netlist"])

    misses, table = [], []
    for name, row in rows.items():
        cells = []
        for corner in corners:
            if (name, corner) not in values:
                cells.append("no figure")
                misses.append(f"{name} at {corner}: the run gave no figure")
                continue
            value = values[name, corner]
            met = verdict(row, value)
            cells.append(f"{value:.4g}" + ("" if met else " (missed)"))
            if not met and not row.get("stretch"):
                misses.append(f"{name} at {corner}: {value:.4g} {row['unit']}, limit {limit_text(row)}")
        limit = limit_text(row) + (" (reported)" if row.get("stretch") and "max" in row else "")
        table.append([name, f"{limit} {row['unit']}"] + cells)

    corner_lines = []
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        corner_lines.append(f"   * - {corner['name']}\n     - {corner['process']}\n"
                            f"     - {corner['vdd']:g} V\n     - {corner['temp']:g} C\n"
                            f"     - {passives}")

    source = " and ".join(sorted(netlists)) or "no netlist"
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    drawn = [cell["name"] for path in includes
             for cell in tomllib.loads((ROOT / path).read_text()).get("cell", []) if cell.get("layout")]
    if drawn:
        extracted = " and ".join(drawn)
        source_text = [f"same name in the sign-off configuration. The run labels its figures {source},",
                       f"because the other blocks are simulated from their schematics, while {extracted}",
                       "are simulated from their extracted layouts (wiring capacitance only)."]
    else:
        source_text = [f"same name in the sign-off configuration. Figures come from the {source}",
                       "netlists of the cells, as the run reported them."]
    lines = [
        "Corner crossings",
        "================",
        "",
        f"This file is written by ``{COMMAND}`` (crossings/table.py), which runs the",
        "testbenches below once at each crossing of the supply, temperature and passive",
        "ranges, outside CI, and judges each figure against the bound of the row of the",
        *source_text,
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
    lines += ["", "Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["None."]
    Path(output_path).write_text("\n".join(lines) + "\n")
    print(f"{output_path}: {len(rows)} rows at {len(corners)} corners, {len(misses)} misses")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: table.py VALUES_CSV OUTPUT_RST")
    main(*sys.argv[1:])
