import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import noise, rawfile, spectrum  # noqa: E402
from model import extract  # noqa: E402

SIGNAL_HZ = 50e3
FULL_SCALE_RMS = 3.0 / (2 * math.sqrt(2))
SWEEP_V = 1.6
SWEEP_STEP_V = 0.08
FIT_BAND_HZ = (1e3, 100e6)
COMMON_MODE_BAND_HZ = (100e3, 30e6)
NOISE_BAND_HZ = (10, 1e6)
UNIT_NOISE = 1e-16
MODEL_NAME = "rolda_ota_va"
PASSIVE_BLOCKS = ("rolda_gain", "rolda_cmsense")

# the macro around the amplifier's own output nets, which are opened here to read
# its output current
FIXTURE = """
vdd vdd 0 {{vdd}}
vbsup bsup 0 {{vdd}}
iib bsup ibias {{ibias}}
rib bsup ibias 100meg
vocm vocm 0 {{vcm}} ac {cm_ac}
ven enx 0 {enable}
ren enx en 1k

vcm cm 0 {{vcm}}
vd d 0 {drive} ac {dm_ac}
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn otap otan vocm en ibias rolda_core
vxp otap outp 0
vxn otan outn 0
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u
"""

# en high at dc leaves the off latch bistable, so every operating point is taken as
# the macro powers up, with the same transient as the loop testbench
OPERATING_POINT = "optran 0 0 0 5n 30u 10u"
ENABLED = "v(xdut.ota_on)"
PROBES = ("v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.xota.o1p) v(xdut.xota.o1n) "
          "v(xdut.vsense) v(vocm) i(vxp) i(vxn)")

CHARACTERISATION = {
    "dc": dict(cm_ac=0, dm_ac=0, drive=0, enable="{vdd}", control=f"""
{OPERATING_POINT}
dc vd {-SWEEP_V} {SWEEP_V} {SWEEP_STEP_V}
write dc.raw {ENABLED} {PROBES}
"""),
    "ac": dict(cm_ac=1, dm_ac=1, drive=0, enable="{vdd}", control=f"""
{OPERATING_POINT}
ac dec 10 100 1g
write ac.raw {PROBES}
"""),
    "noise": dict(cm_ac=0, dm_ac=1, drive=0, enable="{vdd}", control=f"""
{OPERATING_POINT}
noise v(outp,outn) vd dec 10 10 1meg
write noise.raw noise1.all
op
write noise_op.raw {ENABLED}
"""),
    # the same 1.5 V output step as the step testbench, after a wake through en
    "slew": dict(cm_ac=0, dm_ac=0, drive="pwl(0 -0.75 5u -0.75 5.005u 0.75)",
                 enable="pwl(0 0 0.5u 0 0.505u {vdd})", control="""
save v(outp) v(outn) v(xdut.ota_on)
tran 0.1n 5.4u 0 0.5n
write slew.raw v(outp) v(outn) v(xdut.ota_on)
"""),
}
SLEW_EDGE_S = 5e-6


def environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VCM", "SIGNOFF_CORNER")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not set: {', '.join(missing)}")
    return Path(os.environ["SIGNOFF_DIR"]).resolve()


def top_level():
    """rolda_core and rolda from spice/rolda.spice, without its .include lines, so that the
    blocks come from the netlist under test."""
    text = (ROOT / "spice" / "rolda.spice").read_text()
    return "".join(line for line in text.splitlines(keepends=True)
                   if not line.lower().startswith(".include"))


def subcircuit(netlist, name):
    lines = netlist.splitlines(keepends=True)
    start = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise SystemExit(f"{name} is not defined once in the netlist under test")
    for k in range(start[0], len(lines)):
        if lines[k].lower().split()[:1] == [".ends"]:
            return "".join(lines[start[0]:k + 1])
    raise SystemExit(f"{name} has no .ends")


def passive_header(header):
    """The corner's header with only the resistor and capacitor libraries, enough for the model
    in its rppd and cap_cmim network."""
    kept = []
    for line in header.splitlines(keepends=True):
        words = line.lower().split()
        if words[:1] in ([".lib"], [".include"]) and not any(
                key in line for key in ("cornerRES", "cornerCAP")):
            continue
        kept.append(line)
    return "".join(kept)


def thd_deck(circuit, frequency=SIGNAL_HZ):
    """benches/thd.sp with the given circuit in place of its include, at another frequency if asked."""
    thd = (ROOT / "benches" / "thd.sp").read_text()
    deck = thd.replace(".include ../spice/rolda.spice\n", circuit, 1)
    if deck == thd:
        raise SystemExit("benches/thd.sp no longer includes ../spice/rolda.spice")
    if frequency != SIGNAL_HZ:
        changed = deck.replace("0.75 50k 6u)", f"0.75 {frequency:g} 6u)")
        if changed.count(f"0.75 {frequency:g} 6u)") != 2:
            raise SystemExit("benches/thd.sp no longer drives sin(vcm +-0.75 50k 6u)")
        deck = changed
    return deck


def transistor_decks(folder):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    circuit = header + cells + top_level()
    decks = {}
    for name, bench in CHARACTERISATION.items():
        fixture = FIXTURE.format(**bench)
        decks[name] = (f"rolda model characterisation: {name}\n{circuit}\n{fixture}\n"
                       f".control\n{bench['control']}.endc\n.end\n")

    decks["thd"] = thd_deck(circuit)
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
    return list(decks)


def run(folder, names):
    """Run ngspice on each deck at once, one thread each, and fail on any failed run."""
    jobs = {}
    for name in names:
        log = open(folder / f"{name}.log", "w")
        jobs[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT), log)
    failed = []
    for name, (job, log) in jobs.items():
        job.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        if job.returncode != 0 or "Error" in text or "error:" in text.lower():
            failed.append(name)
    if failed:
        raise SystemExit(f"ngspice failed on {', '.join(failed)} (see their .log files)")


def load(folder, name):
    return rawfile.read_one(folder / name)


def require_enabled(data, vdd):
    level = np.min(data[ENABLED].real)
    if level < vdd / 2:
        raise SystemExit(f"ota_on fell to {level:.3g} V, so the operating point is not enabled")


def half_circuit(data):
    """Differential and common-mode halves of the probes."""
    def pair(a, b):
        return (data[a] - data[b]) / 2, (data[a] + data[b]) / 2

    vid = data["v(xdut.sump)"] - data["v(xdut.sumn)"]
    u, u_cm = pair("v(xdut.xota.o1p)", "v(xdut.xota.o1n)")
    vo, vo_cm = pair("v(outp)", "v(outn)")
    current, current_cm = pair("i(vxp)", "i(vxn)")
    error = data["v(xdut.vsense)"] - data["v(vocm)"]
    return dict(vid=vid, u=u, vo=vo, current=current, u_cm=u_cm, vo_cm=vo_cm,
                current_cm=current_cm, error=error)


def characterise(folder, vdd, vcm):
    parameters, quality = {}, {}

    sweep = load(folder, "dc.raw")
    require_enabled(sweep, vdd)
    ac = load(folder, "ac.raw")
    f = ac[ac.scale].real
    transfer = (ac["v(outp)"] - ac["v(outn)"]) / (ac["v(xdut.sump)"] - ac["v(xdut.sumn)"])
    closed_loop = (ac["v(outp)"] - ac["v(outn)"])[0]
    # ac gives no operating point, so an amplifier left disabled shows as a lost gain of -1
    if abs(closed_loop + 1) > 0.1:
        raise SystemExit(f"closed-loop gain at {f[0]:.3g} Hz is {closed_loop:.3g}, not -1")

    band = (f >= FIT_BAND_HZ[0]) & (f <= FIT_BAND_HZ[1])
    half = {key: value[band] for key, value in half_circuit(ac).items()}
    # the common-mode half does not fit the same output node (its conductances differ),
    # so gm2 and go2 are those that reproduce the differential load
    stage2, quality["second_stage_fit_rms"] = extract.fit_second_stage(
        f[band], [(half["u"], half["vo"], half["current"])])
    stage1, quality["first_stage_fit_rms"] = extract.fit_first_stage(
        f[band], half["vid"], half["u"], half["vo"], stage2)
    parameters.update(stage2)
    parameters.update(stage1)
    # below about 100 kHz the folded cascode's common-mode output conductance, which
    # differs from g1, hides the error amplifier's transconductance
    band = (f >= COMMON_MODE_BAND_HZ[0]) & (f <= COMMON_MODE_BAND_HZ[1])
    half = {key: value[band] for key, value in half_circuit(ac).items()}
    cm, quality["common_mode_fit_rms"] = extract.fit_common_mode(
        f[band], half["error"], half["u_cm"], half["vo_cm"], parameters)
    parameters.update(cm)

    # nonlinearity along the real load line, both sides, about the point with no input
    middle = int(np.argmin(np.abs(sweep[sweep.scale].real)))
    if abs(sweep[sweep.scale].real[middle]) > 1e-9:
        raise SystemExit("the dc sweep has no point at zero input")
    u = np.concatenate([sweep["v(xdut.xota.o1p)"].real - sweep["v(xdut.xota.o1p)"].real[middle],
                        sweep["v(xdut.xota.o1n)"].real - sweep["v(xdut.xota.o1n)"].real[middle]])
    vo = np.concatenate([sweep["v(outp)"].real, sweep["v(outn)"].real])
    current = np.concatenate([sweep["i(vxp)"].real, sweep["i(vxn)"].real])
    curve, quality["nonlinearity_fit_max"] = extract.fit_nonlinearity(
        u, vo, current, parameters["go2"], vcm)
    parameters.update(curve)

    slew = load(folder, "slew.raw")
    t = slew[slew.scale].real
    if slew["v(xdut.ota_on)"].real[np.searchsorted(t, SLEW_EDGE_S)] < vdd / 2:
        raise SystemExit("the amplifier is not enabled at the step")
    slew_rate = extract.slew_rate(t, (slew["v(outp)"] - slew["v(outn)"]).real, SLEW_EDGE_S)
    parameters["islew"] = slew_rate * parameters["cc"] / 2

    measured = dict(open_loop_gain_db=20 * math.log10(abs(transfer[0])), slew_v_per_us=slew_rate / 1e6)
    return parameters, quality, measured


def model_card(name, parameters, **changes):
    values = dict(parameters, **changes)
    fields = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f".model {name} {MODEL_NAME} {fields}\n"


def model_circuit(osdi, card_text, names=("rolda",), cards=None, header=None, cells=None):
    """The model in the kit's gain network, sense resistors and estimated wire loads."""
    header = passive_header(header or Path(os.environ["SIGNOFF_HEADER"]).read_text())
    cells = cells or Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    blocks = "".join(subcircuit(cells, block) for block in PASSIVE_BLOCKS)
    text = f".control\npre_osdi {osdi}\n.endc\n{header}{blocks}{card_text}"
    for name, card in zip(names, cards or ["rolda_ota_model"] * len(names)):
        text += f"""
.subckt {name} vdd vss inp inn outp outn vocm en ibias
xgain inp inn sump sumn outp outn vss rolda_gain
xsense outp outn vsense vss rolda_cmsense
nota sump sumn outp outn vsense vocm {card}
xwsp sump vss cparasitic c=40f
xwsn sumn vss cparasitic c=40f
xwop outp vss cparasitic c=60f
xwon outn vss cparasitic c=60f
xwvs vsense vss cparasitic c=20f
.ends {name}
"""
    return text


def compile_model(folder):
    osdi = folder / "rolda_ota.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "rolda_ota.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise SystemExit(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return osdi


MODEL_SOURCES = """
vsp{x} sp{x} 0 {drive_p} ac 1
vsn{x} sn{x} 0 {drive_n}
rsp{x} sp{x} inp{x} 1k
rsn{x} sn{x} inn{x} 1k
x{x} vdd 0 inp{x} inn{x} outp{x} outn{x} vocm vdd 0 {name}
xlp{x} outp{x} 0 cap_cmim w=36.5u l=36.5u
xln{x} outn{x} 0 cap_cmim w=36.5u l=36.5u
"""
MODEL_SUPPLIES = "vdd vdd 0 {vdd}\nvocm vocm 0 {vcm}\n"
STEP_P = "pwl(0 {vcm-0.375} 1u {vcm-0.375} 1.005u {vcm+0.375})"
STEP_N = "pwl(0 {vcm+0.375} 1u {vcm+0.375} 1.005u {vcm-0.375})"


def model_sources(x, name, drive_p="{vcm}", drive_n="{vcm}"):
    return (MODEL_SOURCES.replace("{x}", x).replace("{name}", name)
            .replace("{drive_p}", drive_p).replace("{drive_n}", drive_n))


def write_deck(folder, name, title, circuit, control):
    (folder / f"{name}.sp").write_text(f"rolda model: {title}\n{circuit}\n.control{control}.endc\n.end\n")


def model_noise(folder, osdi, parameters):
    """Output noise of the model with its own noise off, and with 1e-16 V^2/Hz white, and
    the model's step with its first slew current."""
    cards = (model_card("rolda_ota_quiet", parameters, noise_white=0, noise_flicker=0)
             + model_card("rolda_ota_unit", parameters, noise_white=UNIT_NOISE, noise_flicker=0))
    circuit = model_circuit(osdi, cards, ("rolda_quiet", "rolda_unit"),
                            ("rolda_ota_quiet", "rolda_ota_unit"))
    sources = (MODEL_SUPPLIES + model_sources("q", "rolda_quiet") + model_sources("u", "rolda_unit")
               + model_sources("s", "rolda_quiet", STEP_P, STEP_N))
    write_deck(folder, "model_noise", "output noise of the gain network", circuit + sources, """
noise v(outpq,outnq) vspq dec 10 10 1meg
write model_noise_quiet.raw noise1.all
noise v(outpu,outnu) vspu dec 10 10 1meg
write model_noise_unit.raw noise3.all
tran 0.1n 1.4u 0 0.5n
write model_slew.raw v(outps) v(outns)
""")
    run(folder, ["model_noise"])


def model_thd(folder, osdi, parameters):
    """The thd testbench, unchanged, with the model in place of the transistors."""
    circuit = model_circuit(osdi, model_card("rolda_ota_model", parameters))
    (folder / "model_thd.sp").write_text(thd_deck(circuit).replace("write thd.raw", "write model_thd.raw"))

    sources = MODEL_SUPPLIES + model_sources("n", "rolda") + model_sources("s", "rolda", STEP_P, STEP_N)
    write_deck(folder, "model_check", "noise and step", circuit + sources, """
noise v(outpn,outnn) vspn dec 10 10 1meg
write model_noise.raw noise1.all
tran 0.1n 1.4u 0 0.5n
write model_step.raw v(outps) v(outns)
""")
    run(folder, ["model_thd", "model_check"])


def output_noise(data):
    f = data[data.scale].real
    return f, np.abs(data["onoise_spectrum"])


def step_slope(data):
    return extract.slew_rate(data[data.scale].real, (data["v(outps)"] - data["v(outns)"]).real, 1e-6)


def thd_of(data, frequency=SIGNAL_HZ):
    t = data[data.scale].real
    y = (data["v(outp)"] - data["v(outn)"]).real
    return spectrum.thd_db(t, y, frequency, periods=2)


def thd_delta_db(model_thd_db, transistor_thd_db):
    """Absolute difference of two THD figures, so an optimistic model fails as a pessimistic one does."""
    for value in (model_thd_db, transistor_thd_db):
        if not np.isfinite(value):
            raise ValueError("THD is not a number")
    return abs(model_thd_db - transistor_thd_db)


def report(**figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def main():
    folder = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = float(os.environ["SIGNOFF_VCM"])

    run(folder, transistor_decks(folder))
    parameters, quality, measured = characterise(folder, vdd, vcm)
    require_enabled(load(folder, "noise_op.raw"), vdd)
    osdi = compile_model(folder)

    # the amplifier's input-referred noise is what the transistors add above the network
    model_noise(folder, osdi, parameters)
    f, total = output_noise(load(folder, "noise.raw"))
    _, quiet = output_noise(load(folder, "model_noise_quiet.raw"))
    _, unit = output_noise(load(folder, "model_noise_unit.raw"))
    unit_power = (unit ** 2 - quiet ** 2) / UNIT_NOISE
    noise_terms, quality["noise_fit_rms"] = extract.fit_noise(f, total, quiet, unit_power)
    parameters.update(noise_terms)

    # the transistors' 20 to 80 % slope is not all slewing, so islew is scaled once to
    # give the model the same slope
    parameters["islew"] *= measured["slew_v_per_us"] * 1e6 / step_slope(load(folder, "model_slew.raw"))
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    (folder / "model_card.spice").write_text(model_card("rolda_ota_model", parameters))

    model_thd(folder, osdi, parameters)
    thd_transistors = thd_of(load(folder, "thd.raw"))
    thd_model = thd_of(load(folder, "model_thd.raw"))
    f_model, model_density = output_noise(load(folder, "model_noise.raw"))
    model_slew = step_slope(load(folder, "model_step.raw"))

    p = parameters
    report(thd_delta_db=thd_delta_db(thd_model, thd_transistors),
           thd_model_db=thd_model, thd_transistors_db=thd_transistors,
           open_loop_gain_db=measured["open_loop_gain_db"],
           gbw_mhz=p["gm1"] / (2 * math.pi * p["cc"]) / 1e6,
           gm1_ms=p["gm1"] * 1e3, g1_ns=p["g1"] * 1e9, c1_ff=p["c1"] * 1e15, fold_mhz=p["fold_hz"] / 1e6,
           gm2_ms=p["gm2"] * 1e3, go2_us=p["go2"] * 1e6, co_ff=p["co"] * 1e15,
           cc_pf=p["cc"] * 1e12, rz_kohm=p["rz"] / 1e3, cgd_ff=p["cgd"] * 1e15,
           a2_per_v=p["a2"], a3_per_v2=p["a3"], a4_per_v3=p["a4"], a5_per_v4=p["a5"],
           gmc_us=p["gmc"] * 1e6, cm_mhz=p["cm_hz"] / 1e6,
           slew_v_per_us=measured["slew_v_per_us"], slew_model_v_per_us=model_slew / 1e6,
           islew_ua=p["islew"] * 1e6,
           noise_white_nv=math.sqrt(p["noise_white"]) * 1e9,
           flicker_corner_hz=p["noise_flicker"] / p["noise_white"],
           vn_uv=noise.integrate(f, total, *NOISE_BAND_HZ) * 1e6,
           vn_model_uv=noise.integrate(f_model, model_density, *NOISE_BAND_HZ) * 1e6,
           **quality)


if __name__ == "__main__":
    main()
