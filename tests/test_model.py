import json
import math
from pathlib import Path

import numpy as np
import pytest

from skaref import model, trim

CASES = Path(__file__).parent / "cases" / "model"


def mapping():
    with open(CASES / "parameters.json") as stream:
        return json.load(stream)


@pytest.fixture
def params():
    return model.parameters(mapping())


# NOISE

def test_ktc_of_10_pf_at_300_k():
    assert model.ktc_rms(10e-12, 300) == pytest.approx(20.35e-6, rel=1e-3)


def test_ktc_fails_on_zero_capacitance():
    with pytest.raises(ValueError):
        model.ktc_rms(0, 300)


def test_band_share_of_the_whole_band_is_one():
    assert model.band_share(0.005, (0, 0.5 / model.CYCLE_S)) == pytest.approx(1, rel=1e-6)


def test_band_share_grows_with_the_share():
    # a wider filter passes more of its noise above 0.1 Hz
    assert model.band_share(0.036) > model.band_share(0.005) > 0


def test_core_noise_of_white_noise_known_answer():
    # white noise S0 averaged over a window T has variance S0 / (2 T); sampled once a cycle and
    # filtered, it keeps s^2 / (1 - (1 - s)^2) of that, of which band_share lies in band
    density, window, share = 1e-14, 20e-6, 0.01
    freq = np.logspace(-1, 8, 4000)
    found = model.core_in_band(freq, np.full(freq.size, density), share, window)
    expected = math.sqrt(density / (2 * window) * share ** 2 / (1 - (1 - share) ** 2)
                         * model.band_share(share))
    assert found == pytest.approx(expected, rel=0.05)


# SWITCHED-RC FILTER

def test_fixed_point_of_a_synthetic_cycle():
    # each cycle moves vref by s (X - vref) + c; iterate to rest and compare X + c/s
    x_window, share, step = 1.17, 0.004, -2e-6
    vref = 1.0
    for _ in range(20000):
        vref += share * (x_window - vref) + step
    assert model.in_service(x_window, step, share) == pytest.approx(vref, abs=1e-9)
    assert model.fixed_point(step, share) == pytest.approx(-0.5e-3)


@pytest.mark.parametrize("share", [0, 1, -0.1, 1.5])
def test_fixed_point_fails_outside_a_share(share):
    with pytest.raises(ValueError):
        model.fixed_point(1e-6, share)


def test_droop_over_a_hold():
    assert model.droop(-2e-6, 9.98e-3) == pytest.approx(-19.96e-9)


# TRIM

@pytest.mark.parametrize("code, factor", [(0, 0.936), (16, 1.0), (31, 1.06)])
def test_trim_law_at_both_ends_and_the_middle(code, factor):
    errors = np.zeros(model.CODES)
    assert model.trimmed_core(1.17, code, errors) == pytest.approx(1.17 * factor, rel=1e-12)


def test_tap_errors_of_ideal_and_displaced_taps(params):
    taps = np.array(params.taps)
    assert np.allclose(model.tap_errors(taps), 0, atol=1e-8)
    taps[31] *= 1.001
    errors = model.tap_errors(taps)
    assert errors[31] == pytest.approx(1e-3, rel=1e-3)
    assert model.trimmed_core(1.17, 31, errors) == pytest.approx(1.17 * 1.06 * 1.001)


@pytest.mark.parametrize("code", [-1, 32, 16.0, True])
def test_trimmed_core_fails_on_a_bad_code(code):
    with pytest.raises(ValueError):
        model.trimmed_core(1.17, code, np.zeros(model.CODES))


# CORE AND VREF

def test_core_output_adds_the_supply_move(params):
    assert model.core_output(params, 27, 2.8) == pytest.approx(1.17017, abs=1e-6)
    assert model.core_output(params, 27, 3.2) - model.core_output(params, 27, 2.8) == (
        pytest.approx(0.0003, abs=1e-9))


@pytest.mark.parametrize("temp, vbat", [(-5, 2.8), (75, 2.8), (27, 2.1), (27, 3.3)])
def test_core_output_fails_outside_its_sweeps(params, temp, vbat):
    with pytest.raises(ValueError):
        model.core_output(params, temp, vbat)


def test_vref_is_the_trimmed_core_plus_the_fixed_point(params):
    expected = model.core_output(params, 27, 2.8) * (1 + 0.004 * 2) + 1.5e-6 / 0.005
    assert model.vref(params, 27, 2.8, 18) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("model_values, transistors, worst", [
    ([1.0, 2.0, 3.0], [1.0005, 1.998, 3.0], 0.002),
    ([1.0, 2.0, 3.0], [0.9995, 2.002, 3.0], -0.002),
    ([1.0, 2.0], [1.0003, 1.9999], -0.0003),
])
def test_largest_error_keeps_the_sign_of_the_worst(model_values, transistors, worst):
    assert model.largest_error(model_values, transistors) == pytest.approx(worst)


def test_largest_error_fails_on_unpaired_figures():
    with pytest.raises(ValueError):
        model.largest_error([1.0, 2.0], [1.0])


# MISMATCH AND YIELD

def test_mismatch_sigma_is_the_quadrature_sum():
    assert model.mismatch_sigma([2.0, -3.0], [1e-3, 1e-3]) == pytest.approx(math.sqrt(13) * 1e-3)


def test_draws_repeat_with_their_seed_and_spread_as_sigma():
    first = model.mismatch_draws(1.17, [10.0, -8.0], [1e-3, 1e-3], draws=2000, seed=3)
    again = model.mismatch_draws(1.17, [10.0, -8.0], [1e-3, 1e-3], draws=2000, seed=3)
    assert np.array_equal(first, again)
    assert np.std(first) == pytest.approx(model.mismatch_sigma([10.0, -8.0], [1e-3, 1e-3]), rel=0.05)


def test_yield_without_mismatch_is_whole(params):
    flat = mapping()
    flat["sensitivity"] = [0.0, 0.0, 0.0]
    rows = model.trim_draws(model.parameters(flat))
    assert len(rows) == model.DRAWS
    assert model.yield_pct(rows) == 100


def test_draws_beyond_the_trim_reach_fail():
    wide = mapping()
    wide["sigma"] = [0.02, 0.02, 0.02]  # about 0.4 V of sigma: most draws are beyond reach
    rows = model.trim_draws(model.parameters(wide))
    beyond = [row for row in rows if row["code"] is None]
    assert beyond and all(row["in_window"] == 0 for row in beyond)
    assert model.yield_pct(rows) < 50


def test_trimmed_draws_land_near_the_target(params):
    rows = model.trim_draws(params)
    trimmed = [row["vref_trimmed_v"] for row in rows if row["code"] is not None]
    # half a step of a reading up to 4 % high (2.44 mV), the fixed point of 0.3 mV and the
    # first-cycle offset of 0.2 mV
    assert max(abs(value - trim.TARGET_V) for value in trimmed) < 2.95e-3


# PARAMETERS

@pytest.mark.parametrize("name", ["share", "taps", "noise_psd", "c_vref"])
def test_a_missing_parameter_fails(name):
    values = mapping()
    del values[name]
    with pytest.raises(ValueError):
        model.parameters(values)


@pytest.mark.parametrize("name, value", [
    ("share", "0.5%"), ("share", float("nan")), ("share", 1.2), ("step", None), ("step", True),
    ("taps", [1.17] * 31), ("x_temp", [1.17] * 7), ("temps", [0, 10, 10, 30, 40, 50, 60, 70]),
    ("c_vref", -1e-12), ("noise_psd", [1e-12] * 7 + [float("inf")]), ("sigma", [1e-3, -1e-3, 0]),
])
def test_a_garbled_parameter_fails(name, value):
    values = mapping()
    values[name] = value
    with pytest.raises(ValueError):
        model.parameters(values)


def test_an_unknown_parameter_fails():
    values = mapping()
    values["shares"] = 0.005
    with pytest.raises(ValueError):
        model.parameters(values)
