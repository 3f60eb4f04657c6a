import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import make_rule_cases  # noqa: E402

SCRIPT = Path(__file__).parents[1] / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The GDS cases, written afresh by make_rule_cases for this run."""
    return make_rule_cases.write_cases(tmp_path_factory.mktemp("rule_cases"))


def results(path):
    _, _, found = rules.check(path)
    return {result.rule: result for result in found}


def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("name, rule, message", [
    ("lu_far", "LU.b", "N+ 30.000 um from a tie > 20 um"),
    ("lu_well_pplus", "LU.b", "N+ 30.000 um from a tie > 20 um"),
    ("m1e_fail", "M1.e", "space 0.210 um < 0.22 um over a 5.000 um run"),
    ("m1e_nested", "M1.e", "at (100.605, 52.500) um: space 0.210 um < 0.22 um"),
    ("m2e_fail", "M2.e", "space 0.230 um < 0.24 um over a 5.000 um run"),
    ("m2e_jog", "M2.e", "space 0.220 um < 0.24 um over a 5.000 um run"),
    ("m2e_wide_jog", "M2.e", "space 0.220 um < 0.24 um over a 5.000 um run"),
    ("m4f_fail", "M4.f", "space 0.550 um < 0.6 um over a 20.000 um run"),
    ("tm2_fail", "TM2.bR", "space 4.500 um < 5 um over a 60.000 um run"),
    ("tie_unwired", "tie.vss", "at (0.500, 0.500) um: substrate tie not wired to vss by metal"),
    ("tie_on_vdd", "tie.vss", "at (0.500, 0.500) um: substrate tie not wired to vss by metal"),
    ("well_tie_unwired", "tie.vdd", "at (13.500, 0.500) um: well tie not wired to vdd by metal"),
    ("well_tie_other_well", "tie.vdd", "at (0.500, 0.500) um: well tie not wired to vdd"),
])
def test_breaking_case_fails(cases, capsys, name, rule, message):
    assert rules.main([str(cases / f"{name}.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    failed = [line.split()[0] for line in lines if " FAIL " in line and line.startswith("  ")]
    assert failed == [rule]
    violations = [line for line in lines if line.startswith(f"  {rule} ") and " FAIL " not in line]
    assert len(violations) == 1
    assert message in violations[0]
    assert lines[-1] == "verdict: FAIL, 1 of 1 files, 1 violations"


@pytest.mark.parametrize("name, rule, summary", [
    ("lu_near", "LU.b", "farthest N+ 15.000 um from a tie"),
    ("lu_bound", "LU.b", "farthest N+ 20.000 um from a tie"),
    ("lu_nwell", "LU.b", "no N+ outside NWell"),
    ("lu_blocked", "LU.b", "no N+ outside NWell"),
    ("m1e_bound", "M1.e", "closest 0.220 um"),
    ("m1e_narrow", "M1.e", "none under 0.44 um"),
    ("m1e_short", "M1.e", "none under 0.44 um"),
    ("m2e_bound", "M2.e", "closest 0.240 um"),
    ("m2e_jog_bound", "M2.e", "closest 0.240 um"),
    ("m2e_narrow", "M2.e", "none under 0.48 um"),
    ("m2e_short", "M2.e", "none under 0.48 um"),
    ("m4f_bound", "M4.f", "closest 0.600 um"),
    ("m4f_narrow", "M4.f", "none under 1.2 um"),
    ("m4f_short", "M4.f", "none under 1.2 um"),
    ("tm2_bound", "TM2.bR", "closest 5.000 um"),
    ("tm2_narrow", "TM2.bR", "none under 10 um"),
    ("tm2_short", "TM2.bR", "none under 10 um"),
    ("lu_nwell", "tie.vdd", "1 well tie, 1 on vdd"),
    ("lu_near", "tie.vss", "2 substrate ties, 2 on vss"),
    ("tie_wired", "tie.vss", "1 substrate tie, 1 on vss"),
    ("well_tie_wired", "tie.vdd", "2 well ties, 2 on vdd"),
    ("well_tie_source", "tie.vdd", "1 well tie, 0 on vdd, 1 on P+ in the same well"),
])
def test_passing_case_passes(cases, name, rule, summary):
    found = results(cases / f"{name}.gds")
    assert [result.rule for result in found.values() if result.violations] == []
    assert found[rule].summary.startswith(summary)


@pytest.mark.parametrize("name, message", [
    ("not_gds.gds", "can't read {path}: Stream has unknown format"),
    ("no_metal1.gds", "{path}: no Metal1 (8/0) in no_metal1"),
    ("no_activ.gds", "{path}: no Activ (1/0) in no_activ"),
])
def test_bad_input_fails(cases, capsys, name, message):
    path = cases / name
    with pytest.raises(rules.RuleError) as error:
        rules.check(str(path))
    assert message.format(path=path) in str(error.value)

    assert rules.main([str(path)]) == 1
    assert f"error: {message.format(path=path)}" in capsys.readouterr().out


def test_script_exit_status(cases):
    passing = run_script(cases / "lu_near.gds", cases / "m1e_bound.gds")
    assert passing.returncode == 0
    assert passing.stdout.splitlines()[-1] == "verdict: pass, 2 files"

    mixed = run_script(cases / "lu_near.gds", cases / "tm2_fail.gds", cases / "not_gds.gds")
    assert mixed.returncode == 1
    assert f"error: can't read {cases / 'not_gds.gds'}" in mixed.stdout
    assert "  TM2.bR  TopMetal2 FAIL " in mixed.stdout
    assert mixed.stdout.splitlines()[-1] == "verdict: FAIL, 2 of 3 files, 1 violations"

    assert run_script().returncode == 2
