import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from skaref import clock, inservice, measure, spice  # noqa: E402

CODE = spice.MID_CODE
STOP_S = inservice.PRODUCT.stop_s + 20e-6
# one whole cycle from the first hold, with the first regular window in it
CYCLE = (inservice.PRODUCT.stop_s - inservice.CYCLE_S, inservice.PRODUCT.stop_s)
SETTLED_FRACTION = 0.01
SUPPLIES = ("i(vbat)", "i(vdd18)")
SEQUENCE = (clock.EN_VECTOR, *clock.PHASE_VECTORS.values())
CYCLE_SAVES = ("v(vref)", *SEQUENCE)
GATE_SAVES = (*SEQUENCE, *SUPPLIES)

# COMPOSED CURRENT
# The gate run takes a cycle of GATE_CYCLE clocks. Its regular on-phase, with the window end, the
# core's turn-off and what follows, is integrated over CHARGE_CLOCKS from a quarter clock before
# on rises, and the hold current of the HOLD_CLOCKS before that stands for the rest of the
# product's cycle. Each stretch starts and ends in the middle of a low half of the clock, so that
# it holds whole clock edges.
REGULAR_ON_S = (clock.first_clock_s(spice.EN_RISE_S + spice.EDGE_S / 2)
                + spice.GATE_CYCLE * spice.CLOCK_PERIOD_S)
CHARGE_CLOCKS = 12
HOLD_CLOCKS = 64
CHARGE = (REGULAR_ON_S - spice.CLOCK_PERIOD_S / 4,
          REGULAR_ON_S - spice.CLOCK_PERIOD_S / 4 + CHARGE_CLOCKS * spice.CLOCK_PERIOD_S)
HOLD = (CHARGE[0] - HOLD_CLOCKS * spice.CLOCK_PERIOD_S, CHARGE[0])
GATE_STOP_S = CHARGE[1] + 20e-6


def jobs(source, **deck):
    """The gate run of the gates' cycle, the code-16 run of one whole product cycle, and the two
    in-service runs of the benches' cycle."""
    gates = dict(name="gates", saves=GATE_SAVES, code=CODE, stop_s=GATE_STOP_S, clock=source,
                 options=spice.GATE_OPTIONS, **deck)
    cycle = dict(name="cycle", saves=CYCLE_SAVES, code=CODE, stop_s=STOP_S,
                 clock=spice.clock_source(STOP_S), **deck)
    service = inservice.service_jobs(CODE, name="service", timing=inservice.BENCH,
                                     clock=spice.clock_source(inservice.BENCH.stop_s + 20e-6),
                                     **deck)
    return [gates, cycle, *service]


def composed_current(columns, supply):
    """Average current of one supply over the product's cycle, from the gate run."""
    time, current = columns["time"], columns[supply]
    charge = measure.average_current(time, current, *CHARGE) * (CHARGE[1] - CHARGE[0])
    hold = measure.average_current(time, current, *HOLD)
    return (charge + hold * (inservice.CYCLE_S - (CHARGE[1] - CHARGE[0]))) / inservice.CYCLE_S


def current_figures(columns, vdd18):
    """Average currents of the gate run, whose regular on-phase must lie inside CHARGE."""
    missing = [name for name in ("time", *GATE_SAVES) if name not in columns]
    if missing:
        raise spice.SpiceError("the gate run wrote no " + " ".join(missing))
    time = columns["time"]
    edges = [measure.edges(time, columns[clock.PHASE_VECTORS["on"]], vdd18 / 2, rising)
             for rising in (True, False)]
    on, off = (found[(found > HOLD[0]) & (found < CHARGE[1])] for found in edges)
    if on.size != 1 or off.size != 1 or not CHARGE[0] < on[0] < off[0] < CHARGE[1]:
        raise spice.SpiceError(f"expected one regular on-phase inside {CHARGE} s and none in the "
                               f"hold before it, found rising {edges[0]} and falling {edges[1]}")
    vbat = composed_current(columns, "i(vbat)")
    vdd18_current = composed_current(columns, "i(vdd18)")
    return {"i_avg_na": (vbat + vdd18_current) * 1e9, "i_vbat_na": vbat * 1e9,
            "i_vdd18_na": vdd18_current * 1e9}


def cycle_figures(columns, final, vdd18):
    """Start-up, ripple and droop of the code-16 run; final is the in-service vref."""
    missing = [name for name in ("time", *CYCLE_SAVES) if name not in columns]
    if missing:
        raise spice.SpiceError("the run wrote no " + " ".join(missing))
    time, vref = columns["time"], columns["v(vref)"]
    level = vdd18 / 2
    start, stop = CYCLE

    en_rise = measure.edges(time, columns[clock.EN_VECTOR], level)
    if en_rise.size != 1:
        raise spice.SpiceError(f"{en_rise.size} rising edges of en, expected one")
    window = measure.edges(time, columns[clock.PHASE_VECTORS["smp"]], level)
    window = window[(window > start) & (window < stop)]
    if window.size != 1:
        raise spice.SpiceError(f"{window.size} sample windows start in the cycle, expected one")

    return {
        "t_start_ms": measure.settling_time(time, vref, final, SETTLED_FRACTION, en_rise[0]) * 1e3,
        "ripple_mv": measure.peak_to_peak(time, vref, start, stop) * 1e3,
        "droop_mv": measure.droop(time, vref, start, window[0]) * 1e3,
    }


def measurement(settings, cells="cells", source=None, **deck):
    source = clock.clock_source(GATE_STOP_S) if source is None else source
    gate_job, cycle_job, up_job, down_job = jobs(source, **deck)

    # The gates in transistors give the vdd18 current. A gate run costs about 4 CPU seconds a
    # clock, so it takes the gates' short cycle, and the other runs take the same RTL through
    # d_cosim with the plain clock that the d_cosim view needs.
    gates = spice.Macro(settings, "system", cells=cells, cosim=False, cycle=spice.GATE_CYCLE)
    if gates.cosim or spice.SEQUENCER_GATES not in settings["netlist"].read_text():
        raise spice.SpiceError(f"the netlist does not include {spice.SEQUENCER_GATES}")
    product = spice.Macro(settings, "system", cells=cells, cosim=True)
    bench = spice.Macro(settings, "system", cells=cells, cosim=True, cycle=spice.BENCH_CYCLE)
    with ThreadPoolExecutor(max_workers=min(4, spice.MAX_WORKERS)) as pool:
        runs = [pool.submit(gates.run, **gate_job), pool.submit(product.run, **cycle_job),
                pool.submit(bench.run, **up_job), pool.submit(bench.run, **down_job)]
        gate_run, cycle, up, down = (run.result() for run in runs)

    # PHASE SEQUENCE
    clock.check_phases(gate_run, settings["vdd18"], cycle=spice.GATE_CYCLE)
    clock.check_phases(cycle, settings["vdd18"])

    # FIGURES
    service = inservice.service_figures(CODE, up, down, settings["vdd18"], inservice.BENCH)
    found = current_figures(gate_run, settings["vdd18"])
    found.update(cycle_figures(cycle, service["vref"], settings["vdd18"]))
    found["vref_v"] = service["vref"]
    found["fixed_point_mv"] = service["offset"] * 1e3
    return found


if __name__ == "__main__":
    spice.run_bench(measurement)
