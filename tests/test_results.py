import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
_spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(results)

CORNERS = ["tt", "ss_cold", "ff_hot"]
GAIN = results.Row(name="gain", figure="func.gain", unit="V/V", min=-1.03, max=-0.97)
SUPPLY = results.Row(name="supply", figure="supply.idd_on_ma", unit="mA", max=1.0, corners=["tt"])
THD = results.Row(name="thd_mismatch", figure="thd.thd_db", unit="dB", max=-74, samples=3)
MARGIN = results.Row(name="margin", figure="wake.sat_margin_mv", unit="mV", min=0, samples=3)
OFFSET = results.Row(name="offset", figure="offset.vos_mv", unit="mV", stretch=True, samples=3,
                     statistic="sigma")
VALUES = """row,where,value,unit,netlist
gain,tt,-0.999416,V/V,schematic
gain,ss_cold,-1.00772,V/V,schematic
gain,ff_hot,-0.989586,V/V,schematic
supply,tt,0.8172814,mA,schematic
offset,"tt, sigma of 3 samples",3.2331692962288754,mV,schematic
"""


def write_values(folder, text):
    path = folder / "values.csv"
    path.write_text(text)
    return results.read_values(path)


def samples(row, values):
    return "".join(f"{row.name},tt sample {k},{value},{row.unit},schematic\n"
                   for k, value in enumerate(values, 1))


def write_log(folder, **changes):
    figures = {name: 1.5 for name in results.MODEL_NAMES}
    figures.update(thd_delta_db=0.942629, thd_model_db=-109.334, flicker_corner_hz=357569)
    figures.update(changes)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "command.log"
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None))
    return path


def test_corner_figures(tmp_path):
    entries = write_values(tmp_path, VALUES)
    cells, folders = results.figure_cells(GAIN, entries, CORNERS)
    assert cells == {"tt": "-0.9994", "ss_cold": "-1.008", "ff_hot": "-0.9896"}
    assert folders == CORNERS
    cells, _ = results.figure_cells(SUPPLY, entries, CORNERS)
    assert cells == {"tt": "0.8173", "ss_cold": "", "ff_hot": ""}


def test_statistic_as_given(tmp_path):
    entries = write_values(tmp_path, VALUES)
    cells, folders = results.figure_cells(OFFSET, entries, CORNERS)
    assert cells["tt"] == "3.233 (sigma of 3 samples)"
    assert folders == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]


@pytest.mark.parametrize("row, values, cell", [
    (THD, [-108.457, -107.098, -109.664], "-107.1 (worst of 3, sample 2)"),
    (THD, [-109.664, -107.098, -108.457], "-107.1 (worst of 3, sample 2)"),
    (MARGIN, [49.0, 24.9, 61.0], "24.90 (worst of 3, sample 2)"),
    (MARGIN, [61.0, 24.9, 49.0], "24.90 (worst of 3, sample 2)"),
])
def test_worst_sample(tmp_path, row, values, cell):
    entries = write_values(tmp_path, VALUES + samples(row, values))
    cells, _ = results.figure_cells(row, entries, CORNERS)
    assert cells["tt"] == cell


def test_row_without_values_is_not_measured(tmp_path):
    entries = write_values(tmp_path, VALUES)
    model = results.Row(name="model_thd", figure="model.thd_delta_db", unit="dB", max=3)
    assert results.figure_cells(model, entries, CORNERS) == (None, [])
    assert results.status(model, "not measured", False, set()) == "not measured"
    assert results.status(model, "not measured", False, {"model_thd"}) == "not measured, open"


def test_missing_corner_fails(tmp_path):
    entries = write_values(tmp_path, VALUES.replace("gain,ss_cold,-1.00772,V/V,schematic\n", ""))
    with pytest.raises(results.ResultsError, match="no value at corner ss_cold"):
        results.figure_cells(GAIN, entries, CORNERS)


def test_missing_sample_fails(tmp_path):
    entries = write_values(tmp_path, VALUES + samples(THD, [-108.4, -107.1]))
    with pytest.raises(results.ResultsError, match="lacks tt sample 3"):
        results.figure_cells(THD, entries, CORNERS)


@pytest.mark.parametrize("line", ["gain,tt,-0.99x,V/V,schematic", "gain,tt,-0.99",
                                  "gain,tt,nan,V/V,schematic"])
def test_garbled_values_line_fails(tmp_path, line):
    with pytest.raises(results.ResultsError):
        write_values(tmp_path, VALUES.replace("gain,tt,-0.999416,V/V,schematic", line))


def test_status_words():
    assert results.status(GAIN, "met on the schematic", True, set()) == "met"
    assert results.status(GAIN, "missed on the schematic", True, {"gain"}) == "missed, open"
    assert results.status(OFFSET, "measured on the schematic (stretch)", True, set()) == "reported"
    with pytest.raises(results.ResultsError, match="unparsed status"):
        results.status(GAIN, "passed", True, set())


def test_model_log(tmp_path):
    figures = results.read_model_log(write_log(tmp_path / "tt"))
    assert figures["thd_delta_db"] == 0.942629
    assert results.number(figures["thd_model_db"]) == "-109.3"
    assert results.number(figures["flicker_corner_hz"]) == "357600"
    assert results.number(1.41439e-05) == "1.414e-05"
    assert results.number(0.002492254) == "0.002492"


@pytest.mark.parametrize("garble", ["gm1_ms = 0.59x", "gm1_ms: 0.59", "gm1_ms =",
                                    "warning: fit did not converge"])
def test_garbled_log_line_fails(tmp_path, garble):
    path = write_log(tmp_path / "tt")
    path.write_text(path.read_text().replace("gm1_ms = 1.5", garble))
    with pytest.raises(results.ResultsError):
        results.read_model_log(path)


def test_log_without_a_figure_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="lacks gm1_ms"):
        results.read_model_log(write_log(tmp_path / "tt", gm1_ms=None))


def test_model_corner_missing_fails(tmp_path):
    for corner in ("tt", "ff_hot"):
        write_log(tmp_path / "model" / corner)
    with pytest.raises(results.ResultsError, match="ss_cold/command.log is missing"):
        results.read_model(tmp_path, CORNERS, allow_missing=True)


def test_model_logs_missing(tmp_path):
    assert results.read_model(tmp_path, CORNERS, allow_missing=True) is None
    with pytest.raises(results.ResultsError, match="missing"):
        results.read_model(tmp_path, CORNERS, allow_missing=False)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="values.csv is missing"):
        results.read_values(tmp_path / "values.csv")


GAIN2 = results.Row(name="gain2", figure="func.gain", unit="V/V", min=-2.06, max=-1.94, at={"gain": 2})
THD2 = results.Row(name="thd_mismatch_gain2", figure="thd.thd_db", unit="dB", max=-74, samples=3,
                   at={"gain": 2})
VALUES_GAIN2 = """gain2,tt gain=2,-1.9987,V/V,schematic
gain2,ss_cold gain=2,-2.0312,V/V,schematic
gain2,ff_hot gain=2,-1.9603,V/V,schematic
"""


def test_row_with_deck_parameters(tmp_path):
    entries = write_values(tmp_path, VALUES + VALUES_GAIN2)
    cells, folders = results.figure_cells(GAIN2, entries, CORNERS)
    assert cells == {"tt": "-1.999", "ss_cold": "-2.031", "ff_hot": "-1.960"}
    assert folders == ["tt_gain_2", "ss_cold_gain_2", "ff_hot_gain_2"]
    assert results.limit(GAIN2) == "-2.06 to -1.94, gain = 2"


@pytest.mark.parametrize("values", [[-104.2, -103.1, -105.0], [-105.0, -103.1, -104.2]])
def test_worst_sample_with_deck_parameters(tmp_path, values):
    text = "".join(f"{THD2.name},tt gain=2 sample {k},{value},dB,schematic\n"
                   for k, value in enumerate(values, 1))
    entries = write_values(tmp_path, VALUES + text)
    cells, folders = results.figure_cells(THD2, entries, CORNERS)
    assert cells["tt"] == "-103.1 (worst of 3, sample 2)"
    assert folders[1] == "tt_gain_2_sample_2"


def test_values_at_other_parameters_fail(tmp_path):
    entries = write_values(tmp_path, VALUES + VALUES_GAIN2.replace("ss_cold gain=2", "ss_cold gain=1.0"))
    with pytest.raises(results.ResultsError, match="the row sets"):
        results.figure_cells(GAIN2, entries, CORNERS)
    with pytest.raises(results.ResultsError, match="the row sets"):
        results.figure_cells(GAIN, write_values(tmp_path, VALUES.replace("gain,tt,", 'gain,"tt gain=2",')),
                             CORNERS)
