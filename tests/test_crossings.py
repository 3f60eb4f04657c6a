import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
_spec = importlib.util.spec_from_file_location("table", ROOT / "crossings" / "table.py")
table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(table)

SIGNOFF_ROWS = {}
for _path in ("signoff/rolda.limits.toml", "signoff/rolda_gain2.limits.toml", "signoff/rolda.toml"):
    SIGNOFF_ROWS.update(table.rows_of(ROOT / _path))
CROSSING_ROWS = table.rows_of(table.CONFIG)
CORNERS = [corner["name"] for corner in tomllib.loads(table.CONFIG.read_text())["corner"]]


@pytest.mark.parametrize("name", sorted(CROSSING_ROWS))
def test_row_bounds_follow_signoff(name):
    assert name in SIGNOFF_ROWS, f"no row {name} in signoff/"
    for key in ("figure", "min", "max", "samples", "statistic", "at"):
        assert CROSSING_ROWS[name].get(key) == SIGNOFF_ROWS[name].get(key), key


def test_sampled_rows_name_every_crossing():
    for row in CROSSING_ROWS.values():
        if row.get("samples"):
            assert sorted(row.get("corners", [])) == sorted(CORNERS), row["name"]


def values_text(records):
    return "row,where,value,unit,netlist\n" + "".join(
        f'{row},"{where}",{value},{unit},schematic\n' for row, where, value, unit in records)


def test_table_from_values(tmp_path):
    first, second = CORNERS[:2]
    values = tmp_path / "values.csv"
    values.write_text(values_text([
        ("function", first, -0.99941, "V/V"),
        ("function", second, -1.0077, "V/V"),
        ("offset", f"{first}, sigma of 10 samples", 2.5336187, "mV"),
        ("function_gain2", f"{second} gain=2.0", -1.9603, "V/V"),
    ]))
    output = tmp_path / "crossings.rst"
    table.main(values, output)
    text = output.read_text()
    function = text.split("   * - function\n")[1].split("   * - ")[0]
    assert "-1.03 to -0.97 V/V" in function
    assert "- -0.9994\n" in function and "- -1.008\n" in function
    assert function.count("no figure") == len(CORNERS) - 2
    offset = text.split("   * - offset\n")[1].split("   * - ")[0]
    assert "reported mV, sigma of 10 samples" in offset
    assert "- 2.534\n" in offset
    gain2 = text.split("   * - function_gain2\n")[1].split("   * - ")[0]
    assert gain2.count("no figure") == len(CORNERS) - 1
    assert "     - no figure\n     - -1.96\n" in gain2
    assert "(missed)" not in text and "Misses" not in text


def test_unknown_row_refused(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(values_text([("gain_typo", CORNERS[0], 1.0, "V/V")]))
    with pytest.raises(SystemExit, match="unexpected row gain_typo"):
        table.main(values, tmp_path / "crossings.rst")


def test_unknown_corner_refused(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(values_text([("function", "tt", -1.0, "V/V")]))
    with pytest.raises(SystemExit, match="unexpected row function at tt"):
        table.main(values, tmp_path / "crossings.rst")
