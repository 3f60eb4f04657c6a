import sys
from pathlib import Path

import numpy as np
import pytest

from measure import rawfile

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import make_cases  # noqa: E402

RESISTANCE = 1e3
CAPACITANCE = 1e-9


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The rawfile cases, written afresh by ngspice and make_cases for this run."""
    return make_cases.write_cases(tmp_path_factory.mktemp("cases"))


@pytest.fixture(scope="module")
def binary_plots(cases):
    return rawfile.read(cases / "rc_binary.raw")


@pytest.fixture(scope="module")
def ascii_plots(cases):
    return rawfile.read(cases / "rc_ascii.raw")


def test_plots_and_names(binary_plots):
    assert [plot.name for plot in binary_plots] == ["Transient Analysis", "AC Analysis"]
    assert [plot.scale for plot in binary_plots] == ["time", "frequency"]
    assert binary_plots[0].title.startswith("rc deck")
    assert list(binary_plots[0].vectors) == ["time", "v(in)", "v(out)", "i(vin)"]


def test_real_and_complex(binary_plots):
    transient, ac = binary_plots
    assert transient["v(out)"].dtype == float
    assert ac["v(out)"].dtype == complex
    assert ac["frequency"].dtype == float
    assert transient["time"][0] == 0
    assert transient["time"][-1] == pytest.approx(2e-6)


def test_ac_matches_rc_response(binary_plots):
    ac = binary_plots[1]
    f = ac["frequency"]
    np.testing.assert_allclose(f, np.logspace(3, 6, 7), rtol=1e-12)
    expected = 1 / (1 + 2j * np.pi * f * RESISTANCE * CAPACITANCE)
    np.testing.assert_allclose(ac["v(out)"] / ac["v(in)"], expected, rtol=1e-9)


def test_binary_and_ascii_agree(binary_plots, ascii_plots):
    assert len(binary_plots) == len(ascii_plots)
    for left, right in zip(binary_plots, ascii_plots):
        assert (left.title, left.name, left.scale) == (right.title, right.name, right.scale)
        assert list(left.vectors) == list(right.vectors)
        for name in left.vectors:
            assert left[name].dtype == right[name].dtype
            np.testing.assert_allclose(left[name], right[name], rtol=1e-13, atol=1e-300)


def test_batch_rawfile(cases, binary_plots):
    plot = rawfile.read_one(cases / "rc_batch.raw")
    assert plot.name == "Transient Analysis"
    np.testing.assert_allclose(plot["v(out)"], binary_plots[0]["v(out)"], rtol=1e-12)


def test_lookup_ignores_case(binary_plots):
    assert binary_plots[0]["V(OUT)"] is binary_plots[0]["v(out)"]
    assert binary_plots[0].vector("Time") is binary_plots[0]["time"]
    with pytest.raises(KeyError, match="v\\(missing\\)"):
        binary_plots[0]["v(missing)"]


def test_read_one_refuses_several_plots(cases):
    with pytest.raises(rawfile.RawfileError, match="expected one plot, found 2"):
        rawfile.read_one(cases / "rc_binary.raw")


@pytest.mark.parametrize("name, message", [
    ("truncated_header.raw", "truncated in the variable list"),
    ("truncated_binary.raw", "truncated after 20 of 41 points"),
    ("truncated_ascii.raw", "truncated after 5 of 41 points"),
    ("truncated_last_value.raw", "truncated after 6 of 7 points"),
    ("garbled_header.raw", "bad header line 5: 'Flags= real'"),
    ("garbled_count.raw", "wrong No. Points"),
    ("garbled_value.raw", "bad value '1.#QNAN' at line 29"),
])
def test_broken_files_fail(cases, name, message):
    with pytest.raises(rawfile.RawfileError, match=name) as error:
        rawfile.read(cases / name)
    assert message in str(error.value)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawfileError, match="empty"):
        rawfile.read(path)


def test_leftover_data_fails(cases, tmp_path):
    path = tmp_path / "leftover.raw"
    path.write_bytes((cases / "rc_ascii.raw").read_bytes() + b" 7\t1.0,0.0\n")
    with pytest.raises(rawfile.RawfileError, match="unexpected data after plot 'AC Analysis'"):
        rawfile.read(path)
