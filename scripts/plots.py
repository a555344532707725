import argparse
import csv
import sys
from functools import partial
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from skaref import inservice, measure, spice, trim  # noqa: E402

SIZE_IN = (6.4, 4.0)
DPI = 100
MAX_BYTES = 100_000
CORNER_ORDER = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
TEMPS = range(0, 71, 10)
VBATS = (2.2, 2.5, 2.8, 3.2)
STARTUP_S = 0.7e-3
EDGE_MARGIN_S = (90e-6, 60e-6)  # zoom before the window start and after its end
VREF, X, SMP, ON = "v(vref)", "v(xdut.xsh.x)", "v(xdut.smp)", "v(xdut.on)"
DRAW_COLUMNS = ("draw", "vref_untrimmed_v", "code", "vref_trimmed_v", "in_window")


class PlotError(RuntimeError):
    pass


# RUN FOLDERS

def printed(folder):
    """Figures that a bench printed into one case folder's command.log."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    return spice.figures(log.read_text().splitlines())


def needed(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{where} printed no {', '.join(missing)}")
    values = np.array([figures[name] for name in names], dtype=float)
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{where} printed a non-finite figure among {', '.join(names)}")
    return values


def cases(out, bench):
    """Case folders of one bench under a signoff sim --out folder, by case name."""
    root = Path(out) / "spec" / bench
    found = {path.parent.name: path.parent for path in sorted(root.glob("*/command.log"))}
    if not found:
        raise PlotError(f"no {bench} run under {root}")
    return found


def corner_cases(outs, bench):
    """Case folders of one bench over several --out folders, in corner order."""
    found = {}
    for out in outs:
        for name, folder in cases(out, bench).items():
            if name in found:
                raise PlotError(f"{bench} case {name} is given twice: {found[name]} and {folder}")
            found[name] = folder

    def rank(name):
        corner = name.split("_")[0]
        return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), name)

    return {name: found[name] for name in sorted(found, key=rank)}


def waveform(run, columns):
    """Columns of a run folder's macro.txt; every one named must be there."""
    path = Path(run) / "macro.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        data = spice.read_wrdata(path)
    except spice.SpiceError as error:
        raise PlotError(str(error)) from None
    missing = [name for name in ("time", *columns) if name not in data]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    for name in columns:
        if not np.all(np.isfinite(data[name])):
            raise PlotError(f"{path}: {name} holds non-finite values")
    return data


def colour(name):
    return COLOURS.get(name.split("_")[0], "tab:gray")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size if path.is_file() else 0
    if size == 0:
        raise PlotError(f"{path} was not written")
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path} ({size} bytes)")


# TEMPERATURE

def load_temperature(outs):
    rows = []
    for name, folder in corner_cases(outs, "tc").items():
        figures = printed(folder)
        vrefs = needed(figures, [f"vref_{temp}c_v" for temp in TEMPS], folder)
        tc_ppm, code = needed(figures, ["tc_ppm", "code"], folder)
        rows.append((name, vrefs, f"{name}: code {code:.0f}, {tc_ppm:.1f} ppm/C"))
    return rows


def draw_temperature(rows, path):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for name, vrefs, label in rows:
        axes.plot(list(TEMPS), vrefs, "o-", color=colour(name), label=label)
    axes.axhline(trim.TARGET_V, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vref in service (V)")
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.set_title("vref after trim at 27 C and 2.8 V")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small")
    save(figure, path)


# SUPPLY

def load_supply(outs):
    rows = []
    names = [f"vref_{str(vbat).replace('.', 'v')}_v" for vbat in VBATS]
    for name, folder in corner_cases(outs, "line").items():
        figures = printed(folder)
        vrefs = needed(figures, names, folder)
        (slope,) = needed(figures, ["line_mv_per_v"], folder)
        rows.append((name, vrefs, f"{name}: {slope:.2f} mV/V"))
    return rows


def draw_supply(rows, path):
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for name, vrefs, label in rows:
        axes.plot(VBATS, vrefs, "o-", color=colour(name), label=label)
    axes.set_xlabel("vbat (V)")
    axes.set_ylabel("vref in service (V)")
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.set_title(f"vref at code {trim.MID_CODE} against the cell voltage")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small")
    save(figure, path)


# START-UP

def load_startup(run):
    data = waveform(run, (VREF, X, SMP, ON))
    time = data["time"]
    shown = (time >= spice.EN_RISE_S) & (time <= spice.EN_RISE_S + STARTUP_S)
    if time[-1] < spice.EN_RISE_S + STARTUP_S or np.count_nonzero(shown) < 10:
        raise PlotError(f"{run} does not cover {STARTUP_S * 1e3:g} ms after en")
    found = {name: data[name][shown] for name in (VREF, X, SMP, ON)}
    found["ms"] = (time[shown] - spice.EN_RISE_S) * 1e3
    return found


def draw_startup(data, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True,
                                          gridspec_kw={"height_ratios": (3, 1)})
    upper.plot(data["ms"], data[X], color="tab:orange", label="X")
    upper.plot(data["ms"], data[VREF], color="tab:blue", label="vref")
    upper.set_ylabel("V")
    upper.set_title("start-up from en")
    upper.grid(alpha=0.3)
    upper.legend(fontsize="small", loc="lower right")
    lower.plot(data["ms"], data[ON], color="tab:gray", label="on")
    lower.plot(data["ms"], data[SMP], color="tab:green", label="smp")
    lower.set_ylabel("V")
    lower.set_xlabel("time from en rising (ms)")
    lower.grid(alpha=0.3)
    lower.legend(fontsize="small", loc="upper right")
    save(figure, path)


# ONE REGULAR CYCLE

def load_cycle(run):
    data = waveform(run, (VREF, SMP, ON))
    time, vref = data["time"], data[VREF]
    rising = measure.edges(time, data[SMP], spice.ON_LEVEL_V, rising=True)
    falling = measure.edges(time, data[SMP], spice.ON_LEVEL_V, rising=False)
    if rising.size != 2 or falling.size != 2 or not rising[0] < falling[0] < rising[1] < falling[1]:
        raise PlotError(f"{run}: expected the first and one regular sample window, found rising "
                        f"edges {rising} and falling edges {falling}")
    start, end = rising[1], falling[1]
    on_rising = measure.edges(time, data[ON], spice.ON_LEVEL_V, rising=True)
    on_falling = measure.edges(time, data[ON], spice.ON_LEVEL_V, rising=False)
    on_start = on_rising[(on_rising > falling[0]) & (on_rising < start)]
    on_end = on_falling[(on_falling >= end - 1e-6) & (on_falling < end + EDGE_MARGIN_S[1])]
    if on_start.size != 1 or on_end.size != 1:
        raise PlotError(f"{run}: found no single on-phase around the regular window")
    if time[-1] < end + EDGE_MARGIN_S[1]:
        raise PlotError(f"{run} stops at {time[-1]} s, before the regular window's edges settle")

    # The first hold is shown from the time at which the two-run method reads it, because
    # X and vref still recover from the first cycle's end before then.
    before = measure.value_at(time, vref, on_start[0])
    hold = time >= falling[0] + inservice.SETTLED_S
    near = (time >= start - EDGE_MARGIN_S[0]) & (time <= end + EDGE_MARGIN_S[1])
    return {
        "hold_ms": (time[hold] - start) * 1e3, "hold_uv": (vref[hold] - before) * 1e6,
        "near_us": (time[near] - start) * 1e6, "near_uv": (vref[near] - before) * 1e6,
        "window_s": end - start, "on_s": (on_start[0] - start, on_end[0] - start),
    }


def draw_cycle(data, path):
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=SIZE_IN)
    whole.plot(data["hold_ms"], data["hold_uv"], color="tab:blue")
    whole.axvspan(0, data["window_s"] * 1e3, color="tab:green", alpha=0.4)
    whole.set_xlabel("time from the regular window's start (ms)")
    whole.set_ylabel("vref change (uV)")
    whole.grid(alpha=0.3)
    zoom.axvspan(*(1e6 * edge for edge in data["on_s"]), color="tab:gray", alpha=0.15, label="on")
    zoom.axvspan(0, data["window_s"] * 1e6, color="tab:green", alpha=0.25, label="smp")
    zoom.plot(data["near_us"], data["near_uv"], color="tab:blue")
    zoom.set_xlabel("time from the regular window's start (us)")
    zoom.set_ylabel("vref change (uV)")
    zoom.grid(alpha=0.3)
    zoom.legend(fontsize="small", loc="lower left")
    save(figure, path)


# TRIMMED SPREAD

def transistor_samples(out):
    """Trimmed vref of every trim sample, and the number of samples out of the trim's reach."""
    trimmed, unreached = [], 0
    for folder in cases(out, "trim").values():
        figures = printed(folder)
        if "vref_trimmed_v" in figures:
            trimmed.append(needed(figures, ["vref_trimmed_v"], folder)[0])
        elif figures.get("in_window") == 0 and "vref_untrimmed_v" in figures:
            unreached += 1
        else:
            raise PlotError(f"{folder} printed no vref_trimmed_v")
    if not trimmed:
        raise PlotError(f"no trim sample under {out} reached a trimmed vref")
    return np.array(trimmed), unreached


def model_draws(given):
    """Trimmed vref of the model's draws and the number of draws out of the trim's reach.

    given is draws.csv or a model bench's --out folder. A draw out of reach has an empty
    vref_trimmed_v and in_window 0.
    """
    path = Path(given)
    if path.is_dir():
        found = sorted(path.glob("spec/model/*/draws.csv")) or sorted(path.glob("draws.csv"))
        if len(found) != 1:
            raise PlotError(f"expected one draws.csv under {path}, found {len(found)}")
        path = found[0]
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    trimmed, unreached = [], 0
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = [name for name in DRAW_COLUMNS if name not in (reader.fieldnames or ())]
        if missing:
            raise PlotError(f"{path} has no column {', '.join(missing)}")
        for row in reader:
            text = (row["vref_trimmed_v"] or "").strip()
            if not text and (row["in_window"] or "").strip() == "0":
                unreached += 1
                continue
            try:
                trimmed.append(float(text))
            except ValueError:
                raise PlotError(f"{path}: draw {row['draw']} has vref_trimmed_v {text!r}") from None
    values = np.array(trimmed)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PlotError(f"{path} holds no trimmed draw or a non-finite vref_trimmed_v")
    return values, unreached


def load_spread(trim_out, model):
    trimmed, unreached = transistor_samples(trim_out)
    rows = [(f"transistors,\n{trimmed.size + unreached} samples", trimmed, "tab:blue", unreached)]
    if model is not None:
        draws, unreached = model_draws(model)
        rows.append((f"model,\n{draws.size + unreached} draws", draws, "tab:purple", unreached))
    return rows


def draw_spread(rows, path):
    low, high = trim.TARGET_V - trim.TOLERANCE_V, trim.TARGET_V + trim.TOLERANCE_V
    values = np.concatenate([row[1] for row in rows])
    left, right = min(low, values.min()) - 0.002, max(high, values.max()) + 0.005

    generator = np.random.default_rng(1)  # fixed jitter, so that the PNG is the same every run
    figure, axes = plt.subplots(figsize=SIZE_IN)
    axes.axvspan(low, high, color="tab:green", alpha=0.12, label="1.170 V +- 4 mV")
    for index, (label, vrefs, tint, unreached) in enumerate(rows):
        inside = np.count_nonzero(np.abs(vrefs - trim.TARGET_V) <= trim.TOLERANCE_V + 1e-12)
        jitter = index + generator.uniform(-0.25, 0.25, vrefs.size)
        axes.plot(vrefs, jitter, "o", color=tint, markersize=4, alpha=0.7)
        note = f"{inside} of {vrefs.size + unreached}\ninside"
        if unreached:
            note += f",\n{unreached} beyond\nthe trim"
        axes.text(right - 0.0045, index, note, va="center", fontsize="small")
    axes.set_yticks(range(len(rows)), [row[0] for row in rows])
    axes.set_ylim(-0.6, len(rows) - 0.4)
    axes.set_xlim(left, right)
    axes.ticklabel_format(axis="x", useOffset=False)
    axes.set_xlabel("trimmed vref in service at 27 C, 2.8 V (V)")
    axes.set_title("trimmed vref across mismatch at tt")
    axes.grid(axis="x", alpha=0.3)
    axes.legend(fontsize="small", loc="upper left")
    save(figure, path)


# MAIN

def arguments():
    parser = argparse.ArgumentParser(
        description="Datasheet plots from signoff sim run folders; each plot whose runs are given.")
    parser.add_argument("--tc", nargs="+", metavar="OUT",
                        help="--out folders of the tc bench, one or more corners")
    parser.add_argument("--line", nargs="+", metavar="OUT",
                        help="--out folders of the line bench, one or more corners")
    parser.add_argument("--startup", metavar="RUN",
                        help="run folder with vref, X, smp and on from en (fixed, service_up)")
    parser.add_argument("--cycle", metavar="RUN",
                        help="run folder with vref, smp and on over the first regular window")
    parser.add_argument("--trim", metavar="OUT",
                        help="--out folder of the trim bench over mismatch samples")
    parser.add_argument("--model", metavar="OUT",
                        help="--out folder of the model bench, or its draws.csv")
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNG files")
    return parser.parse_args()


def main():
    args = arguments()

    # Every input is read before any file is written, so that a failed run leaves no mix of
    # new and old plots behind.
    try:
        if args.model is not None and args.trim is None:
            raise PlotError("--model is drawn beside --trim, which is not given")
        plots = [(draw, load(given), name) for draw, load, given, name in (
            (draw_temperature, load_temperature, args.tc, "vref_temperature.png"),
            (draw_supply, load_supply, args.line, "vref_supply.png"),
            (draw_startup, load_startup, args.startup, "startup.png"),
            (draw_cycle, load_cycle, args.cycle, "cycle.png"),
            (draw_spread, partial(load_spread, model=args.model), args.trim, "trim_spread.png"),
        ) if given is not None]
        if not plots:
            raise PlotError("no runs given")
        args.out.mkdir(parents=True, exist_ok=True)
        for draw, data, name in plots:
            draw(data, args.out / name)
    except (PlotError, ValueError, OSError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
