import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import numpy as np  # noqa: E402

from skaref import clock, measure, spice  # noqa: E402

# Every case begins with the stretched first cycle (on from 50 to 550 us, sample window from 50 to
# 530 us), which is an on-phase and a sample window at once. Edges of en and of the clock fall
# in the middle of a low half of the clock.
# The loss comes late in the first on-phase, where vref has settled at every corner, so that the
# restart is compared against a settled value.
LOSS_S = 440e-6        # vdd18 collapses, en falls, the clock stops
RETURN_S = 940e-6      # vdd18 ramps back with en low
RESTART_S = 1145e-6    # en rises again
STOP_S = 2.14e-3
HOLD_STOP_S = 700e-6   # the clock stops in the first hold
EDGE_S = 20e-9
OFF_A = 100e-9         # the core counts as off below this vbat current
SAVES = ("v(vref)", "i(vbat)", "i(vdd18)", "v(xdut.on)")


def pwl(*points):
    return "pwl(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


def cases(stop_s=STOP_S):
    en_pulse = pwl((0, 0), (spice.EN_RISE_S, 0), (spice.EN_RISE_S + EDGE_S, "{vdd18}"),
                   (LOSS_S + 5e-6, "{vdd18}"), (LOSS_S + 5e-6 + EDGE_S, 0),
                   (RESTART_S, 0), (RESTART_S + EDGE_S, "{vdd18}"))
    supply_loss = pwl((0, 0), (spice.RAMP_S, "{vdd18}"), (LOSS_S, "{vdd18}"),
                      (LOSS_S + 10e-6, 0), (RETURN_S, 0), (RETURN_S + 5e-6, "{vdd18}"))
    # en comes from the vdd18 domain, so it falls with the rail and is held low until the restart
    en_lost = pwl((0, 0), (spice.EN_RISE_S, 0), (spice.EN_RISE_S + EDGE_S, "{vdd18}"),
                  (LOSS_S, "{vdd18}"), (LOSS_S + 10e-6, 0),
                  (RESTART_S, 0), (RESTART_S + EDGE_S, "{vdd18}"))
    # Every run keeps the default solver and a largest step of 1 us, as before the other benches
    # moved to KLU and 5 us: the core's turn-off is read at the run's time points, and KLU moved
    # vref across the vdd18 loss (doc/bench_times.md).
    running = clock.clock_source(stop_s)
    options = dict(options=spice.SPARSE_OPTIONS, tmax=1e-6)
    return [
        dict(name="supply_loss", saves=SAVES, stop_s=stop_s, clock=running, en=en_lost,
             vdd18=supply_loss, **options),
        dict(name="en_drop", saves=SAVES, stop_s=stop_s, en=en_pulse, clock_stop_s=None,
             **options),
        dict(name="clock_on", saves=SAVES, stop_s=RETURN_S, clock_stop_s=LOSS_S, **options),
        dict(name="clock_hold", saves=SAVES, stop_s=1.2e-3, clock_stop_s=HOLD_STOP_S, **options),
    ]


def restart_figures(columns, prefix):
    time, vref = columns["time"], columns["v(vref)"]
    before = measure.value_at(time, vref, LOSS_S - 1e-6)
    vbat = -columns["i(vbat)"]
    lost = (time > LOSS_S) & (time < RETURN_S)
    if not np.any(lost & (vbat < OFF_A)) or vbat[lost][-1] >= OFF_A:
        raise spice.SpiceError(f"{prefix}: the core never turned off")
    # the core is off from the last sample above the threshold on
    on = time[lost & (vbat >= OFF_A)]
    return {
        f"{prefix}_off_us": ((on[-1] if on.size else LOSS_S) - LOSS_S) * 1e6,
        f"{prefix}_i_na": measure.average_current(time, columns["i(vbat)"] + columns["i(vdd18)"],
                                                  LOSS_S + 100e-6, RETURN_S) * 1e9,
        f"{prefix}_held_mv": abs(measure.value_at(time, vref, RETURN_S) - before) * 1e3,
        f"{prefix}_restart_mv": abs(spice.held_at(columns, STOP_S) - before) * 1e3,
    }


def measurement(settings, cells="cells"):
    # Only the loss of vdd18 needs the sequencer's gates, which lose their state with the rail;
    # the other cases take the same RTL through d_cosim, with the plain clock it needs.
    gates = spice.Macro(settings, "modes", cells=cells, cosim=False)
    rtl = spice.Macro(settings, "modes", cells=cells, cosim=True)
    loss_job, *rtl_jobs = cases()
    for job in rtl_jobs:
        stop = job["clock_stop_s"]
        job["clock"] = spice.clock_source(stop) if stop else spice.clock_source(job["stop_s"])
    with ThreadPoolExecutor(max_workers=min(4, spice.MAX_WORKERS)) as pool:
        loss_run = pool.submit(gates.run, **loss_job)
        runs = [pool.submit(rtl.run, **{key: value for key, value in job.items()
                                        if key != "clock_stop_s"}) for job in rtl_jobs]
        loss = loss_run.result()
        drop, stopped_on, stopped_hold = (run.result() for run in runs)

    found = restart_figures(loss, "lost")
    found.update(restart_figures(drop, "en_drop"))
    found["stopped_on_na"] = measure.average_current(
        stopped_on["time"], stopped_on["i(vbat)"] + stopped_on["i(vdd18)"],
        LOSS_S + 100e-6, RETURN_S) * 1e9
    found["stopped_hold_na"] = measure.average_current(
        stopped_hold["time"], stopped_hold["i(vbat)"] + stopped_hold["i(vdd18)"],
        HOLD_STOP_S + 200e-6, 1.2e-3) * 1e9
    return found


if __name__ == "__main__":
    spice.run_bench(measurement)
