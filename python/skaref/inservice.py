from dataclasses import dataclass

import numpy as np

from skaref import clock, measure, spice, trim

CYCLE_S = 10e-3  # the product's cycle
# One cycle is read from the first hold to the hold after the first regular window, at the same
# time after the end of each window (SETTLED_S), and the drift of the late hold is added over the
# time by which that stretch falls short of the product's cycle. The guard settles X for about
# 1.5 ms after every window end, and the first hold creeps unlike a regular one in that time, so
# read 440 us after the window the bench overstated c/s by 0.13 mV at tt and 0.21 mV at slow
# (70 C, 2.2 V, against a second regular cycle). The trim pins step in the first hold, at
# spice.STEP_S, before the first reading.
SETTLED_S = 2e-3
FIRST_READ_S = 1.0e-3  # the first-cycle reading of a production test
# The two runs step the trim by one code each way, which puts X 4.7 mV from vref. PR's even-order
# term reads about k d^2 into c/s (0.16 mV at tt, 27 C), so a larger step reads the fixed point high.
STEP_CODES = 1
SAVES = ("v(vref)", "v(xdut.xsh.x)", *clock.PHASE_VECTORS.values(), clock.EN_VECTOR)


@dataclass(frozen=True)
class Timing:
    """Where the runs of one sequencer cycle stop, and where they read the hold's drift rate."""
    clocks: int
    stop_s: float
    late_hold_s: tuple


# vref still creeps after the first window when the shorter cycle reads its drift rate, and that
# rate is carried over the 6.3 ms by which the stretch falls short of 10 ms. Read in the last
# half millisecond before on rises, it lifts c by 1 to 7 % against the product's cycle
# (doc/bench_times.md).
PRODUCT = Timing(spice.PRODUCT_CYCLE, 12.2e-3, (5e-3, 9.5e-3))
BENCH = Timing(spice.BENCH_CYCLE, 6.2e-3, (3.5e-3, 4e-3))


def step_codes(code):
    """The codes that the two runs step to in the first hold, clamped to the trim's range."""
    return min(code + STEP_CODES, 31), max(code - STEP_CODES, 0)


@dataclass
class Move:
    """One regular cycle of a run: vref's move over it, and the window it saw."""
    move: float         # vref's move over one cycle
    distance: float     # X's window average less vref at the window start
    x_window: float     # X's window average
    first: float        # vref at FIRST_READ_S
    droop_rate: float = 0.0  # vref's drift in the late hold, V/s
    window_s: float = 0.0    # length of the regular sample window


def cycle_move(columns, level, timing=PRODUCT, first_read=FIRST_READ_S):
    """The Move of a run from its first two sample windows, the second before it stops."""
    stop, late_hold = timing.stop_s, timing.late_hold_s
    for name in ("time", "v(vref)", "v(xdut.xsh.x)", "v(xdut.smp)"):
        if name not in columns:
            raise ValueError(f"the run wrote no {name}")
    time, vref, x = columns["time"], columns["v(vref)"], columns["v(xdut.xsh.x)"]
    if time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"the run stopped at {time[-1]} s, before {stop} s")

    rising = measure.edges(time, columns["v(xdut.smp)"], level, rising=True)
    falling = measure.edges(time, columns["v(xdut.smp)"], level, rising=False)
    if rising.size != 2 or falling.size != 2 or not (
            rising[0] < falling[0] < first_read < late_hold[1] < rising[1] < falling[1]
            and falling[1] + SETTLED_S <= stop):
        raise ValueError(f"expected the first and one regular sample window before {stop} s, "
                         f"found rising edges {rising} and falling edges {falling}")
    start, end = falling[0] + SETTLED_S, falling[1] + SETTLED_S
    rate = (measure.value_at(time, vref, late_hold[1])
            - measure.value_at(time, vref, late_hold[0])) / (late_hold[1] - late_hold[0])

    x_window = measure.window_average(time, x, rising[1], falling[1])
    before = measure.value_at(time, vref, rising[1])
    return Move(
        move=(measure.value_at(time, vref, end) - measure.value_at(time, vref, start)
              + rate * (CYCLE_S - (end - start))),
        distance=x_window - before,
        x_window=x_window,
        first=measure.window_average(time, vref, first_read - 20e-6, first_read),
        droop_rate=rate,
        window_s=falling[1] - rising[1],
    )


def fixed_point(code, up, down, up_code, down_code):
    """Share s, step c a cycle and the in-service vref X_w(code) + c/s from the two runs.

    Each run moves vref by s d + c over one cycle. Steps of equal size and opposite sign
    cancel the even-order growth of the pseudo-resistor's conductance with d.
    """
    for move in (up, down):
        values = (move.move, move.distance, move.x_window)
        if not all(np.isfinite(value) for value in values):
            raise ValueError(f"a run gave a non-finite figure: {move}")
    if not (down_code <= code <= up_code and down_code < up_code):
        raise ValueError(f"code {code} is not between {down_code} and {up_code}")
    spread = up.distance - down.distance
    if abs(spread) < 1e-6:
        raise ValueError(f"the two runs' distances differ by only {spread} V")
    share = (up.move - down.move) / spread
    if not 0 < share < 1:
        raise ValueError(f"share {share} of one window is outside 0 to 1")
    step = (up.move + down.move - share * (up.distance + down.distance)) / 2
    fraction = (code - down_code) / (up_code - down_code)
    x_window = down.x_window + fraction * (up.x_window - down.x_window)
    return {"share": share, "step": step, "offset": step / share, "vref": x_window + step / share}


def service_jobs(code, vbat=None, temp=None, name="service", saves=SAVES, timing=PRODUCT,
                 **deck):
    """The two runs of one code at one supply and temperature, as jobs of Macro.run_all."""
    up_code, down_code = step_codes(code)
    return [dict(name=f"{name}_{side}", saves=saves, code=code, step_code=step, vbat=vbat,
                 temp=temp, stop_s=timing.stop_s + 20e-6, **deck)
            for side, step in (("up", up_code), ("down", down_code))]


def service_figures(code, columns_up, columns_down, vdd18, timing=PRODUCT):
    """Share, step, offset and in-service vref of one code from its two runs' columns, after
    the phase check of both runs."""
    for columns in (columns_up, columns_down):
        clock.check_phases(columns, vdd18, cycle=timing.clocks)
    up_code, down_code = step_codes(code)
    level = vdd18 / 2
    up, down = cycle_move(columns_up, level, timing), cycle_move(columns_down, level, timing)
    found = fixed_point(code, up, down, up_code, down_code)
    found["first"] = (up.first + down.first) / 2
    found["x_window"] = found["vref"] - found["offset"]
    found["droop_rate"] = (up.droop_rate + down.droop_rate) / 2
    found["window_s"] = (up.window_s + down.window_s) / 2
    return found


def timing_of(macro):
    """The Timing of a Macro's sequencer cycle."""
    for timing in (PRODUCT, BENCH):
        if timing.clocks == macro.cycle:
            return timing
    raise spice.SpiceError(f"no in-service timing for a cycle of {macro.cycle} clocks")


def in_service(macro, code, vdd18, vbat=None, temp=None, name="service", **deck):
    """The in-service figures of one code at one supply and temperature."""
    timing = timing_of(macro)
    up, down = macro.run_all(service_jobs(code, vbat, temp, name, timing=timing, **deck))
    return service_figures(code, up, down, vdd18, timing)


def reading(macro, name="reading"):
    """The production test's reading: vref at code 16, 1 ms after en, at 27 C and 2.8 V."""
    first = macro.run(name, ("v(vref)", "v(xdut.on)"), vbat=trim.READING_VBAT,
                      temp=trim.READING_TEMP, stop_s=FIRST_READ_S)
    return spice.held_at(first, FIRST_READ_S)
