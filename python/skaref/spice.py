import fcntl
import os
import re
import subprocess
import sys
import tempfile
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from skaref import measure

FAILURE = re.compile(
    r"\berror\b|failed!|fatal|aborted|interrupted|timestep too small"
    r"|no such (command|vector|variable)|is not available|could not find",
    re.IGNORECASE,
)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.()\[\]@#:]*)\s*=\s*({NUMBER})\s*$")
# The Icarus shim of d_cosim reports a time reversal when ngspice rejects a step that the
# Verilog side has already passed. The Verilog side then waits, so its events lag by the
# reversal. Up to 10 ns is far inside the microsecond order of the window end, and the run
# stands; a longer one fails it.
REVERSAL = re.compile(rf"time reversal \(({NUMBER})->({NUMBER})\) in Icarus Shim VPI")
REVERSAL_LIMIT_S = 10e-9

CORES = len(os.sched_getaffinity(0))
# runs of one bench at once, each a single-thread ngspice process; SKAREF_JOBS lowers it
MAX_WORKERS = int(os.environ.get("SKAREF_JOBS", str(CORES)))
# Every run waits until fewer ngspice processes than cores run on the machine, whoever started
# them, so that benches that signoff runs side by side fill idle cores and never overload them.
SLOT_LOCK = Path(tempfile.gettempdir()) / "skaref-ngspice-slots.lock"
SLOT_POLL_S = 0.5
# A hang guard only. Every run is bounded by its stop time and finishes far sooner.
HANG_GUARD_S = 3600


class SpiceError(RuntimeError):
    pass


def figures(lines):
    """name = number lines as a dict; other lines are ignored."""
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    with open(path) as stream:
        names = stream.readline().split()
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise SpiceError(f"{path}: {error}") from error
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise SpiceError(f"{path}: {len(names)} names against data of shape {data.shape}")
    if names[0] == "time":
        # Tight tolerances give steps below the printed resolution next to breakpoints, and
        # those rows repeat a time. The first of each is kept.
        keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
        if np.any(np.diff(data[keep, 0]) <= 0):
            raise SpiceError(f"{path}: time runs backwards")
        data = data[keep]
    return {name: data[:, column] for column, name in enumerate(names)}


# WHOLE-MACRO TESTBENCH

TRIM_BITS = 5
MID_CODE = 16
WINDOW_S = 20e-6
ON_LEVEL_V = 0.8  # half of the lowest vdd18
MACRO = "skaref"
MACRO_PARENTS = ("skaref_sh", "skaref")

CLOCK_PERIOD_S = 20e-6
CLOCK_DELAY_S = 10e-6
EDGE_S = 20e-9
# en rises in the middle of a low half of the clock, so that the synchroniser's outcome does
# not depend on the time step
EN_RISE_S = 25e-6
RAMP_S = 5e-6  # of vbat and vdd18 from zero
# The trim pins step in the first hold, once the core is off and before the cycle that the
# in-service method reads begins.
STEP_S = 0.75e-3

# Tolerances of every whole-macro run. A held vref reads microvolt moves over 10 ms, so gmin is
# far below the default 1e-12 S, which reads as tens of fA into an 11 pF node. The KLU solver
# gave the same c within 0.1 % in a fifth less time (doc/bench_times.md).
OPTIONS = "reltol=1e-5 gmin=1e-19 klu"
# The modes bench's runs lose vdd18 or the bias, which leaves nodes held by gmin alone. Across a
# vdd18 loss KLU moved vref by 0.74 mV where the default solver read 0.19 mV.
SPARSE_OPTIONS = "reltol=1e-5 gmin=1e-19"
# The system bench's run with the sequencer's gates in transistors, which steps through the
# gates' own transitions at every clock edge. reltol 1e-5 took 35 CPU minutes; 1e-4 with the
# default trtol let the on output fall in clock 12 at fast, so trtol is 1 (doc/bench_times.md).
GATE_OPTIONS = "reltol=1e-4 gmin=1e-19 trtol=1 klu"

# Largest time step. In hold the step grows from a few ns after each clock edge, so 5 us saves
# about a quarter of the time points of 1 us and moved c of a two-run pair by 0.3 %.
TMAX_S = 5e-6

# 1 pF MOS gate on vref
VREF_LOAD = "XMload 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 ad=5.8 as=5.8 pd=40.58 ps=40.58"

DECK = """\
skaref {title}
.include {header}
.include {netlist}
{parents}

* SUPPLIES
* Both rails ramp up from zero with en low, and the run starts from every node at zero (uic),
* an initial state that needs no operating point. The macro has floating held nodes, on which
* the operating point fails and ngspice falls back to a transient one of its own.
Vbat vbat 0 pwl(0 0 {ramp:.9g} {vbat})
Vdd18 vdd18 0 {vdd18_wave}

* LOGIC INPUTS
{clock}
Rclk clk_s clk 1k
Ven en_s 0 {en_wave}
Ren en_s en 1k
{trim}

Xdut vbat vdd18 0 clk en trim4 trim3 trim2 trim1 trim0 vref ready skaref

* VREF LOAD
{load}

.option {options}
.save {saves}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option temp={temp:g}
tran {tstep:.9g} {stop:.9g} 0 {tmax:.9g} uic
wrdata {data} {saves}
quit
.endc
.end
"""


def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2**TRIM_BITS:
        raise ValueError(f"trim code {code!r} is outside 0..{2**TRIM_BITS - 1}")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def trim_sources(code, step_code=None, step_s=STEP_S):
    """Trim pins at a code, stepped to step_code at step_s when one is given."""
    bits = code_bits(code)
    after = code_bits(code if step_code is None else step_code)
    lines = []
    for bit in reversed(range(TRIM_BITS)):
        start, end = f"{{vdd18*{bits[bit]}}}", f"{{vdd18*{after[bit]}}}"
        lines.append(f"Vtrim{bit} trim{bit}_s 0 pwl(0 {start} {step_s:.9g} {start} "
                     f"{step_s + EDGE_S:.9g} {end})")
        lines.append(f"Rtrim{bit} trim{bit}_s trim{bit} 1k")
    return "\n".join(lines)


def macro_parents(netlist_text, cells):
    """Files of the levels above the leaves that the netlist lacks, children first."""
    defined = {name.lower() for name in re.findall(
        r"^\s*\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE)}
    if MACRO in defined:
        return []
    parents = []
    for name in MACRO_PARENTS:
        if name in defined:
            continue
        path = Path(cells) / f"{name}.spice"
        if not path.is_file():
            raise SpiceError(f"{name} is neither in the netlist nor at {path}")
        parents.append(path.resolve())
    return parents


def clock_source(stop_s, name="Vclk", node="clk_s"):
    """50 kHz clock from 0 to vdd18 as a PWL with every corner written out.

    ngspice was seen to step over a PULSE edge entirely, which leaves the flops with a lost
    clock, so each edge is a pair of explicit points.
    """
    points = ["0 0"]
    start = CLOCK_DELAY_S
    while start < stop_s:
        high = start + CLOCK_PERIOD_S / 2
        points += [f"{start:.9g} 0", f"{start + EDGE_S:.9g} {{vdd18}}",
                   f"{high:.9g} {{vdd18}}", f"{high + EDGE_S:.9g} 0"]
        start += CLOCK_PERIOD_S
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[first:first + 8]))
    lines.append("+ )")
    return "\n".join(lines)


SEQUENCER_GATES = "build/seq/skaref_seq.spice"
SEQUENCER_COSIM = "build/cosim/skaref_seq_cosim.spice"
COSIM_IMAGE = "skaref_seq_cosim.vvp"

# The product's cycle, and the shorter ones that the benches build from the same RTL (Makefile):
# BENCH_CYCLE for the in-service runs through d_cosim, GATE_CYCLE for the gate run of the system
# bench. Their views lie in a folder cycleN beside the product's.
PRODUCT_CYCLE = 500
BENCH_CYCLE = 200
GATE_CYCLE = 100


def cycle_view(path, cycle):
    """The path of a sequencer view built for cycle clocks."""
    if cycle == PRODUCT_CYCLE:
        return Path(path)
    return Path(path).parent / f"cycle{cycle}" / Path(path).name


def swap_include(netlist_text, view, root="."):
    """The netlist with its include of the sequencer's gates replaced by the view's."""
    view = (Path(root) / view).resolve()
    if not view.is_file():
        raise SpiceError(f"{view} does not exist; build it with make netlist")
    lines = netlist_text.splitlines()
    hits = [index for index, line in enumerate(lines)
            if line.strip().lower().startswith(".include") and SEQUENCER_GATES in line]
    if len(hits) != 1:
        raise SpiceError(f"{len(hits)} includes of {SEQUENCER_GATES} in the netlist, expected one")
    lines[hits[0]] = f'.include "{view}"'
    return "\n".join(lines) + "\n"


def cosim_netlist(netlist_text, root="."):
    """The netlist with the sequencer's gates replaced by its d_cosim view of the same RTL."""
    return swap_include(netlist_text, SEQUENCER_COSIM, root)


def macro_deck(title, header, netlist, parents=(), code=MID_CODE, saves=("v(vref)",),
               stop_s=1.2e-3, vbat=None, temp=27, step_code=None, data="macro.txt",
               options=OPTIONS, tstep=0.5e-6, tmax=TMAX_S, clock=None, en=None, vdd18=None):
    """The whole-macro deck.

    clock is the clock source's text, by default clock_source(); en and vdd18 are the waves
    of those sources (for example "pwl(...)"), by default en rising once at EN_RISE_S and
    vdd18 ramping up with vbat.
    """
    if en is None:
        en = f"pwl(0 0 {EN_RISE_S:.9g} 0 {EN_RISE_S + EDGE_S:.9g} {{vdd18}})"
    if vdd18 is None:
        vdd18 = f"pwl(0 0 {RAMP_S:.9g} {{vdd18}})"
    return DECK.format(
        title=title, header=Path(header).resolve(), netlist=Path(netlist).resolve(),
        parents="\n".join(f".include {Path(path).resolve()}" for path in parents),
        trim=trim_sources(code, step_code), saves=" ".join(saves),
        clock=clock_source(stop_s) if clock is None else clock,
        en_wave=en, vdd18_wave=vdd18, ramp=RAMP_S,
        vbat="{vdd}" if vbat is None else f"{float(vbat):g}", temp=float(temp),
        options=options, tstep=tstep, stop=stop_s, tmax=tmax, data=data, load=VREF_LOAD)


def ea_offset_top(top_text, offset_v):
    """The top level with a DC source in series with the EA's input at va.

    It stands for an input offset of the EA in a bench. The product's top level is left alone.
    """
    lines = top_text.splitlines()
    hits = [index for index, line in enumerate(lines)
            if line.split()[:1] == ["XEA"] and line.split()[3:4] == ["va"]]
    if len(hits) != 1:
        raise SpiceError(f"{len(hits)} EA instances with their input at va, expected one")
    fields = lines[hits[0]].split()
    fields[3] = "va_offset"
    lines[hits[0]:hits[0] + 1] = [f"Vea_offset va_offset va {offset_v:.9g}", " ".join(fields)]
    return "\n".join(lines) + "\n"


def benign_reversal(line):
    """True for a d_cosim time reversal short enough to leave the run's figures alone."""
    match = REVERSAL.search(line)
    return bool(match) and float(match.group(1)) - float(match.group(2)) <= REVERSAL_LIMIT_S


def ngspice_pids():
    """Process ids of the ngspice processes running on the machine."""
    found = set()
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                if (entry / "comm").read_text().strip() == "ngspice":
                    found.add(int(entry.name))
            except OSError:
                pass
    return found


def ngspice_count():
    return len(ngspice_pids())


def start_in_slot(command, folder, program):
    """Start command once fewer ngspice processes than cores are running."""
    while True:
        with open(SLOT_LOCK, "a") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if program != "ngspice" or ngspice_count() < CORES:
                try:
                    return subprocess.Popen(command, cwd=folder, text=True,
                                            stdout=subprocess.PIPE, stderr=subprocess.PIPE)
                except OSError as error:
                    raise SpiceError(f"cannot start {program}: {error}") from error
        time.sleep(SLOT_POLL_S)


def run_deck(folder, deck_text, data, temp=None, program="ngspice"):
    """Run one deck in batch in its own folder and return the columns it wrote.

    With data None the run's log is returned instead, for decks that print their figures.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    process = start_in_slot([program, "-b", "-n", "run.sp"], folder, program)
    try:
        stdout, stderr = process.communicate(timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise SpiceError(f"{folder}: still running after {HANG_GUARD_S} s") from None
    log = stdout + stderr
    (folder / "run.log").write_text(log)
    failures = [line for line in log.splitlines()
                if FAILURE.search(line) and not benign_reversal(line)]
    if process.returncode != 0 or failures:
        raise SpiceError(f"{folder}: exit {process.returncode}: " + " | ".join(failures[:5]))
    if temp is not None:
        stated = [float(match.group(1)) for match in re.finditer(
            rf"analysis at TEMP = ({NUMBER})", log)]
        if not stated or any(abs(value - temp) > 1e-6 for value in stated):
            raise SpiceError(f"{folder}: run at {temp} C reports TEMP {stated}")
    return log if data is None else read_wrdata(folder / data)


def environment():
    """The sign-off command's settings for this run, as read from the environment."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDD18")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("not set: " + " ".join(missing))
    settings = {name.removeprefix("SIGNOFF_").lower(): os.environ[name] for name in names}
    for name in ("vdd", "temp", "vdd18"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise SpiceError(f"SIGNOFF_{name.upper()} = {settings[name]!r} is not a number") from None
    settings["seed"] = os.environ.get("SIGNOFF_SEED", "")
    for name in ("header", "netlist", "dir"):
        settings[name] = Path(settings[name])
        if not settings[name].exists():
            raise SpiceError(f"SIGNOFF_{name.upper()} names {settings[name]}, which does not exist")
    return settings


class Macro:
    """Runs of the whole macro for one corner and sample, each in a folder of its own.

    By default the sequencer is taken through its d_cosim view of the same RTL. Icarus cannot
    start twice in one ngspice process, so every run is its own batch process, and the
    header's seed gives each of them the same mismatch draw. A cycle other than the product's
    takes the views of the same RTL built for it, gates or d_cosim.
    """

    def __init__(self, settings, title, cells="cells", cosim=True, cycle=PRODUCT_CYCLE,
                 ea_offset_v=None):
        self.settings = settings
        self.title = title
        self.cycle = cycle
        netlist_text = settings["netlist"].read_text()
        self.parents = macro_parents(netlist_text, cells)
        if ea_offset_v is not None:
            tops = [index for index, path in enumerate(self.parents) if path.stem == MACRO]
            if not tops:
                raise SpiceError(f"the netlist defines {MACRO}, so no EA offset can be placed")
            top = settings["dir"] / f"{MACRO}_{title}.spice"
            top.write_text(ea_offset_top(self.parents[tops[0]].read_text(), ea_offset_v))
            self.parents[tops[0]] = top.resolve()
        self.netlist = settings["netlist"]
        gates = SEQUENCER_GATES in netlist_text
        self.cosim = cosim and gates
        if self.cosim:
            self.netlist = settings["dir"] / f"netlist_cosim{cycle}.spice"
            self.netlist.write_text(cosim_netlist(netlist_text))
        elif gates and cycle != PRODUCT_CYCLE:
            self.netlist = settings["dir"] / f"netlist_gates{cycle}.spice"
            self.netlist.write_text(swap_include(netlist_text, cycle_view(SEQUENCER_GATES, cycle)))

    def run(self, name, saves, code=MID_CODE, vbat=None, temp=None, **deck):
        """One transient in the folder name; returns its columns."""
        folder = self.settings["dir"] / name
        folder.mkdir(parents=True, exist_ok=True)
        if self.cosim:
            # the d_cosim view names its image relative to the run's folder
            image = cycle_view(Path(SEQUENCER_COSIM).parent / COSIM_IMAGE, self.cycle).resolve()
            if not image.is_file():
                raise SpiceError(f"{image} does not exist; build it with make netlist")
            link = folder / COSIM_IMAGE
            if not link.exists():
                link.symlink_to(image)
        temp = self.settings["temp"] if temp is None else temp
        text = macro_deck(f"{self.title} {name}", self.settings["header"], self.netlist,
                          self.parents, code, saves, vbat=vbat, temp=temp, **deck)
        columns = run_deck(folder, text, "macro.txt", temp)
        # A sequencer view that failed to load leaves on low and no error behind.
        if "v(xdut.on)" in columns and columns["v(xdut.on)"].max() < ON_LEVEL_V:
            raise SpiceError(f"{name}: on never rose, so the sequencer did not run")
        return columns

    def run_all(self, jobs):
        """Several runs at once, one ngspice process each; jobs are keyword sets of run()."""
        with ThreadPoolExecutor(max_workers=min(MAX_WORKERS, max(1, len(jobs)))) as pool:
            futures = [pool.submit(self.run, **job) for job in jobs]
            return [future.result() for future in futures]


def held_at(columns, stop):
    """vref averaged over the 20 us before stop, from a run that must reach stop."""
    if "time" not in columns or "v(vref)" not in columns:
        raise SpiceError("the run wrote no time or v(vref)")
    time, vref = columns["time"], columns["v(vref)"]
    if time[-1] < stop * (1 - 1e-9):
        raise SpiceError(f"run stopped at {time[-1]} s, before {stop} s")
    return measure.window_average(time, vref, stop - WINDOW_S, stop)


def print_figures(found):
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.7g}")


def run_bench(measurement):
    """Print the figures that measurement(settings) returns, or fail the run with none."""
    try:
        settings = environment()
        found = measurement(settings)
    except (SpiceError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(found)
