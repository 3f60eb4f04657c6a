import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import loop, noise, rawfile, settle, spectrum  # noqa: E402
from model import extract  # noqa: E402

SIGNAL_HZ = 50e3
FULL_SCALE_V = 0.75
OVERRANGE_V = 1.25
SWEEP_V = 1.6
OVERRANGE_SWEEP_V = 2.64
SWEEP_STEP_V = 0.08
FIT_BAND_HZ = (1e3, 100e6)
COMMON_MODE_BAND_HZ = (100e3, 30e6)
NOISE_BAND_HZ = (10, 1e6)
UNIT_NOISE = 1e-16
BAND_V = 0.5e-3
STEP_EDGE_S = 20e-9
STEP_V = 1.5
WORKERS = 4
KNEE_START_V = 0.02
MODEL_NAME = "rolda_ota_va"
MODEL_BLOCKS = ("rolda_gain", "rolda_cmsense")
MODEL_NETS = ("sump", "sumn", "outp", "outn", "vsense")

# the macro around the amplifier's own output nets, which are opened here to read
# its output current
FIXTURE = """
vdd vdd 0 {{vdd}}
vbsup bsup 0 {{vdd}}
iib bsup ibias {{ibias}}
rib bsup ibias 100meg
vocm vocm 0 {{vcm}} ac {cm_ac}
ven enx 0 {{vdd}}
ren enx en 1k
.param gain=1
vg2 g2x 0 {{(gain-1)*vdd}}
rg2 g2x gain2 1k

vcm cm 0 {{vcm}}
vd d 0 {drive} ac {dm_ac}
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn otap otan vocm en gain2 ibias rolda_core
vxp otap outp 0
vxn otan outn 0
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u
"""

# en high at dc leaves the off latch bistable, so the operating point is taken once as the
# macro powers up, with the loop testbench's transient (about 35 s). Every later transistor
# deck starts from it through .nodeset and a plain iteration, which takes seconds, and
# falls back on the transient only if that iteration fails.
POWER_UP = "optran 0 0 0 5n 16u 5u"
FROM_NODESET = "optran 1 0 0 5n 16u 5u"
ENABLED = "v(xdut.ota_on)"
PROBES = ("v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.xota.o1p) v(xdut.xota.o1n) "
          "v(xdut.vsense) v(vocm) i(vxp) i(vxn)")

CHARACTERISATION = {
    "op": dict(cm_ac=0, dm_ac=0, drive=0, control=f"""
{POWER_UP}
op
write {{stem}}.raw all
{{devices}}
"""),
    "dc": dict(cm_ac=0, dm_ac=0, drive=0, control=f"""
{FROM_NODESET}
dc vd 0 {OVERRANGE_SWEEP_V} {SWEEP_STEP_V}
write {{stem}}_rising.raw {ENABLED} {PROBES}
dc vd 0 {-OVERRANGE_SWEEP_V} {-SWEEP_STEP_V}
write {{stem}}_falling.raw {ENABLED} {PROBES}
"""),
    "ac": dict(cm_ac=1, dm_ac=1, drive=0, control=f"""
{FROM_NODESET}
ac dec 10 100 1g
write {{stem}}.raw {PROBES}
op
write {{stem}}_op.raw {ENABLED}
"""),
    "noise": dict(cm_ac=0, dm_ac=1, drive=0, control=f"""
{FROM_NODESET}
noise v(outp,outn) vd dec 10 10 1meg
write {{stem}}.raw noise1.all
op
write {{stem}}_op.raw {ENABLED}
"""),
    # the step testbench's 1.5 V output step (+0.75 to -0.75 V, 5 ns input edge), taken
    # here from the operating point instead of after a wake
    "step": dict(cm_ac=0, dm_ac=0, drive=f"pwl(0 -{STEP_V / 2} {STEP_EDGE_S} -{STEP_V / 2} "
                                              f"{STEP_EDGE_S + 5e-9:.4g} {STEP_V / 2})", control=f"""
{FROM_NODESET}
save v(outp) v(outn) {ENABLED}
tran 0.1n 0.6u 0 0.5n
write {{stem}}.raw v(outp) v(outn) {ENABLED}
"""),
}


def environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VCM", "SIGNOFF_VDD",
              "SIGNOFF_CORNER")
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


def elements(block):
    """Instance lines of a subcircuit, continuation lines joined, as lists of words."""
    joined = []
    for line in block.splitlines()[1:-1]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def include(deck, circuit, bench):
    text = deck.replace(".include ../spice/rolda.spice\n", circuit, 1)
    if text == deck:
        raise SystemExit(f"benches/{bench} no longer includes ../spice/rolda.spice")
    return text


def set_gain(deck, gain, bench):
    if deck.count(".param gain=1\n") != 1:
        raise SystemExit(f"benches/{bench} no longer sets .param gain=1")
    return deck.replace(".param gain=1\n", f".param gain={gain:g}\n")


def thd_deck(circuit, frequency=SIGNAL_HZ, amplitude=FULL_SCALE_V, gain=1):
    """benches/thd.sp with the given circuit in place of its include, at another frequency,
    output amplitude (a side) or gain if asked."""
    deck = include((ROOT / "benches" / "thd.sp").read_text(), circuit, "thd.sp")
    for sign in ("", "-"):
        old = f"sin({{vcm}} {{{sign}0.75/gain}} 50k 5u)"
        if deck.count(old) != 1:
            raise SystemExit("benches/thd.sp no longer drives sin({vcm} {+-0.75/gain} 50k 5u)")
        rate = "50k" if frequency == SIGNAL_HZ else f"{frequency:g}"
        deck = deck.replace(old, f"sin({{vcm}} {{{sign}{amplitude:g}/gain}} {rate} 5u)")
    return set_gain(deck, gain, "thd.sp")


def thd_case(circuit, stem, **case):
    return rename_raw(thd_deck(circuit, **case), "thd.sp", "thd", stem)


def loop_deck(circuit, stem, nodesets="", enabled=True):
    """benches/loop.sp with the given circuit, started from the nodesets."""
    deck = (ROOT / "benches" / "loop.sp").read_text()
    for old, new in ((f"\n{POWER_UP}\n", f"\n{FROM_NODESET}\n"), ("\n.control\n", f"\n{nodesets}.control\n")):
        if deck.count(old) != 1:
            raise SystemExit(f"benches/loop.sp no longer holds {old.strip()!r} once")
        deck = deck.replace(old, new)
    deck = include(deck, circuit, "loop.sp")
    if not enabled:
        check = f"op\nwrite loop_op.raw {ENABLED}\n"
        if deck.count(check) != 1:
            raise SystemExit("benches/loop.sp no longer writes loop_op.raw")
        deck = deck.replace(check, "")
    return rename_raw(deck, "loop.sp", "loop", stem)


THD_CASES = {
    "thd": dict(),
    "thd_gain2": dict(gain=2),
    "thd_overrange": dict(amplitude=OVERRANGE_V),
}


def fixture_deck(name, circuit, stem=None, nodesets="", transistors=True):
    """A characterisation deck, writing STEM.raw. The model has no ota_on, so its decks check
    nothing there."""
    bench = CHARACTERISATION[name]
    control = bench["control"].replace("{stem}", stem or name)
    if not transistors:
        control = re.sub(r"op\nwrite \S+ v\(xdut\.ota_on\)\n", "", control)
        control = control.replace(f" {ENABLED}", "")
    return (f"rolda model characterisation: {name}\n{circuit}\n{FIXTURE.format(**bench)}\n"
            f"{nodesets}.control\n{control}.endc\n.end\n")


def rename_raw(deck, bench, old, new):
    """A testbench deck that writes NEW.raw in place of OLD.raw."""
    for suffix in ("", "_op"):
        line = f"write {old}{suffix}.raw"
        if suffix == "" and deck.count(line + " ") != 1:
            raise SystemExit(f"benches/{bench} no longer writes {old}.raw")
        deck = deck.replace(line + " ", f"write {new}{suffix}.raw ")
    return deck


def transistor_circuit():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return header + cells + top_level()


# operating-point quantities of rolda_ota's devices, read through ngspice's @ syntax
DEVICE_MODELS = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}


def ota_devices(cells):
    """MOS instances of rolda_ota as (name, model, drain, gate, source)."""
    found = []
    for words in elements(subcircuit(cells, "rolda_ota")):
        if words[0][0].lower() != "x" or len(words) < 6:
            continue
        model = words[5].lower()
        if model in DEVICE_MODELS:
            found.append((words[0].lower(), model, *[w.lower() for w in words[1:4]]))
    return found


def ota_capacitors(cells):
    """Capacitors of rolda_ota (extracted wiring) as (node, node, farads)."""
    found = []
    for words in elements(subcircuit(cells, "rolda_ota")):
        if words[0][0].lower() == "c" and len(words) >= 4:
            found.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
    return found


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise SystemExit(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


QUANTITIES = ("ids", "vdss", "cgg", "cjd", "cjs")


def device_queries(devices):
    return "\n".join(f"print @n.xdut.xota.{name}.{DEVICE_MODELS[model]}[{quantity}]"
                     for name, model, *_ in devices for quantity in QUANTITIES)


def device_values(log, devices):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"@n\.xdut\.xota\.(\S+?)\.n\S+\[(\w+)\] = (\S+)", line.strip())
        if match:
            values[match.group(1), match.group(2)] = float(match.group(3))
    for name, *_ in devices:
        for quantity in QUANTITIES:
            value = values.get((name, quantity))
            if value is None or not np.isfinite(value):
                raise SystemExit(f"op.log has no {quantity} for xota.{name}")
    return values


def physical(devices, capacitors, values):
    """Load current, driver saturation voltage and node capacitances from rolda_ota's operating
    point and extracted wiring, each side averaged. A node's capacitance is its wiring, its
    junctions and the gates on it; couplings to the Miller network's nodes are left to cc and
    cgd."""
    def node_capacitance(node, exclude=()):
        others = set(exclude) - {node}
        wiring = sum(c for a, b, c in capacitors if node in (a, b) and not {a, b} & others)
        junctions = sum(abs(values[name, "cjd"]) for name, _, drain, _, _ in devices if drain == node)
        junctions += sum(abs(values[name, "cjs"]) for name, _, _, _, source in devices if source == node)
        gates = sum(abs(values[name, "cgg"]) for name, _, _, gate, _ in devices if gate == node)
        return wiring + junctions + gates

    sides = {}
    for side in ("p", "n"):
        out, o1, gate = f"out{side}", f"o1{side}", f"in{side}"
        loads = [d for d in devices if d[1] == "sg13_hv_pmos" and d[3] == "vbpo" and out in (d[2], d[4])]
        drivers = [d for d in devices if d[1] == "sg13_hv_nmos" and d[3] == o1 and out in (d[2], d[4])]
        if not loads or not drivers:
            raise SystemExit(f"rolda_ota has no second-stage load or driver on {out}")
        miller = (out, o1, f"z{side}")
        sides[side] = dict(
            iload=sum(abs(values[d[0], "ids"]) for d in loads),
            vdsat=float(np.mean([values[d[0], "vdss"] for d in drivers])),
            vdsat_load=float(np.mean([abs(values[d[0], "vdss"]) for d in loads])),
            c1=node_capacitance(o1, miller), co=node_capacitance(out, miller),
            cin=node_capacitance(gate))
    return {key: (sides["p"][key] + sides["n"][key]) / 2 for key in sides["p"]}


def nodesets(data):
    """.nodeset lines for the macro's own nets from an operating point."""
    lines = []
    for name, value in data.vectors.items():
        match = re.fullmatch(r"v\((xdut\.[a-z0-9_.]+)\)", name)
        if match:
            lines.append(f".nodeset v({match.group(1)})={value.real[0]:.12g}\n")
    if len(lines) < 20:
        raise SystemExit("the operating point holds too few of the macro's nets")
    return "".join(lines)


class Runner:
    """ngspice runs, one thread each, WORKERS at a time. A failed run fails the bench and
    stops the others."""

    def __init__(self, folder):
        self.folder = folder
        self.pool = ThreadPoolExecutor(WORKERS)
        self.running = set()
        self.seconds = {}

    def submit(self, name, text):
        (self.folder / f"{name}.sp").write_text(text)
        return self.pool.submit(self._run, name)

    def _run(self, name):
        start = time.monotonic()
        with open(self.folder / f"{name}.log", "w") as log:
            job = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                   stdout=log, stderr=subprocess.STDOUT)
            self.running.add(job)
            code = job.wait()
            self.running.discard(job)
        self.seconds[name] = time.monotonic() - start
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        if code != 0 or "Error" in text or "error:" in text.lower():
            raise SystemExit(f"ngspice failed on {name} (see {name}.log)")
        return name

    def all(self, jobs):
        failures = []
        for job in jobs:
            try:
                job.result()
            except SystemExit as failure:
                failures.append(str(failure))
        if failures:
            self.stop()
            raise SystemExit("; ".join(failures))

    def stop(self):
        self.pool.shutdown(wait=False, cancel_futures=True)
        for job in list(self.running):
            job.terminate()


def load(folder, name):
    return rawfile.read_one(folder / name)


def require_enabled(data, vdd, where):
    level = np.min(data[ENABLED].real)
    if level < vdd / 2:
        raise SystemExit(f"ota_on fell to {level:.3g} V in {where}, so the amplifier is not enabled")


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


def sweep(folder, vdd):
    """Both dc sweeps from zero input, joined in order of the input, each side's o1 taken
    about its value at zero input."""
    rising, falling = load(folder, "dc_rising.raw"), load(folder, "dc_falling.raw")
    for data, name in ((rising, "dc_rising"), (falling, "dc_falling")):
        require_enabled(data, vdd, name)
        if abs(data[data.scale].real[0]) > 1e-9:
            raise SystemExit(f"{name} does not start at zero input")

    def joined(name):
        return np.concatenate([falling[name].real[:0:-1], rising[name].real])

    drive = joined(rising.scale)
    middle = falling[falling.scale].size - 1
    sides = {}
    for side in ("p", "n"):
        o1 = joined(f"v(xdut.xota.o1{side})")
        sides[side] = dict(u=o1 - o1[middle], vo=joined(f"v(out{side})"), current=joined(f"i(vx{side})"))
    return drive, sides


def characterise(folder, vdd, vcm, block):
    parameters = dict(cin=block["cin"], iload=block["iload"], vdd=vdd, vdsat=block["vdsat"],
                      vdsat_load=block["vdsat_load"], o1_low=-block["o1"], o1_high=vdd - block["o1"])
    quality = {}

    ac = load(folder, "ac.raw")
    require_enabled(load(folder, "ac_op.raw"), vdd, "ac")
    f = ac[ac.scale].real
    transfer = (ac["v(outp)"] - ac["v(outn)"]) / (ac["v(xdut.sump)"] - ac["v(xdut.sumn)"])
    closed_loop = (ac["v(outp)"] - ac["v(outn)"])[0]
    if abs(closed_loop + 1) > 0.1:
        raise SystemExit(f"closed-loop gain at {f[0]:.3g} Hz is {closed_loop:.3g}, not -1")

    # c1, co and cin are rolda_ota's own, from its operating point and wiring
    band = (f >= FIT_BAND_HZ[0]) & (f <= FIT_BAND_HZ[1])
    half = {key: value[band] for key, value in half_circuit(ac).items()}
    stage2, quality["second_stage_fit_rms"] = extract.fit_second_stage(
        f[band], [(half["u"], half["vo"], half["current"])], co=block["co"])
    stage1, quality["first_stage_fit_rms"] = extract.fit_first_stage(
        f[band], half["vid"], half["u"], half["vo"], stage2, c1=block["c1"])
    parameters.update(stage2)
    parameters.update(stage1)
    # below about 100 kHz the folded cascode's common-mode output conductance, which
    # differs from g1, hides the error amplifier's transconductance
    band = (f >= COMMON_MODE_BAND_HZ[0]) & (f <= COMMON_MODE_BAND_HZ[1])
    half = {key: value[band] for key, value in half_circuit(ac).items()}
    cm, quality["common_mode_fit_rms"] = extract.fit_common_mode(
        f[band], half["error"], half["u_cm"], half["vo_cm"], parameters)
    parameters.update(cm)

    # nonlinearity along the real load line, both sides, about the point with no input: the
    # polynomial over the normal range, the knees beyond it, each refitted with the other
    drive, sides = sweep(folder, vdd)
    normal = np.abs(drive) <= SWEEP_V + 1e-9
    inside = np.concatenate([normal, normal])
    u, vo, current = (np.concatenate([sides[s][key] for s in sides]) for key in ("u", "vo", "current"))
    parameters.update(imax=extract.largest_current(block, vdd, block["o1"]), vdsat_exponent=0.5,
                      vknee=KNEE_START_V)
    for _ in range(3):
        curve, quality["nonlinearity_fit_max"] = extract.fit_nonlinearity(
            u[inside], vo[inside], current[inside], dict(parameters, vocm=vcm))
        parameters.update(curve)
        knee, quality["knee_fit_max"] = extract.fit_knee(
            u[~inside], vo[~inside], current[~inside], dict(parameters, vocm=vcm))
        parameters.update(knee)

    step = load(folder, "step.raw")
    t = step[step.scale].real
    require_enabled(step, vdd, "step")
    y = (step["v(outp)"] - step["v(outn)"]).real
    slew_rate = extract.slew_rate(t, y, STEP_EDGE_S)
    parameters["islew"] = slew_rate * parameters["cc"] / 2

    measured = dict(open_loop_gain_db=20 * math.log10(abs(transfer[0])), slew_v_per_us=slew_rate / 1e6,
                    settle_ns=settling_ns(t, y))
    return parameters, quality, measured


def settling_ns(t, y):
    """Settling of the step deck's output into 0.5 mV, as the step testbench measures it."""
    return settle.step_settling_time(t, y, STEP_EDGE_S, -STEP_V, BAND_V)[0] * 1e9


def phase_margin(data):
    """Differential phase margin (degrees) and crossover (Hz) as the loop testbench reads them."""
    f = data[data.scale].real
    return loop.margin(f, loop.double_injection(data["tv_dm"], data["ti_dm"]))


def model_card(name, parameters, **changes):
    values = dict(parameters, **changes)
    fields = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f".model {name} {MODEL_NAME} {fields}\n"


def wire_loads(nets):
    """The estimated wire loads of rolda_core on the given nets."""
    core = subcircuit(top_level(), "rolda_core")
    kept = [" ".join(words) + "\n" for words in elements(core)
            if "cparasitic" in (w.lower() for w in words) and words[1].lower() in nets]
    if not kept:
        raise SystemExit("rolda_core holds no estimated wire loads on the model's nets")
    return "".join(kept)


def model_circuit(osdi, card_text, header=None, cells=None):
    """The model in the kit's gain network and sense resistors, with the macro's estimated wire
    loads and its pins. ibias is ended in a resistor, because nothing in the model takes it."""
    header = header or Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = cells or Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    blocks = "".join(subcircuit(cells, block) for block in MODEL_BLOCKS)
    return f""".control
pre_osdi {osdi}
.endc
{header}{blocks}{card_text}
.subckt rolda_core vdd vss inp inn outp outn ota_outp ota_outn vocm en gain2 ibias
xgain inp inn sump sumn outp outn gain2 vdd vss rolda_gain
xsense outp outn vsense vss rolda_cmsense
nota sump sumn ota_outp ota_outn vsense vocm rolda_ota_model
rbias ibias vss 100k
{wire_loads(MODEL_NETS)}.ends rolda_core

.subckt rolda vdd vss inp inn outp outn vocm en gain2 ibias
xcore vdd vss inp inn outp outn outp outn vocm en gain2 ibias rolda_core
.ends rolda
"""


def compile_model(folder):
    osdi = folder / "rolda_ota.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "rolda_ota.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise SystemExit(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return osdi


def output_noise(data):
    f = data[data.scale].real
    return f, np.abs(data["onoise_spectrum"])


def thd_of(data, frequency=SIGNAL_HZ):
    t = data[data.scale].real
    y = (data["v(outp)"] - data["v(outn)"]).real
    return spectrum.thd_db(t, y, frequency, periods=2)


def require_finite(*values):
    for value in values:
        if not np.isfinite(value):
            raise ValueError("a figure is not a number")


def thd_delta_db(model_thd_db, transistor_thd_db):
    """Absolute difference of two THD figures, so an optimistic model fails as a pessimistic one does."""
    require_finite(model_thd_db, transistor_thd_db)
    return abs(model_thd_db - transistor_thd_db)


def settle_delta_pct(model_ns, transistor_ns):
    """Model's settling time against the transistors', absolute, in percent of theirs."""
    require_finite(model_ns, transistor_ns)
    if not transistor_ns > 0 or model_ns < 0:
        raise ValueError(f"settling times {model_ns} and {transistor_ns} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def pm_delta_deg(model_deg, transistor_deg):
    """Absolute difference of two phase margins."""
    require_finite(model_deg, transistor_deg)
    return abs(model_deg - transistor_deg)


def report(**figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


# every model parameter, printed under a name that ends in its unit
UNITS = {
    "cin": ("cin_ff", 1e15), "gm1": ("gm1_ms", 1e3), "islew": ("islew_ua", 1e6),
    "fold_hz": ("fold_mhz", 1e-6), "g1": ("g1_ns", 1e9), "c1": ("c1_ff", 1e15),
    "o1_low": ("o1_low_v", 1), "o1_high": ("o1_high_v", 1),
    "gm2": ("gm2_ms", 1e3), "a2": ("a2_per_v", 1), "a3": ("a3_per_v2", 1), "a4": ("a4_per_v3", 1),
    "a5": ("a5_per_v4", 1), "ulo": ("ulo_mv", 1e3), "uhi": ("uhi_mv", 1e3), "go2": ("go2_us", 1e6),
    "co": ("co_ff", 1e15), "iload": ("iload_ua", 1e6), "imax": ("imax_ma", 1e3), "vdd": ("vdd_v", 1),
    "vdsat": ("vdsat_mv", 1e3), "vdsat_exponent": ("vdsat_exponent", 1), "vdsat_load": ("vdsat_load_mv", 1e3),
    "vknee": ("vknee_mv", 1e3), "cc": ("cc_pf", 1e12), "rz": ("rz_kohm", 1e-3), "cgd": ("cgd_ff", 1e15),
    "gmc": ("gmc_us", 1e6), "cm_hz": ("cm_mhz", 1e-6),
    "noise_white": ("noise_white_v2_per_hz", 1), "noise_flicker": ("noise_flicker_v2", 1),
}


def with_units(parameters):
    return {UNITS[name][0]: value * UNITS[name][1] for name, value in parameters.items()}


def transistors(runner, folder, vdd, vcm):
    """The transistors' decks; the amplifier's parameters and the figures that the model is
    judged against."""
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    circuit = transistor_circuit()
    devices = ota_devices(cells)
    operating_point = runner.submit("op", fixture_deck("op", circuit).replace(
        "{devices}", device_queries(devices)))
    thd_runs = [runner.submit(name, thd_case(circuit, name, **case)) for name, case in THD_CASES.items()]
    runner.all([operating_point])
    op = load(folder, "op.raw")
    require_enabled(op, vdd, "op")
    block = physical(devices, ota_capacitors(cells), device_values((folder / "op.log").read_text(), devices))
    block["o1"] = float(np.mean([op[f"v(xdut.xota.o1{side})"].real[0] for side in "pn"]))

    start = nodesets(op)
    runs = [runner.submit(name, fixture_deck(name, circuit, nodesets=start))
            for name in ("dc", "ac", "noise", "step")]
    runs.append(runner.submit("loop", loop_deck(circuit, "loop", start)))
    runner.all(runs)
    require_enabled(load(folder, "noise_op.raw"), vdd, "noise")
    require_enabled(load(folder, "loop_op.raw"), vdd, "loop")
    parameters, quality, measured = characterise(folder, vdd, vcm, block)
    measured["pm_deg"], measured["fc_hz"] = phase_margin(load(folder, "loop.raw"))
    return parameters, quality, measured, thd_runs


def fit_noise_and_slew(runner, folder, osdi, parameters, quality, measured):
    """The amplifier's input-referred noise is what the transistors add above the network.
    The transistors' 20 to 80 % slope is not all slewing, so islew is scaled once to give the
    model the same slope."""
    def model_runs(tag, card):
        model = model_circuit(osdi, model_card("rolda_ota_model", card))
        return [runner.submit(f"model_{tag}_{name}",
                              fixture_deck(name, model, f"model_{tag}_{name}", transistors=False))
                for name in ("noise", "step")]

    quiet = dict(parameters, noise_white=0, noise_flicker=0)
    runner.all(model_runs("quiet", quiet) + model_runs("unit", dict(quiet, noise_white=UNIT_NOISE)))
    f, total = output_noise(load(folder, "noise.raw"))
    _, network = output_noise(load(folder, "model_quiet_noise.raw"))
    _, unit = output_noise(load(folder, "model_unit_noise.raw"))
    terms, quality["noise_fit_rms"] = extract.fit_noise(f, total, network, (unit ** 2 - network ** 2) / UNIT_NOISE)
    parameters.update(terms)
    measured["vn_uv"] = noise.integrate(f, total, *NOISE_BAND_HZ) * 1e6
    first = load(folder, "model_quiet_step.raw")
    slope = extract.slew_rate(first[first.scale].real, (first["v(outp)"] - first["v(outn)"]).real, STEP_EDGE_S)
    parameters["islew"] *= measured["slew_v_per_us"] * 1e6 / slope


def model_figures(runner, folder, osdi, parameters):
    """The model through the same decks as the transistors."""
    model = model_circuit(osdi, model_card("rolda_ota_model", parameters))
    jobs = [runner.submit(f"model_{name}", thd_case(model, f"model_{name}", **case))
            for name, case in THD_CASES.items()]
    jobs += [runner.submit(f"model_{name}", fixture_deck(name, model, f"model_{name}", transistors=False))
             for name in ("noise", "step")]
    jobs.append(runner.submit("model_loop", loop_deck(model, "model_loop", enabled=False)))
    runner.all(jobs)

    figures = {name: thd_of(load(folder, f"model_{name}.raw")) for name in THD_CASES}
    figures["pm_deg"], figures["fc_hz"] = phase_margin(load(folder, "model_loop.raw"))
    step = load(folder, "model_step.raw")
    t = step[step.scale].real
    y = (step["v(outp)"] - step["v(outn)"]).real
    figures["settle_ns"] = settling_ns(t, y)
    figures["slew_v_per_us"] = extract.slew_rate(t, y, STEP_EDGE_S) / 1e6
    f, density = output_noise(load(folder, "model_noise.raw"))
    figures["vn_uv"] = noise.integrate(f, density, *NOISE_BAND_HZ) * 1e6
    return figures


def main():
    started = time.monotonic()
    folder = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = float(os.environ["SIGNOFF_VCM"])
    runner = Runner(folder)
    try:
        osdi = compile_model(folder)
        parameters, quality, measured, thd_runs = transistors(runner, folder, vdd, vcm)
        fit_noise_and_slew(runner, folder, osdi, parameters, quality, measured)
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        (folder / "model_card.spice").write_text(model_card("rolda_ota_model", parameters))
        model = model_figures(runner, folder, osdi, parameters)
        runner.all(thd_runs)
    except BaseException:
        runner.stop()
        raise

    thd = {name: thd_of(load(folder, f"{name}.raw")) for name in THD_CASES}
    report(thd_delta_db=thd_delta_db(model["thd"], thd["thd"]),
           thd_model_db=model["thd"], thd_transistors_db=thd["thd"],
           thd_delta_gain2_db=thd_delta_db(model["thd_gain2"], thd["thd_gain2"]),
           thd_gain2_model_db=model["thd_gain2"], thd_gain2_transistors_db=thd["thd_gain2"],
           thd_delta_overrange_db=thd_delta_db(model["thd_overrange"], thd["thd_overrange"]),
           thd_overrange_model_db=model["thd_overrange"], thd_overrange_transistors_db=thd["thd_overrange"],
           settle_delta_pct=settle_delta_pct(model["settle_ns"], measured["settle_ns"]),
           settle_model_ns=model["settle_ns"], settle_transistors_ns=measured["settle_ns"],
           pm_delta_deg=pm_delta_deg(model["pm_deg"], measured["pm_deg"]),
           pm_model_deg=model["pm_deg"], pm_transistors_deg=measured["pm_deg"],
           fc_model_mhz=model["fc_hz"] / 1e6, fc_transistors_mhz=measured["fc_hz"] / 1e6,
           slew_model_v_per_us=model["slew_v_per_us"], slew_transistors_v_per_us=measured["slew_v_per_us"],
           vn_model_uv=model["vn_uv"], vn_transistors_uv=measured["vn_uv"],
           open_loop_gain_db=measured["open_loop_gain_db"],
           gbw_mhz=parameters["gm1"] / (2 * math.pi * parameters["cc"]) / 1e6,
           noise_white_nv=math.sqrt(parameters["noise_white"]) * 1e9,
           flicker_corner_hz=parameters["noise_flicker"] / parameters["noise_white"],
           **with_units(parameters), **quality)

    # kept beside the figures, so that the log holds figures alone
    times = {"total": time.monotonic() - started, **runner.seconds}
    (folder / "seconds.txt").write_text("".join(f"{name} {value:.0f}\n" for name, value in times.items()))


if __name__ == "__main__":
    main()
