import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from skaref import clock, inservice, spice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "system.py"
VDD18 = 1.8
DELAY_S = 15e-9  # clock to output of the synthetic sequencer


def load_bench():
    spec = importlib.util.spec_from_file_location("system_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl_points(text):
    body = text[text.index("pwl(") + 4:text.rindex(")")].replace("+", " ")
    words = body.split()
    times = np.array([float(word) for word in words[0::2]])
    levels = []
    for word in words[1::2]:
        match = re.fullmatch(r"\{vdd18(?:\*([0-9.e-]+))?\}|0", word)
        assert match, word
        levels.append(0.0 if word == "0" else float(match.group(1) or 1))
    return times, np.array(levels)


# CLOCK SOURCE

def check_edge(times, levels, edge, rising, spacing):
    inside = (times >= edge - 1e-15) & (times <= edge + spice.EDGE_S + 1e-15)
    assert inside.sum() == round(spice.EDGE_S / spacing) + 1
    assert np.diff(times[inside]) == pytest.approx(spacing, rel=1e-6)
    ramp = (times[inside] - edge) / spice.EDGE_S
    assert levels[inside] == pytest.approx(ramp if rising else 1 - ramp, abs=1e-6)


@pytest.mark.parametrize("spacing", [clock.SPACING_S, clock.SPACING_S / 2])
def test_clock_has_every_edge_with_its_points(spacing):
    stop = 0.1e-3
    times, levels = pwl_points(clock.clock_source(stop, spacing))
    assert np.all(np.diff(times) > 0)
    assert set(np.round(levels, 6)) <= set(np.round(np.linspace(0, 1, 41), 6))

    starts = spice.CLOCK_DELAY_S + spice.CLOCK_PERIOD_S * np.arange(5)
    for start in starts:
        check_edge(times, levels, start, True, spacing)
        check_edge(times, levels, start + spice.CLOCK_PERIOD_S / 2, False, spacing)
    # flat between the edges, 20 us periods from 10 us, and the last edge reaches the stop time
    assert times.size == 1 + 10 * (round(spice.EDGE_S / spacing) + 1)
    rising_starts = times[np.flatnonzero((levels[1:] > 0) & (levels[:-1] == 0))]
    assert rising_starts == pytest.approx(starts)
    assert times[-1] >= stop


def test_clock_without_points_inside_is_the_plain_ramp():
    times, levels = pwl_points(clock.clock_source(40e-6, spacing_s=0))
    expected = [0, 10e-6, 10.02e-6, 20e-6, 20.02e-6, 30e-6, 30.02e-6, 40e-6, 40.02e-6]
    assert times == pytest.approx(expected, abs=1e-15)
    assert list(levels) == [0, 0, 1, 1, 0, 0, 1, 1, 0]


def test_first_clock_follows_two_clock_edges_after_en():
    assert clock.first_clock_s(spice.EN_RISE_S + 10e-9) == pytest.approx(50e-6)
    assert clock.first_clock_s(45e-6) == pytest.approx(70e-6)


def test_expected_levels_follow_the_rtl():
    first = [clock.expected_levels(index) for index in range(500)]
    assert [index for index, levels in enumerate(first) if levels["on"]] == list(range(25))
    for phase in ("conn", "byp"):
        assert [index for index, levels in enumerate(first) if levels[phase]] == list(range(24))
    assert [index for index, levels in enumerate(first) if levels["smp"]] == list(range(20))
    regular = [clock.expected_levels(index) for index in range(500, 1500)]
    on = [index for index, levels in enumerate(regular) if levels["on"]]
    assert on == [0, 1, 2, 3, 4, 500, 501, 502, 503, 504]
    assert [index for index, levels in enumerate(regular[:500]) if levels["conn"]] == [3, 4]
    assert [index for index, levels in enumerate(regular[:500]) if levels["smp"]] == [4]
    assert not any(levels["byp"] for levels in regular)
    assert all(levels["ready"] for levels in regular) and not any(l["ready"] for l in first)
    assert not any(clock.expected_levels(-1).values())


def test_expected_levels_of_the_shorter_cycle():
    levels = [clock.expected_levels(index, spice.BENCH_CYCLE) for index in range(450)]
    on = [index for index, level in enumerate(levels) if level["on"]]
    assert on == [*range(25), 200, 201, 202, 203, 204, 400, 401, 402, 403, 404]
    assert [index for index, level in enumerate(levels) if level["smp"]] == [
        *range(20), 204, 404]
    assert not levels[199]["ready"] and levels[200]["ready"]


def test_phases_of_the_shorter_cycle_fail_against_the_product_and_pass_against_their_own():
    def short(index):
        return clock.expected_levels(index, spice.BENCH_CYCLE)
    columns = synthetic(stop=5e-3, levels=short)
    assert clock.check_phases(columns, VDD18, cycle=spice.BENCH_CYCLE) == int(
        (5e-3 - 50e-6) / 20e-6)
    with pytest.raises(spice.SpiceError, match="clock 200"):
        clock.check_phases(columns, VDD18)


# PHASE SEQUENCE ON SYNTHETIC RUNS

def synthetic(stop=10.62e-3, levels=clock.expected_levels, delays=None, glitch=None):
    """Columns of a run whose sequencer follows levels(index), each output DELAY_S after its
    clock edge unless delays names another delay, with a 2 ns glitch at (phase, time) if given."""
    delays = dict.fromkeys(clock.PHASE_VECTORS, DELAY_S) | (delays or {})
    period = spice.CLOCK_PERIOD_S
    start = clock.first_clock_s(spice.EN_RISE_S + spice.EDGE_S / 2)
    edges = start + np.arange(-1, int((stop - start) / period) + 1) * period
    points = [0, spice.EN_RISE_S, spice.EN_RISE_S + spice.EDGE_S, stop]
    for delay in set(delays.values()):
        points += [*(edges + delay), *(edges + delay + 1e-9)]
    if glitch:
        points += list(glitch[1] + np.array([0, 1e-9, 2e-9, 3e-9]))
    grid = np.unique(points)
    grid = grid[grid <= stop]

    columns = {"time": grid,
               "v(en)": VDD18 * np.clip((grid - spice.EN_RISE_S) / spice.EDGE_S, 0, 1)}
    for phase, vector in clock.PHASE_VECTORS.items():
        since = grid - start - delays[phase]
        index = np.floor((since - 0.5e-9) / period).astype(int)
        ramp = np.clip((since - index * period) / 1e-9, 0, 1)
        before = np.array([levels(k - 1)[phase] for k in index], dtype=float)
        after = np.array([levels(k)[phase] for k in index], dtype=float)
        columns[vector] = VDD18 * (before + (after - before) * ramp)
    if glitch:
        inside = (grid > glitch[1]) & (grid < glitch[1] + 3e-9)
        vector = clock.PHASE_VECTORS[glitch[0]]
        columns[vector][inside] = VDD18 - columns[vector][inside]
    return columns


def test_right_sequence_passes_with_the_clock_count():
    columns = synthetic()
    assert clock.check_phases(columns, VDD18) == int((10.62e-3 - 50e-6) / 20e-6)


def test_counter_that_skips_a_clock_fails():
    # the first on-phase ends one clock early
    def skipped(index):
        return clock.expected_levels(index + 1 if index >= 23 else index)
    with pytest.raises(spice.SpiceError, match="in clock 24"):
        clock.check_phases(synthetic(levels=skipped), VDD18)


def test_counter_that_steps_on_both_edges_fails():
    def doubled(index):
        return clock.expected_levels(2 * index)
    with pytest.raises(spice.SpiceError, match="on is low in clock 13"):
        clock.check_phases(synthetic(stop=1e-3, levels=doubled), VDD18)


def test_first_on_that_never_ends_fails():
    def stuck(index):
        return clock.expected_levels(min(index, 10))
    with pytest.raises(spice.SpiceError, match="on is high in clock 25"):
        clock.check_phases(synthetic(stop=1e-3, levels=stuck), VDD18)


def test_missing_regular_window_fails():
    def no_window(index):
        return clock.expected_levels(index if index < 500 else 100)
    with pytest.raises(spice.SpiceError, match="clock 500"):
        clock.check_phases(synthetic(levels=no_window), VDD18)


def test_glitch_between_samples_fails():
    with pytest.raises(spice.SpiceError, match="rising edges of smp"):
        clock.check_phases(synthetic(glitch=("smp", 3.003e-3)), VDD18)


def test_late_edge_fails():
    columns = synthetic(stop=1e-3, delays={"conn": 2e-6})
    with pytest.raises(spice.SpiceError, match="rising edge of conn"):
        clock.check_phases(columns, VDD18)


@pytest.mark.parametrize("vector", ["v(en)", "v(xdut.byp)", "v(ready)", "time"])
def test_missing_vector_fails(vector):
    columns = synthetic(stop=1e-3)
    del columns[vector]
    with pytest.raises(spice.SpiceError, match=re.escape(vector)):
        clock.check_phases(columns, VDD18)


def test_run_that_ends_before_clock_zero_fails():
    columns = synthetic(stop=1e-3)
    keep = columns["time"] < 60e-6
    with pytest.raises(spice.SpiceError, match="before clock 0"):
        clock.check_phases({name: values[keep] for name, values in columns.items()}, VDD18)


# BENCH

def test_bench_runs_share_the_clock_and_stop():
    bench = load_bench()
    jobs = bench.jobs("CLOCK")
    assert [job["name"] for job in jobs] == ["gates", "cycle", "service_up", "service_down"]
    assert [job["step_code"] for job in jobs[2:]] == [17, 15]
    assert jobs[0]["clock"] == "CLOCK"
    assert jobs[0]["options"] == spice.GATE_OPTIONS
    assert jobs[0]["stop_s"] == pytest.approx(bench.CHARGE[1] + 20e-6)
    assert jobs[1]["stop_s"] == pytest.approx(inservice.PRODUCT.stop_s + 20e-6)
    for job in jobs[1:]:
        assert job["clock"] != "CLOCK" and "options" not in job
    for job in jobs[2:]:
        assert job["stop_s"] == pytest.approx(inservice.BENCH.stop_s + 20e-6)
        assert set(inservice.SAVES) <= set(job["saves"])
    for job in jobs:
        assert job["code"] == 16
        assert set(clock.PHASE_VECTORS.values()) <= set(job["saves"])
    assert {"i(vbat)", "i(vdd18)"} <= set(jobs[0]["saves"])
    assert "v(vref)" in jobs[1]["saves"]


def test_stretches_of_the_composed_current():
    bench = load_bench()
    period = spice.CLOCK_PERIOD_S
    # the regular on-phase of the gates' cycle starts 100 clocks after clock 0 at 50 us
    assert bench.REGULAR_ON_S == pytest.approx(50e-6 + 100 * period)
    assert bench.CHARGE[0] == pytest.approx(bench.REGULAR_ON_S - 5e-6)
    assert bench.CHARGE[1] - bench.CHARGE[0] == pytest.approx(12 * period)
    assert bench.HOLD[1] == bench.CHARGE[0]
    assert bench.HOLD[1] - bench.HOLD[0] == pytest.approx(64 * period)
    # both start in the middle of a low half of the clock, whose rising edges fall at 10 us + k T
    for edge in (*bench.CHARGE, *bench.HOLD):
        assert (edge - spice.CLOCK_DELAY_S) % period == pytest.approx(0.75 * period)


def gate_run(hold_a=10e-9, on_a=6e-6, early_a=50e-9, vdd18_a=20e-9, on_vdd18_a=40e-9):
    """A gate run of the gates' cycle: vbat draws on_a while on is high and hold_a in the hold
    before it, early_a before HOLD; vdd18 draws vdd18_a, and on_vdd18_a while on is high."""
    bench = load_bench()
    sparse = synthetic(stop=bench.GATE_STOP_S,
                       levels=lambda index: clock.expected_levels(index, spice.GATE_CYCLE))
    time = np.unique(np.concatenate([np.linspace(0, sparse["time"][-1], 200001),
                                     sparse["time"]]))
    columns = {name: np.interp(time, sparse["time"], values) for name, values in sparse.items()}
    on = columns[clock.PHASE_VECTORS["on"]] > VDD18 / 2
    columns["i(vbat)"] = -np.where(on, on_a, np.where(time < bench.HOLD[0], early_a, hold_a))
    columns["i(vdd18)"] = -np.where(on, on_vdd18_a, vdd18_a)
    return bench, columns


def test_composed_current_known_answer():
    bench, columns = gate_run()
    found = bench.current_figures(columns, VDD18)
    # 100 us of 10 ms on: 1 % of 6 uA and 99 % of 10 nA; vdd18 1 % of 40 nA and 99 % of 20 nA
    assert found["i_vbat_na"] == pytest.approx(60 + 9.9, rel=2e-3)
    assert found["i_vdd18_na"] == pytest.approx(0.4 + 19.8, rel=2e-3)
    assert found["i_avg_na"] == pytest.approx(found["i_vbat_na"] + found["i_vdd18_na"])


def test_composed_current_scales_with_each_stretch():
    _, base = gate_run()
    bench, hold = gate_run(hold_a=20e-9)
    _, on = gate_run(on_a=12e-6)
    base, hold, on = (bench.current_figures(columns, VDD18)["i_vbat_na"]
                      for columns in (base, hold, on))
    assert hold - base == pytest.approx(9.9, rel=2e-3)
    assert on - base == pytest.approx(60, rel=2e-3)


def test_gate_run_without_its_regular_on_phase_fails():
    bench, columns = gate_run()
    keep = columns["time"] < bench.REGULAR_ON_S - 1e-6
    with pytest.raises(spice.SpiceError, match="regular on-phase"):
        bench.current_figures({name: values[keep] for name, values in columns.items()}, VDD18)
    bench, columns = gate_run()
    del columns["i(vdd18)"]
    with pytest.raises(spice.SpiceError, match=re.escape("i(vdd18)")):
        bench.current_figures(columns, VDD18)


def test_cycle_figures_of_a_known_run():
    bench = load_bench()
    sparse = synthetic(stop=bench.STOP_S)
    time = np.linspace(0, sparse["time"][-1], 200001)
    columns = {name: np.interp(time, sparse["time"], values) for name, values in sparse.items()}
    # vref reaches 1.17 V at 0.4 ms, then falls 50 uV a ms and steps up 0.2 mV after the window
    slope = 0.05
    window = clock.first_clock_s(spice.EN_RISE_S) + 504 * spice.CLOCK_PERIOD_S + DELAY_S
    step = window + 10e-6
    columns["v(vref)"] = (1.17 * np.clip(time / 0.4e-3, 0, 1)
                          - slope * np.clip(time - 0.4e-3, 0, None) + 0.2e-3 * (time > step))

    found = bench.cycle_figures(columns, 1.1697, VDD18)
    assert found["droop_mv"] == pytest.approx(slope * (window - bench.CYCLE[0]) * 1e3, rel=1e-3)
    assert found["ripple_mv"] == pytest.approx(slope * (step - bench.CYCLE[0]) * 1e3, rel=1e-3)
    # vref enters the band of 1 % around 1.1697 V at 0.3959 ms, 25.01 us after en
    entry = (1.1697 * 0.99) / 1.17 * 0.4e-3
    assert found["t_start_ms"] == pytest.approx((entry - spice.EN_RISE_S - 10e-9) * 1e3,
                                                abs=1e-4)


def test_cycle_figures_need_vref():
    bench = load_bench()
    columns = synthetic(stop=1e-3)
    with pytest.raises(spice.SpiceError, match=re.escape("v(vref)")):
        bench.cycle_figures(columns, 1.17, VDD18)
