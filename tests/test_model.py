import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from measure import rawfile, spectrum
from model import bench, extract

F0 = 50e3
LIMIT_DB = 3


def sine_with_hd3(hd3_db, amplitude=1.5, periods=2, points=4000):
    t = np.linspace(0, periods / F0, points)
    third = amplitude * 10 ** (hd3_db / 20)
    return t, amplitude * np.sin(2 * np.pi * F0 * t) + third * np.sin(6 * np.pi * F0 * t + 0.3)


def thd(hd3_db):
    t, y = sine_with_hd3(hd3_db)
    return spectrum.thd_db(t, y, F0, periods=2)


def plot(scale, **vectors):
    return rawfile.Plot("test", "test", scale, {scale: vectors.pop(scale), **vectors})


# THD, settling and margin differences
def test_equal_thd_reads_zero():
    assert bench.thd_delta_db(thd(-108), thd(-108)) == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("model_db, transistor_db", [(-98, -108), (-118, -108), (-104, -100), (-100, -104)])
def test_thd_delta_is_the_distance(model_db, transistor_db):
    delta = bench.thd_delta_db(thd(model_db), thd(transistor_db))
    assert delta == pytest.approx(abs(model_db - transistor_db), abs=0.1)


def test_model_ten_db_off_fails_the_limit():
    assert bench.thd_delta_db(thd(-98), thd(-108)) > LIMIT_DB


@pytest.mark.parametrize("figure", [bench.thd_delta_db, bench.pm_delta_deg, bench.settle_delta_pct])
@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_missing_figure_fails(figure, bad):
    with pytest.raises(ValueError):
        figure(bad, 60)
    with pytest.raises(ValueError):
        figure(60, bad)


@pytest.mark.parametrize("model_ns, expected", [(66, 10), (54, 10), (60, 0), (120, 100)])
def test_settle_delta_is_percent_of_the_transistors(model_ns, expected):
    assert bench.settle_delta_pct(model_ns, 60) == pytest.approx(expected)


def test_settle_delta_needs_a_transistor_time():
    with pytest.raises(ValueError):
        bench.settle_delta_pct(50, 0)
    with pytest.raises(ValueError):
        bench.settle_delta_pct(-1, 50)


@pytest.mark.parametrize("model_deg, expected", [(84.0, 6.7), (70.6, 6.7), (77.3, 0)])
def test_pm_delta(model_deg, expected):
    assert bench.pm_delta_deg(model_deg, 77.3) == pytest.approx(expected)


def step_record(tau, size=-bench.STEP_V, stop=0.6e-6):
    t = np.linspace(0, stop, 60001)
    after = np.clip(t - bench.STEP_EDGE_S, 0, None)
    y = bench.STEP_V / 2 + size * (1 - np.exp(-after / tau))
    return t, y


def test_settling_of_an_exponential_step():
    tau = 8e-9
    t, y = step_record(tau)
    expected = tau * math.log(bench.STEP_V / bench.BAND_V) * 1e9
    assert bench.settling_ns(t, y) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("size", [bench.STEP_V, -bench.STEP_V / 2, -2 * bench.STEP_V])
def test_settling_of_the_wrong_step_fails(size):
    t, y = step_record(8e-9, size)
    with pytest.raises(ValueError):
        bench.settling_ns(t, y)


def test_settling_that_never_ends_fails():
    t, y = step_record(8e-9)
    y = y + 0.1 * t / t[-1]
    with pytest.raises(ValueError):
        bench.settling_ns(t, y)


def test_phase_margin_reads_the_differential_loop():
    # an integrator with a second pole, 60 degrees at crossover, and a common-mode loop of 45;
    # both injections read 2 T + 1, which double_injection turns back into T
    f = np.logspace(3, 9, 601)
    crossover = 30e6

    def loop_gain(margin_deg):
        pole = crossover / math.tan(math.radians(90 - margin_deg))
        unity = crossover * math.sqrt(1 + (crossover / pole) ** 2)
        return unity / (1j * f) / (1 + 1j * f / pole)

    dm, cm = 2 * loop_gain(60) + 1, 2 * loop_gain(45) + 1
    data = plot("frequency", frequency=f, tv_dm=dm, ti_dm=dm, tv_cm=cm, ti_cm=cm)
    margin, found = bench.phase_margin(data)
    assert margin == pytest.approx(60, abs=0.2)
    assert found == pytest.approx(crossover, rel=0.01)


# parameter fits on circuits with a known answer
PARAMETERS = dict(gm1=0.66e-3, g1=340e-9, c1=180e-15, fold_hz=800e6,
                  gm2=1.65e-3, go2=17e-6, co=87e-15, cc=1.95e-12, rz=825, cgd=63e-15,
                  gmc=70e-6, cm_hz=19e6)


def half_circuit(f, p, load_ohm=10e3, load_f=2e-12):
    """u, vo and output current of the half circuit for 1 V of vid, with a resistive and
    capacitive load."""
    s = 2j * np.pi * f
    y = extract.miller_admittance(s, p["cc"], p["rz"], p["cgd"])
    load = 1 / load_ohm + s * load_f
    a11 = p["g1"] + s * p["c1"] + y
    a12 = -y
    a21 = p["gm2"] - y
    a22 = p["go2"] + s * p["co"] + y + load
    drive = -p["gm1"] / 2 / (1 + s / (2 * np.pi * p["fold_hz"]))
    det = a11 * a22 - a12 * a21
    u = drive * a22 / det
    vo = -a21 * drive / det
    return np.ones_like(s), u, vo, load * vo


def test_second_stage_is_recovered_from_one_load():
    f = np.logspace(3, 8, 51)
    _, u, vo, current = half_circuit(f, PARAMETERS)
    stage, error = extract.fit_second_stage(f, [(u, vo, current)], co=PARAMETERS["co"])
    for name in ("gm2", "go2", "cc", "rz", "cgd"):
        assert stage[name] == pytest.approx(PARAMETERS[name], rel=0.01), name
    assert stage["co"] == PARAMETERS["co"]
    assert error < 1e-6


def test_second_stage_with_the_current_reversed_does_not_fit():
    f = np.logspace(3, 8, 51)
    _, u, vo, current = half_circuit(f, PARAMETERS)
    stage, error = extract.fit_second_stage(f, [(u, vo, -current)], co=PARAMETERS["co"])
    assert error > 1e-3
    assert stage["gm2"] != pytest.approx(PARAMETERS["gm2"], rel=0.1)


def test_first_stage_is_recovered():
    f = np.logspace(3, 8, 51)
    vid, u, vo, _ = half_circuit(f, PARAMETERS)
    stage, error = extract.fit_first_stage(f, vid, u, vo, PARAMETERS, c1=PARAMETERS["c1"])
    for name in ("gm1", "g1", "fold_hz"):
        assert stage[name] == pytest.approx(PARAMETERS[name], rel=0.01), name
    assert error < 1e-6


def test_first_stage_with_c1_doubled_reads_a_poor_fit():
    f = np.logspace(3, 8, 51)
    vid, u, vo, _ = half_circuit(f, PARAMETERS)
    _, error = extract.fit_first_stage(f, vid, u, vo, PARAMETERS, c1=2 * PARAMETERS["c1"])
    assert error > 1e-3


def test_capacitance_must_not_be_negative():
    f = np.logspace(3, 8, 11)
    vid, u, vo, current = half_circuit(f, PARAMETERS)
    with pytest.raises(ValueError):
        extract.fit_second_stage(f, [(u, vo, current)], co=-1e-15)
    with pytest.raises(ValueError):
        extract.fit_first_stage(f, vid, u, vo, PARAMETERS, c1=float("nan"))


def test_common_mode_loop_is_recovered():
    # any common-mode u and vo: the error that the loop must see to inject their current
    f = np.logspace(5, np.log10(30e6), 31)
    s = 2j * np.pi * f
    p = PARAMETERS
    u = 1e-3 / (1 + s / (2 * np.pi * 3e6))
    vo = -8 * u / (1 + s / (2 * np.pi * 50e6))
    injected = u * (p["g1"] + s * p["c1"]) + extract.miller_admittance(s, p["cc"], p["rz"], p["cgd"]) * (u - vo)
    error = injected * (1 + s / (2 * np.pi * p["cm_hz"])) / p["gmc"]
    loop, fit = extract.fit_common_mode(f, error, u, vo, p)
    assert loop["gmc"] == pytest.approx(p["gmc"], rel=0.01)
    assert loop["cm_hz"] == pytest.approx(p["cm_hz"], rel=0.01)
    assert fit < 1e-6

    flipped, fit = extract.fit_common_mode(f, -error, u, vo, p)
    assert fit > 0.1


# the class-A output stage
STAGE = dict(gm2=1.65e-3, a2=1.06, a3=-3.9, a4=-22, a5=-98, ulo=-0.065, uhi=0.059,
             iload=262e-6, imax=28e-3, vdd=3.3, vdsat=0.175, vdsat_exponent=0.5, vdsat_load=0.1,
             vknee=0.045, go2=17e-6, vocm=1.4)


def test_saturated_current_is_the_polynomial_inside_its_range():
    u = np.linspace(STAGE["ulo"], STAGE["uhi"], 51)
    value, _ = extract.polynomial(u, STAGE)
    assert extract.saturated_current(u, STAGE) == pytest.approx(STAGE["iload"] + STAGE["gm2"] * value, rel=1e-12)


def test_saturated_current_rises_smoothly_and_stays_between_zero_and_imax():
    u = np.linspace(-3, 3, 600001)
    current = extract.saturated_current(u, STAGE)
    slope = np.diff(current) / np.diff(u)
    assert np.all(slope > 0)
    assert np.all(current > 0) and np.all(current < STAGE["imax"])
    assert current[0] < 1e-9 * STAGE["iload"]
    assert extract.saturated_current(1e3, STAGE) == pytest.approx(STAGE["imax"], rel=1e-3)
    # no step in the slope where the polynomial ends
    for end in (STAGE["ulo"], STAGE["uhi"]):
        k = np.searchsorted(u, end)
        assert slope[k + 1] == pytest.approx(slope[k - 2], rel=1e-3)


def test_pull_up_never_exceeds_the_load_current():
    u, vo = np.meshgrid(np.linspace(-3, 0.5, 351), np.linspace(0, STAGE["vdd"], 331))
    pull_up = -extract.output_current(u, vo, STAGE)
    assert np.max(pull_up) <= STAGE["iload"]
    assert np.max(pull_up) > 0.99 * STAGE["iload"]


def test_pull_down_is_large_but_finite():
    u = np.linspace(0, 3, 301)
    pull_down = extract.output_current(u, np.full_like(u, 1.4), STAGE)
    assert pull_down[-1] > 20 * STAGE["iload"]
    assert np.all(pull_down < STAGE["imax"])


def test_driver_leaves_saturation_near_the_bottom():
    u = np.full(4, 0.15)
    vo = np.array([1.4, 0.6, 0.2, 0.02])
    driver = extract.driver_current(u, vo, STAGE)
    assert driver[1] == pytest.approx(driver[0], rel=0.02)
    assert driver[2] < 0.9 * driver[0]
    assert driver[3] < 0.2 * driver[0]
    assert np.all(np.diff(driver) < 0)


def test_load_leaves_saturation_near_the_supply():
    vo = np.array([1.4, STAGE["vdd"] - 0.5, STAGE["vdd"] - 0.02, STAGE["vdd"]])
    load = extract.load_current(vo, STAGE)
    assert load[0] == pytest.approx(STAGE["iload"], rel=1e-3)
    assert load[2] < 0.8 * STAGE["iload"]
    assert load[3] == pytest.approx(0, abs=1e-9)


def sweep_points(p, u):
    """Output currents along a load line: the output current of the stage balances a 10 kOhm
    load to vocm, so vo follows u."""
    vo = np.empty_like(u)
    for k, value in enumerate(u):
        low, high = 0.0, p["vdd"]
        for _ in range(80):
            middle = (low + high) / 2
            sink = extract.output_current(np.array([value]), np.array([middle]), p)[0] + p["go2"] * (middle - p["vocm"])
            if sink + (middle - p["vocm"]) / 10e3 > 0:
                high = middle
            else:
                low = middle
        vo[k] = (low + high) / 2
    current = -(extract.output_current(u, vo, p) + p["go2"] * (vo - p["vocm"]))
    return vo, current


@pytest.mark.parametrize("a3", [-3.9, 3.9])
def test_nonlinearity_is_recovered_with_either_sign(a3):
    p = dict(STAGE, a3=a3)
    u = np.linspace(p["ulo"], p["uhi"], 41)
    vo, current = sweep_points(p, u)
    curve, error = extract.fit_nonlinearity(u, vo, current, p)
    assert curve["gm2"] == pytest.approx(p["gm2"], rel=1e-4)
    for name in ("a2", "a3"):
        assert curve[name] == pytest.approx(p[name], rel=1e-3), name
    assert (curve["ulo"], curve["uhi"]) == (u.min(), u.max())
    assert error < 1e-6


def test_nonlinearity_needs_points():
    with pytest.raises(ValueError):
        extract.fit_nonlinearity([0.0, 0.01], [1.4, 1.3], [0.0, 1e-5], STAGE)


def test_nonlinearity_that_folds_back_fails():
    u = np.linspace(-0.06, 0.06, 41)
    vo = 1.4 - 10 * u
    current = -STAGE["gm2"] * (u - 200 * u ** 3) - STAGE["go2"] * (vo - 1.4)
    with pytest.raises(ValueError):
        extract.fit_nonlinearity(u, vo, current, STAGE)


def test_knee_is_recovered():
    p = dict(STAGE, vdsat=0.2, vdsat_exponent=0.4, vdsat_load=0.15, vknee=0.03)
    u = np.concatenate([np.linspace(-0.15, p["ulo"], 12), np.linspace(p["uhi"], 0.5, 20)])
    vo, current = sweep_points(p, u)
    start = dict(p, vdsat=0.25, vdsat_exponent=0.5, vdsat_load=0.25, vknee=0.02)
    knee, error = extract.fit_knee(u, vo, current, start)
    for name in ("vdsat", "vdsat_exponent", "vdsat_load", "vknee"):
        assert knee[name] == pytest.approx(p[name], rel=0.02), name
    assert error < 1e-6


def test_largest_current_by_the_square_law():
    p = dict(iload=250e-6, vdsat=0.25)
    assert extract.largest_current(p, 3.3, 0.9) == pytest.approx(250e-6 * (2.65 / 0.25) ** 2)
    with pytest.raises(ValueError):
        extract.largest_current(p, 3.3, 3.5)


def test_noise_terms_are_recovered():
    f = np.logspace(1, 6, 51)
    gain = 4.0
    network = np.full_like(f, 30e-9)
    white, flicker = 100e-18, 1e-12
    total = np.sqrt(network ** 2 + gain * (white + flicker / f))
    terms, _ = extract.fit_noise(f, total, network, np.full_like(f, gain))
    assert terms["noise_white"] == pytest.approx(white, rel=1e-6)
    assert terms["noise_flicker"] == pytest.approx(flicker, rel=1e-6)


def test_noise_below_the_network_fails():
    f = np.logspace(1, 6, 11)
    with pytest.raises(ValueError):
        extract.fit_noise(f, np.full_like(f, 1e-9), np.full_like(f, 2e-9), np.ones_like(f))


@pytest.mark.parametrize("direction", [1, -1])
def test_slew_rate_of_a_ramp(direction):
    t = np.linspace(0, 200e-9, 2001)
    rate = 50e6
    y = direction * np.clip((t - 50e-9) * rate, 0, 1.5)
    assert extract.slew_rate(t, y, 40e-9) == pytest.approx(rate, rel=1e-3)


def test_slew_rate_without_a_step_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        extract.slew_rate(t, np.zeros_like(t), 0)


# the compiled model against its description in extract
VALUES = dict(STAGE, gm1=1e-3, islew=1.0, g1=1e-3, c1=0, fold_hz=1e9, o1_low=-5, o1_high=5,
              co=0, cc=1e-12, rz=1e3, cgd=0, gmc=0, cm_hz=1e7)
OUTPUT_VOLTS = (0.02, 0.3, 1.4, 2.5, 3.25)


def test_compiled_model_matches_its_description(tmp_path):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "rolda_ota.osdi"
    subprocess.run(["openvaf", str(bench.ROOT / "model" / "rolda_ota.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    card = " ".join(f"{key}={value:.9g}" for key, value in VALUES.items() if key != "vocm")
    lines = ["model output stage", ".control", f"pre_osdi {osdi}", ".endc",
             f".model amp {bench.MODEL_NAME} {card}", ".options reltol=1e-9 abstol=1e-16 vntol=1e-12",
             "vin inp 0 0", "vinn inn 0 0",
             "vsense vsense 0 1.4", "vocm vocm 0 1.4"]
    for k, vo in enumerate(OUTPUT_VOLTS):
        lines += [f"vp{k} outp{k} 0 {vo}", f"vn{k} outn{k} 0 {vo}",
                  f"n{k} inp inn outp{k} outn{k} vsense vocm amp"]
    currents = " ".join(f"i(vp{k}) i(vn{k})" for k in range(len(OUTPUT_VOLTS)))
    lines += [".control", "dc vin -2 2 0.01", f"write {tmp_path / 'stage.raw'} {currents}", ".endc", ".end", ""]
    (tmp_path / "stage.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0 and "error" not in (result.stdout + result.stderr).lower(), result.stdout

    data = rawfile.read_one(tmp_path / "stage.raw")
    vid = data[data.scale].real
    u = VALUES["islew"] * np.tanh(VALUES["gm1"] * vid / (2 * VALUES["islew"])) / VALUES["g1"]
    for k, vo in enumerate(OUTPUT_VOLTS):
        for side, gate in (("p", -u), ("n", u)):
            sink = -data[f"i(v{side}{k})"].real
            expected = extract.output_current(gate, np.full_like(gate, vo), VALUES) + VALUES["go2"] * (vo - 1.4)
            assert sink == pytest.approx(expected, rel=1e-6, abs=1e-12), (side, vo)
            assert np.all(np.diff(sink[::-1] if side == "p" else sink) > -1e-15)
            assert np.all(-sink <= VALUES["iload"] + VALUES["go2"] * abs(vo - 1.4))


def test_every_model_parameter_is_printed_with_its_unit():
    text = (bench.ROOT / "model" / "rolda_ota.va").read_text()
    declared = set(re.findall(r"parameter real (\w+)", text))
    assert declared == set(bench.UNITS)
    printed = bench.with_units(dict(c1=180e-15, fold_hz=800e6, rz=825))
    assert printed == pytest.approx(dict(c1_ff=180, fold_mhz=800, rz_kohm=0.825))


# deck and netlist handling
OTA = """.subckt rolda_ota inp inn outp outn vbp1 vbpo vbn vbnc vbpc vcmfb vo1_rep ota_on ota_onb vdd vss
X1 vdd vbpo outp vdd sg13_hv_pmos w=6u l=1u
X2 outp vbpo vdd vdd sg13_hv_pmos w=6u l=1u
X3 outn vbpo vdd vdd sg13_hv_pmos w=6u l=1u
X4 vss o1p outp vss sg13_hv_nmos w=2u l=1u
X5 outn o1n vss vss sg13_hv_nmos w=2u l=1u
X6 foldp inp tail tail sg13_hv_pmos w=10u l=0.5u
X7 foldn inn tail tail sg13_hv_pmos w=10u l=0.5u
X8 o1p vbnc foldp vss sg13_hv_nmos w=20u l=0.5u
X9 o1n vbnc foldn vss sg13_hv_nmos w=20u l=0.5u
X10 zp outp cap_cmim l=19u w=17u
Cw0 o1p vss 10f
Cw1 o1p outp 4f
Cw2 o1n vss 10f
Cw3 outp vss 20f
Cw4 outn vss 20f
Cw5 inp inn 3f
.ends rolda_ota
"""


def device_log(devices, **overrides):
    lines = []
    for name, model, *_ in devices:
        values = dict(ids=10e-6, vdss=0.25, cgg=5e-15, cjd=1e-15, cjs=2e-15)
        values.update(overrides.get(name, {}))
        for quantity, value in values.items():
            lines.append(f"@n.xdut.xota.{name}.n{model}[{quantity}] = {value:.10e}")
    return "\n".join(lines)


def test_block_quantities_from_the_operating_point():
    devices = bench.ota_devices(OTA)
    assert len(devices) == 9
    values = bench.device_values(device_log(devices, x3={"ids": 30e-6}, x2={"ids": 10e-6}), devices)
    block = bench.physical(devices, bench.ota_capacitors(OTA), values)
    # p: two loads of 10 uA, n: one of 30 uA
    assert block["iload"] == pytest.approx(25e-6)
    assert block["vdsat"] == pytest.approx(0.25)
    # o1: wiring 10 fF (not the 4 fF to outp), the cascode's drain junction 1 fF, the driver's gate 5 fF
    assert block["c1"] == pytest.approx(16e-15)
    # out p: wiring 20, junctions of X1 (source) 2, X2 (drain) 1, X4 (source) 2; out n: 20 + 1 + 1
    assert block["co"] == pytest.approx((25e-15 + 22e-15) / 2)
    # in: wiring 3 fF and the pair's gate
    assert block["cin"] == pytest.approx(8e-15)


def test_missing_device_quantity_fails():
    devices = bench.ota_devices(OTA)
    log = "\n".join(line for line in device_log(devices).splitlines() if "x4" not in line or "cgg" not in line)
    with pytest.raises(SystemExit):
        bench.device_values(log, devices)


def test_garbled_device_quantity_fails():
    devices = bench.ota_devices(OTA)
    log = device_log(devices).replace("x5.nsg13_hv_nmos[ids] = 1.0000000000e-05", "x5.nsg13_hv_nmos[ids] = nan")
    with pytest.raises(SystemExit):
        bench.device_values(log, devices)


def test_nodesets_hold_the_macro_nets_only():
    vectors = {f"v(xdut.net{k})": np.array([k / 10]) for k in range(25)}
    vectors.update({"v(outp)": np.array([1.4]), "v(n.xdut.x1.nsg13_hv_nmos#di)": np.array([0.3]),
                    "i(vdd)": np.array([1e-3])})
    text = bench.nodesets(plot("v(outp)", **vectors))
    assert text.count(".nodeset") == 25
    assert ".nodeset v(xdut.net7)=0.7\n" in text
    assert "#" not in text and "outp" not in text
    with pytest.raises(SystemExit):
        bench.nodesets(plot("v(outp)", **{"v(outp)": np.array([1.4]), "v(xdut.a)": np.array([1.0])}))


@pytest.mark.parametrize("case, wanted", [
    (dict(), ["sin({vcm} {0.75/gain} 50k 5u)", ".param gain=1\n"]),
    (dict(gain=2), ["sin({vcm} {-0.75/gain} 50k 5u)", ".param gain=2\n"]),
    (dict(amplitude=1.25), ["sin({vcm} {1.25/gain} 50k 5u)", "sin({vcm} {-1.25/gain} 50k 5u)"]),
    (dict(frequency=500e3, gain=2), ["sin({vcm} {0.75/gain} 500000 5u)", ".param gain=2\n"]),
    (dict(frequency=50e3), ["sin({vcm} {0.75/gain} 50k 5u)"]),
])
def test_thd_deck_cases(case, wanted):
    deck = bench.thd_case("* circuit\n", "thd_case", **case)
    for text in wanted:
        assert text in deck
    assert "write thd_case.raw v(outp) v(outn)" in deck
    assert ".include" not in deck


@pytest.mark.parametrize("old, new", [("{0.75/gain} 50k", "{0.7/gain} 50k"), (".param gain=1", ".param gain=2"),
                                      (".include ../spice/rolda.spice", "* nothing")])
def test_changed_thd_testbench_fails(tmp_path, monkeypatch, old, new):
    (tmp_path / "benches").mkdir()
    text = (bench.ROOT / "benches" / "thd.sp").read_text()
    assert old in text
    (tmp_path / "benches" / "thd.sp").write_text(text.replace(old, new))
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(SystemExit):
        bench.thd_case("* circuit\n", "thd")


def test_loop_deck_from_nodesets():
    deck = bench.loop_deck("* circuit\n", "model_loop", ".nodeset v(xdut.a)=1\n", enabled=False)
    assert bench.FROM_NODESET in deck and bench.POWER_UP not in deck
    assert deck.index(".nodeset") < deck.index(".control")
    assert "ota_on" not in deck
    assert "write model_loop.raw tv_dm ti_dm" in deck


def test_model_decks_check_no_ota_on():
    for name in ("ac", "noise", "step"):
        assert "ota_on" in bench.fixture_deck(name, "* circuit\n")
        assert "ota_on" not in bench.fixture_deck(name, "* circuit\n", f"model_{name}", transistors=False)


CELLS = """.subckt rolda_gain inp inn sump sumn outp outn gain2 vdd vss
.ends rolda_gain
.subckt rolda_cmsense outp outn vsense vss
.ends rolda_cmsense
"""


def test_model_circuit_has_the_macro_pins_and_wire_loads(tmp_path):
    text = bench.model_circuit(tmp_path / "m.osdi", ".model rolda_ota_model rolda_ota_va\n", header="* header\n",
                               cells=CELLS)
    assert ".subckt rolda vdd vss inp inn outp outn vocm en gain2 ibias" in text
    assert "xgain inp inn sump sumn outp outn gain2 vdd vss rolda_gain" in text
    core = bench.subcircuit(bench.top_level(), "rolda_core")
    for words in bench.elements(core):
        if "cparasitic" in words and words[1] in bench.MODEL_NETS:
            assert " ".join(words) in text
