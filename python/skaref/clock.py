import numpy as np

from skaref import measure, spice

# POINTS INSIDE AN EDGE
# Across a bare 20 ns ramp ngspice steps 2, 4 and then 8 ns, and a flop of the gate netlist can
# then settle into its other state, before the clock buffer has switched or after its D input has
# already moved. After a breakpoint the step is at most a tenth of the gap to the next one, so a
# PWL point every 2 ns along both ramps keeps every step inside an edge under 1 ns and leaves the
# switching itself to the truncation error. Points on the rising ramp alone still let the counter
# step on falling edges at tt.
SPACING_S = 2e-9


def edge_points(start, rising, spacing_s=SPACING_S):
    """(time, fraction of vdd18) pairs of one ramp from start."""
    count = int(round(spice.EDGE_S / spacing_s)) if spacing_s else 1
    points = []
    for index in range(count + 1):
        fraction = index / count
        points.append((start + fraction * spice.EDGE_S, fraction if rising else 1 - fraction))
    return points


def level(fraction):
    if fraction == 0:
        return "0"
    if fraction == 1:
        return "{vdd18}"
    return f"{{vdd18*{fraction:.6g}}}"


def clock_source(stop_s, spacing_s=SPACING_S, name="Vclk", node="clk_s"):
    """50 kHz clock from 0 to vdd18 as a PWL with a point every spacing_s along each ramp."""
    points = [(0.0, 0.0)]
    start = spice.CLOCK_DELAY_S
    while start < stop_s:
        points += edge_points(start, True, spacing_s)
        points += edge_points(start + spice.CLOCK_PERIOD_S / 2, False, spacing_s)
        start += spice.CLOCK_PERIOD_S
    words = [f"{time:.12g} {level(value)}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[first:first + 6]))
    lines.append("+ )")
    return "\n".join(lines)


# PHASE SEQUENCE
# Levels of the sequencer's outputs in each clock, after rtl/skaref_seq.sv. Clock 0 is the first
# on clock; a cycle is 500 clocks, or the benches' shorter cycle.
PHASE_VECTORS = {"on": "v(xdut.on)", "conn": "v(xdut.conn)", "smp": "v(xdut.smp)",
                 "byp": "v(xdut.byp)", "ready": "v(ready)"}
EN_VECTOR = "v(en)"
OUTPUT_DELAY_S = 1e-6  # latest output edge after the start of a clock's rising ramp


def expected_levels(index, cycle=spice.PRODUCT_CYCLE):
    """Output levels in clock index (negative before the first on clock)."""
    if index < 0:
        return dict.fromkeys(PHASE_VECTORS, False)
    count = index % cycle
    if index >= cycle:
        return {"on": count <= 4, "conn": count in (3, 4), "smp": count == 4, "byp": False,
                "ready": True}
    return {"on": count <= 24, "conn": count <= 23, "smp": count <= 19, "byp": count <= 23,
            "ready": False}


def first_clock_s(en_rise_s):
    """Start of clock 0: en is taken at the next rising edge, passed on at the falling edge
    after it, and the counter starts at the rising edge after that."""
    periods = np.ceil((en_rise_s - spice.CLOCK_DELAY_S) / spice.CLOCK_PERIOD_S)
    return spice.CLOCK_DELAY_S + (periods + 1) * spice.CLOCK_PERIOD_S


def check_phases(columns, vdd18, vectors=None, cycle=spice.PRODUCT_CYCLE):
    """Compare the sequencer's outputs in a run with the RTL, clock by clock.

    Every output is sampled in the middle of each clock from the one before clock 0, and each of
    its edges after en must fall within OUTPUT_DELAY_S of the clock edge that the RTL gives it.
    Returns the number of whole clocks checked; raises SpiceError on the first difference.
    """
    vectors = PHASE_VECTORS if vectors is None else vectors
    missing = [name for name in ("time", EN_VECTOR, *vectors.values()) if name not in columns]
    if missing:
        raise spice.SpiceError("the run wrote no " + " ".join(missing))
    time = columns["time"]
    threshold = vdd18 / 2

    en_rise = measure.edges(time, columns[EN_VECTOR], threshold)
    if en_rise.size != 1:
        raise spice.SpiceError(f"{en_rise.size} rising edges of en, expected one")
    start = first_clock_s(en_rise[0])
    clocks = int(np.floor((time[-1] - start) / spice.CLOCK_PERIOD_S))
    if clocks < 1:
        raise spice.SpiceError(f"the run ends at {time[-1]:.6g} s, before clock 0 is over")
    indices = np.arange(-1, clocks)
    middles = start + (indices + 0.5) * spice.CLOCK_PERIOD_S
    expected = [expected_levels(index, cycle) for index in indices]

    for phase, vector in vectors.items():
        wave = columns[vector]
        want = np.array([levels[phase] for levels in expected])
        found = np.interp(middles, time, wave) > threshold
        wrong = np.flatnonzero(found != want)
        if wrong.size:
            index = indices[wrong[0]]
            raise spice.SpiceError(
                f"{phase} is {'high' if found[wrong[0]] else 'low'} in clock {index} "
                f"({middles[wrong[0]] * 1e3:.4f} ms), expected the opposite; "
                f"{wrong.size} clocks differ")

        # edges, so that a glitch between two samples is caught as well
        changes = np.flatnonzero(want[1:] != want[:-1]) + 1
        edge_times = start + indices[changes] * spice.CLOCK_PERIOD_S
        edge_rising = want[changes]
        end = start + clocks * spice.CLOCK_PERIOD_S
        for rising in (True, False):
            seen = measure.edges(time, wave, threshold, rising)
            seen = seen[(seen > en_rise[0]) & (seen < end)]
            due = edge_times[edge_rising == rising]
            kind = "rising" if rising else "falling"
            if seen.size != due.size:
                raise spice.SpiceError(f"{seen.size} {kind} edges of {phase} after en, "
                                       f"expected {due.size}")
            late = (seen < due) | (seen > due + OUTPUT_DELAY_S)
            if np.any(late):
                first = np.flatnonzero(late)[0]
                raise spice.SpiceError(f"{kind} edge of {phase} at {seen[first] * 1e3:.6f} ms, "
                                       f"expected within {OUTPUT_DELAY_S * 1e6:g} us after "
                                       f"{due[first] * 1e3:.6f} ms")
    return clocks
