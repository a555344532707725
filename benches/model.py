import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from skaref import inservice, model, spice, trim  # noqa: E402

VBATS = (2.2, 2.8, 3.2)
VBAT_GRID = np.round(np.arange(2.2, 3.2001, 0.1), 2)
TEMP_GRID = np.arange(0, 71, 5)
CORE_DECK = Path(__file__).with_name("core.sp")
CIRCUIT_END = re.compile(r"^\* CONTROL\s*$", re.MULTILINE)
MISMATCH_CELLS = {"skaref_core": "xcore", "skaref_ea": "xea"}
MOS_STEP_V = 1e-3
RELATIVE_STEP = 0.01
# the sensitivities are microvolt differences of DC solutions
CORE_OPTIONS = "reltol=1e-6"

# KIT MISMATCH
# sigma of each device's parameter: threshold (V) of a MOS, saturation current of a PNP and body
# resistance of a poly resistor (relative), as the kit's models_global.spice states them
MOS_MATCHING = {
    "sky130_fd_pr__pfet_g5v0d10v5": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
    "sky130_fd_pr__nfet_g5v0d10v5": "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5",
}
RES_MATCHING = {"sky130_fd_pr__res_high_po": "sw_mm_sky130_fd_pr__res_high_po"}
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
KIT_CONSTANT = re.compile(r"^\+?\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def kit_file(header, name):
    """The kit file that the corner's header includes by name."""
    paths = [line.split(None, 1)[1].strip().strip('"') for line in header.read_text().splitlines()
             if line.lower().startswith(".include") and line.rstrip().endswith(name)]
    if len(paths) != 1:
        raise spice.SpiceError(f"the header includes {len(paths)} files named {name}")
    return Path(paths[0])


def kit_matching(header):
    """The kit's matching constants, and the PNP's share of the base device's Is constant."""
    constants = {name: float(value) for name, value in
                 KIT_CONSTANT.findall(kit_file(header, "models_global.spice").read_text())}
    bjt = kit_file(header, "models_bjt.spice").read_text()
    block = re.search(rf"\.subckt\s+{PNP}\b(.*?)\.ends", bjt, re.DOTALL | re.IGNORECASE)
    found = block and re.search(r"mm_is\s*=\s*\{\s*([0-9.eE+-]+)\s*\*\s*(sw_mm_\w+)", block.group(1))
    if not found:
        raise spice.SpiceError(f"no mm_is of {PNP} in the kit's bipolar models")
    constants["pnp_is"] = float(found.group(1)) * constants[found.group(2)]
    return constants


# DEVICES
def subckt_lines(netlist_text, cell):
    block = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise spice.SpiceError(f"the netlist has no subcircuit {cell}")
    return [line for line in block.group(0).splitlines() if line.lower().startswith("x")]


def size(line, name):
    found = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", line)
    if not found:
        raise spice.SpiceError(f"no {name} on {line!r}")
    return float(found.group(1))


def mismatch_devices(netlist_text, constants):
    """(ngspice parameter, step, kit sigma) of every matched device of the core and the EA.

    A PNP's beta and a resistor's heads also mismatch in the kit; neither is a term here.
    """
    devices = []
    for cell, instance in MISMATCH_CELLS.items():
        for line in subckt_lines(netlist_text, cell):
            name, model_name = line.split()[0].lower(), next(
                (word for word in line.split()[1:] if word.startswith("sky130_fd_pr__")), None)
            path = f"{instance}.{name}"
            if model_name in MOS_MATCHING:
                sigma = constants[MOS_MATCHING[model_name]] / np.sqrt(size(line, "w") * size(line, "l"))
                devices.append((f"@m.{path}.m{model_name}[delvto]", "add", sigma))
            elif model_name in RES_MATCHING:
                sigma = constants[RES_MATCHING[model_name]] / np.sqrt(size(line, "w") * size(line, "l"))
                devices.append((f"@r.{path}.rbody[resistance]", "scale", sigma))
            elif model_name == PNP:
                devices.append((f"@q.{path}.q{PNP.lower()}[area]", "scale", constants["pnp_is"]))
    if not devices:
        raise spice.SpiceError("no matched devices found in the core and the EA")
    return devices


# BLOCK RUNS
def core_control(devices, vdd):
    # print gives twelve digits where echo gives six, and alter takes a vector at full precision
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "set numdgt=12", f"option {CORE_OPTIONS}", "op", "let x16 = v(vcore)", "print x16"]
    for code in range(model.CODES):
        node = "top" if code == model.CODES - 1 else f"xcore.tp{code}"
        lines += [f"let tap_{code} = v({node})", f"print tap_{code}"]

    # the noise analysis runs ahead of the alter loop, after which ngspice was seen to skip it
    lines += ["noise v(vcore) vbat dec 20 0.1 10meg", "setplot noise1",
              "let psd = onoise_spectrum^2", "wrdata noise.txt psd"]
    lines += ["alter vos dc = 1m", "op", "let ea_offset = v(vcore)", "print ea_offset",
              "alter vos dc = 0"]
    for index, (parameter, kind, _) in enumerate(devices):
        ahead, back = (f"+ {MOS_STEP_V}", f"- {MOS_STEP_V}") if kind == "add" else (
            f"* {1 + RELATIVE_STEP}", f"/ {1 + RELATIVE_STEP}")
        lines += [f"let value = {parameter} {ahead}", f"alter {parameter} = value", "op",
                  f"let device_{index} = v(vcore)", f"print device_{index}",
                  f"let value = {parameter} {back}", f"alter {parameter} = value"]

    # one operating point a supply and a temperature, each starting from the one before
    for index, vbat in enumerate(VBAT_GRID):
        lines += [f"alter vbat dc = {vbat:g}", "op", f"let vbat_{index} = v(vcore)",
                  f"print vbat_{index}"]
    lines.append(f"alter vbat dc = {vdd:g}")
    for index, temp in enumerate(TEMP_GRID):
        lines += [f"option temp = {temp:g}", "op", f"let temp_{index} = v(vcore)",
                  f"print temp_{index}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines)


def core_run(settings, devices):
    """The core's DC figures, supply and temperature sweeps and on-phase noise at the corner."""
    text = CORE_DECK.read_text()
    parts = CIRCUIT_END.split(text)
    if len(parts) != 2:
        raise spice.SpiceError(f"{CORE_DECK} needs exactly one line '* CONTROL'")
    title, circuit = parts[0].split("\n", 1)
    deck = "\n".join([f"{title} (model)", f".include {settings['header'].resolve()}",
                      f".include {settings['netlist'].resolve()}",
                      circuit, core_control(devices, settings["vdd"])])
    folder = settings["dir"] / "core"
    # the run ends with its own temperature sweep, so only its first analyses are at the corner
    log = spice.run_deck(folder, deck, None)
    stated = [float(value) for value in re.findall(rf"analysis at TEMP = ({spice.NUMBER})", log)]
    if len(stated) < 2 or any(abs(value - settings["temp"]) > 1e-6 for value in stated[:2]):
        raise spice.SpiceError(f"{folder}: run at {settings['temp']} C reports TEMP {stated[:2]}")
    printed = spice.figures(log.splitlines())
    names = ["x16", "ea_offset"] + [f"tap_{code}" for code in range(model.CODES)] + [
        f"device_{index}" for index in range(len(devices))] + [
        f"vbat_{index}" for index in range(VBAT_GRID.size)] + [
        f"temp_{index}" for index in range(TEMP_GRID.size)]
    missing = [name for name in names if name not in printed]
    if missing:
        raise spice.SpiceError(f"the core run printed no {missing[:5]}")
    return printed, spice.read_wrdata(folder / "noise.txt")


def sweep(columns, scale, value):
    for name in (scale, value):
        if name not in columns:
            raise spice.SpiceError(f"the sweep wrote no {name}, only {sorted(columns)}")
    return columns[scale], columns[value]


def vref_capacitance(settings):
    """Capacitance of vref with the benches' gate load, from an AC run of its capacitors."""
    lines = []
    for line in settings["netlist"].read_text().splitlines():
        words = line.split()
        if len(words) < 4 or "vref" not in (word.lower() for word in words[1:3]):
            continue
        name = words[0].lower()
        if name.startswith("c") or (name.startswith("x") and "cap_mim" in line):
            nodes = ["vref" if word.lower() == "vref" else "0" for word in words[1:3]]
            lines.append(" ".join([f"{words[0]}_{len(lines)}", *nodes, *words[3:]]))
    if not lines:
        raise spice.SpiceError("no capacitor on vref in the netlist")
    deck = "\n".join([
        "skaref model: capacitance of vref", f".include {settings['header'].resolve()}", *lines,
        spice.VREF_LOAD, "Vbias bias 0 1.17", "Rbias bias vref 1e12", "Iac 0 vref dc 0 ac 1",
        ".control", "set num_threads=1", "ac lin 1 1k 1k",
        "let c_vref = 1/(2*pi*1e3*abs(v(vref)))", 'echo "c_vref = $&c_vref"', "quit", ".endc",
        ".end"])
    log = spice.run_deck(settings["dir"] / "capacitance", deck, None, settings["temp"])
    printed = spice.figures(log.splitlines())
    if "c_vref" not in printed:
        raise spice.SpiceError("the capacitance run printed no c_vref")
    return printed["c_vref"]


# WHOLE MACRO
def macro_runs(settings):
    """The trim reading, the fixed point at code 16, and the trimmed macro at each vbat."""
    macro = spice.Macro(settings, "model", cycle=spice.BENCH_CYCLE)
    timing = inservice.timing_of(macro)
    vdd18 = settings["vdd18"]
    code = trim.trim_code(inservice.reading(macro))
    # Where the trim keeps code 16, the trimmed pair at the corner's vbat is the fixed-point pair.
    pairs = {(trim.MID_CODE, settings["vdd"]): "fixed16"}
    jobs = inservice.service_jobs(trim.MID_CODE, vbat=settings["vdd"], name="fixed16",
                                  timing=timing)
    for vbat in VBATS:
        if (code, vbat) not in pairs:
            pairs[code, vbat] = f"service_{vbat}"
            jobs += inservice.service_jobs(code, vbat=vbat, name=pairs[code, vbat], timing=timing)
    runs = dict(zip((job["name"] for job in jobs), macro.run_all(jobs)))

    def figures(code, name):
        return inservice.service_figures(code, runs[f"{name}_up"], runs[f"{name}_down"], vdd18,
                                         timing)

    fixed = figures(trim.MID_CODE, "fixed16")
    trimmed = [figures(code, pairs[code, vbat])["vref"] for vbat in VBATS]
    return code, fixed, trimmed


def write_draws(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=["draw", "vref_untrimmed_v", "code",
                                                    "vref_trimmed_v", "in_window"])
        writer.writeheader()
        for row in rows:
            writer.writerow({name: "" if value is None else value for name, value in row.items()})


def measurement(settings):
    devices = mismatch_devices(settings["netlist"].read_text(), kit_matching(settings["header"]))
    printed, noise = core_run(settings, devices)
    x_vbat = [printed[f"vbat_{index}"] for index in range(VBAT_GRID.size)]
    x_temp = [printed[f"temp_{index}"] for index in range(TEMP_GRID.size)]
    noise_freq, noise_psd = sweep(noise, "frequency", "psd")
    steps = [MOS_STEP_V if kind == "add" else RELATIVE_STEP for _, kind, _ in devices]
    sensitivity = [(printed[f"device_{index}"] - printed["x16"]) / step
                   for index, step in enumerate(steps)]
    code, fixed, transistors = macro_runs(settings)

    p = model.parameters({
        "temps": TEMP_GRID, "x_temp": x_temp, "vbats": VBAT_GRID, "x_vbat": x_vbat,
        "corner_temp": settings["temp"], "corner_vbat": settings["vdd"],
        "taps": [printed[f"tap_{code}"] for code in range(model.CODES)],
        "share": fixed["share"], "step": fixed["step"],
        "first_offset": fixed["first"] - fixed["x_window"],
        "droop_rate": fixed["droop_rate"], "window_s": fixed["window_s"],
        "c_vref": vref_capacitance(settings),
        "noise_freq": noise_freq, "noise_psd": noise_psd,
        "sensitivity": sensitivity, "sigma": [sigma for _, _, sigma in devices],
    })
    predicted = [model.vref(p, settings["temp"], vbat, code) for vbat in VBATS]
    noise = model.noise_estimate(p, settings["temp"])
    rows = model.trim_draws(p)
    write_draws(settings["dir"] / "draws.csv", rows)

    found = {
        "vref_err_mv": 1e3 * abs(model.largest_error(predicted, transistors)),
        "noise_est_uvrms": 1e6 * noise["total"],
        "offset_ss_mv": 1e3 * model.fixed_point(p.step, p.share),
        "yield_pct": model.yield_pct(rows),
        "code": code,
        "ktc_uvrms": 1e6 * noise["ktc"],
        "core_noise_uvrms": 1e6 * noise["core"],
        "late_hold_drift_uv": 1e6 * model.droop(p.droop_rate, model.CYCLE_S - p.window_s),
        "sigma_pct": 100 * model.mismatch_sigma(p.sensitivity, p.sigma) / p.x_temp.mean(),
        "ea_offset_gain": (printed["ea_offset"] - printed["x16"]) / 1e-3,
        "c_vref_pf": 1e12 * p.c_vref,
    }
    for vbat, mine, theirs in zip(VBATS, predicted, transistors):
        tag = str(vbat).replace(".", "v")
        found[f"vref_model_{tag}_v"] = mine
        found[f"vref_{tag}_v"] = theirs
    return found


spice.run_bench(measurement)
