import numpy as np
import pytest

from skaref import inservice
from skaref.inservice import Move

LEVEL = 0.9


# TWO-RUN ARITHMETIC

def moves(share, step, x_up, x_down, vref_before):
    """The two runs' moves for a known share and step a cycle."""
    up = Move(move=share * (x_up - vref_before) + step, distance=x_up - vref_before,
              x_window=x_up, first=vref_before)
    down = Move(move=share * (x_down - vref_before) + step, distance=x_down - vref_before,
                x_window=x_down, first=vref_before)
    return up, down


@pytest.mark.parametrize("share, step", [(0.027, 6.5e-6), (0.005, -21.8e-6), (0.048, 0.0)])
def test_fixed_point_known_answer(share, step):
    up, down = moves(share, step, 1.1759, 1.1641, 1.1700)
    found = inservice.fixed_point(16, up, down, 18, 14)
    assert found["share"] == pytest.approx(share, rel=1e-9)
    assert found["step"] == pytest.approx(step, abs=1e-12)
    assert found["offset"] == pytest.approx(step / share, abs=1e-9)
    assert found["vref"] == pytest.approx(1.1700 + step / share, abs=1e-9)


def test_unequal_distances_both_ways_round():
    # vref before the window sits nearer one of the two windows, on either side
    for before in (1.1650, 1.1750):
        up, down = moves(0.03, 5e-6, 1.1759, 1.1641, before)
        found = inservice.fixed_point(16, up, down, 18, 14)
        assert found["share"] == pytest.approx(0.03, rel=1e-9)
        assert found["step"] == pytest.approx(5e-6, abs=1e-12)


def test_clamped_steps_interpolate_the_window():
    assert inservice.step_codes(30) == (31, 29)
    assert inservice.step_codes(31) == (31, 30)
    assert inservice.step_codes(0) == (1, 0)
    assert inservice.step_codes(16) == (17, 15)
    # code 30 lies one third of the way from 28 to 31
    up, down = moves(0.03, 0.0, 1.1730, 1.1700, 1.1715)
    found = inservice.fixed_point(30, up, down, 31, 28)
    assert found["vref"] == pytest.approx(1.1700 + 2 / 3 * 0.0030, abs=1e-9)


def test_bad_pairs_fail():
    up, down = moves(0.03, 0.0, 1.1759, 1.1641, 1.1700)
    with pytest.raises(ValueError, match="between"):
        inservice.fixed_point(16, up, down, 14, 18)
    with pytest.raises(ValueError, match="differ"):
        inservice.fixed_point(16, up, up, 18, 14)
    falling = Move(move=-up.move, distance=up.distance, x_window=up.x_window, first=up.first)
    with pytest.raises(ValueError, match="share"):
        inservice.fixed_point(16, falling, down, 18, 14)
    broken = Move(move=float("nan"), distance=up.distance, x_window=up.x_window, first=up.first)
    with pytest.raises(ValueError, match="non-finite"):
        inservice.fixed_point(16, broken, down, 18, 14)


# ONE RUN'S CYCLE

def synthetic_run(drift_per_s=2e-3, window_step=1e-4, x_level=1.1705, cycle_s=10e-3,
                  stop_s=12.22e-3):
    """A run with the first window from 50 to 530 us and a regular one 80 to 100 us after
    cycle_s + 50 us.

    vref drifts by drift_per_s through every hold and steps by window_step at the regular
    window's end; X sits at x_level in the regular window.
    """
    window = (cycle_s + 130e-6, cycle_s + 150e-6)
    time = np.linspace(0, stop_s, int(round(stop_s / 1e-7)) + 1)
    smp = np.where((time > 50e-6) & (time < 530e-6), 1.8, 0.0)
    smp[(time > window[0]) & (time < window[1])] = 1.8
    vref = 1.1700 + drift_per_s * time + np.where(time > window[1], window_step, 0.0)
    x = np.full_like(time, 1.1700)
    x[(time > window[0]) & (time < window[1])] = x_level
    return {"time": time, "v(vref)": vref, "v(xdut.xsh.x)": x, "v(xdut.smp)": smp}


def test_cycle_move_known_answer():
    move = inservice.cycle_move(synthetic_run(), LEVEL)
    # one whole cycle of drift (the 400 us short of the stretch added back) and the step
    assert move.move == pytest.approx(2e-3 * 10e-3 + 1e-4, abs=1e-8)
    assert move.x_window == pytest.approx(1.1705, abs=2e-6)
    assert move.distance == pytest.approx(1.1705 - (1.1700 + 2e-3 * 10.13e-3), abs=2e-6)
    assert move.first == pytest.approx(1.1700 + 2e-3 * 0.99e-3, abs=1e-7)


def test_cycle_move_of_the_shorter_cycle_scales_the_drift():
    run = synthetic_run(cycle_s=4e-3, stop_s=6.22e-3)
    move = inservice.cycle_move(run, LEVEL, inservice.BENCH)
    # the 6.4 ms by which the stretch falls short of 10 ms are added back at the late rate
    assert move.move == pytest.approx(2e-3 * 10e-3 + 1e-4, abs=1e-8)
    assert move.distance == pytest.approx(1.1705 - (1.1700 + 2e-3 * 4.13e-3), abs=2e-6)
    assert move.window_s == pytest.approx(20e-6, abs=2e-7)
    # a drift that stops before the late hold adds nothing
    time = run["time"]
    run["v(vref)"] = 1.1700 + 2e-3 * np.minimum(time, 2e-3) + np.where(time > 4.15e-3, 1e-4, 0)
    move = inservice.cycle_move(run, LEVEL, inservice.BENCH)
    assert move.move == pytest.approx(1e-4, abs=1e-8)


def test_product_timing_rejects_a_run_of_the_shorter_cycle():
    with pytest.raises(ValueError, match="sample window"):
        inservice.cycle_move(synthetic_run(cycle_s=4e-3), LEVEL)


def test_timing_follows_the_macro_cycle():
    class Macro:
        cycle = 200
    assert inservice.timing_of(Macro()) is inservice.BENCH
    Macro.cycle = 500
    assert inservice.timing_of(Macro()) is inservice.PRODUCT
    Macro.cycle = 150
    with pytest.raises(RuntimeError, match="150 clocks"):
        inservice.timing_of(Macro())


def test_cycle_move_sign_of_the_step():
    rising = inservice.cycle_move(synthetic_run(window_step=1e-4), LEVEL)
    falling = inservice.cycle_move(synthetic_run(window_step=-1e-4), LEVEL)
    assert rising.move - falling.move == pytest.approx(2e-4, abs=1e-8)


def test_missing_or_short_runs_fail():
    run = synthetic_run()
    del run["v(xdut.xsh.x)"]
    with pytest.raises(ValueError, match="no v\\(xdut.xsh.x\\)"):
        inservice.cycle_move(run, LEVEL)
    run = synthetic_run()
    short = {name: values[run["time"] < 10.4e-3] for name, values in run.items()}
    with pytest.raises(ValueError, match="stopped"):
        inservice.cycle_move(short, LEVEL)


def test_a_missing_window_fails():
    run = synthetic_run()
    run["v(xdut.smp)"][run["time"] > 5e-3] = 0.0
    with pytest.raises(ValueError, match="sample window"):
        inservice.cycle_move(run, LEVEL)
