import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from skaref import clock, inservice, measure, spice  # noqa: E402

CODE = spice.MID_CODE
STOP_S = inservice.STOP_S + 20e-6
# one whole cycle from the first hold, with the first regular window in it
CYCLE = (inservice.STOP_S - inservice.CYCLE_S, inservice.STOP_S)
SETTLED_FRACTION = 0.01
SUPPLIES = ("i(vbat)", "i(vdd18)")
SEQUENCE = (clock.EN_VECTOR, *clock.PHASE_VECTORS.values())
CYCLE_SAVES = ("v(vref)", *SEQUENCE, *SUPPLIES)
SERVICE_SAVES = tuple(dict.fromkeys(inservice.SAVES + SEQUENCE))


def jobs(source, **deck):
    """The code-16 run of one whole cycle and the two in-service runs."""
    cycle = dict(name="cycle", saves=CYCLE_SAVES, code=CODE, stop_s=STOP_S, clock=source,
                 options=spice.GATE_OPTIONS, **deck)
    service = inservice.service_jobs(CODE, name="service", saves=SERVICE_SAVES, clock=source,
                                     **deck)
    for job in service:
        if job["stop_s"] != STOP_S:
            raise spice.SpiceError(f"the in-service runs stop at {job['stop_s']} s, not {STOP_S} s")
    return [cycle, *service]


def cycle_figures(columns, final, vdd18):
    """Current, start-up, ripple and droop of the code-16 run; final is the in-service vref."""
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

    vbat = measure.average_current(time, columns["i(vbat)"], start, stop)
    vdd18_current = measure.average_current(time, columns["i(vdd18)"], start, stop)
    return {
        "i_avg_na": (vbat + vdd18_current) * 1e9,
        "i_vbat_na": vbat * 1e9,
        "i_vdd18_na": vdd18_current * 1e9,
        "t_start_ms": measure.settling_time(time, vref, final, SETTLED_FRACTION, en_rise[0]) * 1e3,
        "ripple_mv": measure.peak_to_peak(time, vref, start, stop) * 1e3,
        "droop_mv": measure.droop(time, vref, start, window[0]) * 1e3,
    }


def measurement(settings, cells="cells", source=None, **deck):
    gates = spice.Macro(settings, "system", cells=cells, cosim=False)
    if spice.SEQUENCER_GATES not in gates.netlist.read_text():
        raise spice.SpiceError(f"the netlist does not include {spice.SEQUENCER_GATES}")
    source = clock.clock_source(STOP_S) if source is None else source
    cycle_job, up_job, down_job = jobs(source, **deck)

    # The code-16 cycle runs the sequencer's gates, so that the vdd18 current is real. A gate run
    # takes about 35 CPU minutes, so the two in-service runs take the same RTL through d_cosim,
    # with the plain clock that the d_cosim view needs.
    rtl = spice.Macro(settings, "system", cells=cells, cosim=True)
    for job in (up_job, down_job):
        job["clock"] = spice.clock_source(STOP_S)
    with ThreadPoolExecutor(max_workers=min(3, spice.MAX_WORKERS)) as pool:
        cycle_run = pool.submit(gates.run, **cycle_job)
        up_run, down_run = pool.submit(rtl.run, **up_job), pool.submit(rtl.run, **down_job)
        cycle, up, down = cycle_run.result(), up_run.result(), down_run.result()

    # PHASE SEQUENCE
    for columns in (cycle, up, down):
        clock.check_phases(columns, settings["vdd18"])

    # FIGURES
    service = inservice.service_figures(CODE, up, down, settings["vdd18"] / 2)
    found = cycle_figures(cycle, service["vref"], settings["vdd18"])
    found["vref_v"] = service["vref"]
    found["fixed_point_mv"] = service["offset"] * 1e3
    return found


if __name__ == "__main__":
    spice.run_bench(measurement)
