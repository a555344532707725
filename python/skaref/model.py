import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate

from skaref import trim

BOLTZMANN = 1.380649e-23  # J/K
CYCLE_S = 10e-3
NOISE_BAND_HZ = (0.1, 10.0)
DRAWS = 200
DRAW_SEED = 1
CODES = 32


@dataclass(frozen=True)
class Parameters:
    """Every figure the model needs, each from a block run at one corner."""
    temps: np.ndarray       # C, the core's DC sweep at the corner's supply
    x_temp: np.ndarray      # vcore at code 16 over temps
    vbats: np.ndarray       # V, the core's DC sweep at the corner's temperature
    x_vbat: np.ndarray      # vcore at code 16 over vbats
    corner_temp: float
    corner_vbat: float
    taps: np.ndarray        # the 32 tap voltages at the corner
    share: float            # s, share of X - vref that one window moves vref by
    step: float             # c, vref's move a cycle with X equal to vref (V)
    first_offset: float     # first-cycle reading less X's window average (V)
    droop_rate: float       # vref's drift in hold (V/s)
    window_s: float         # regular sample window
    c_vref: float           # capacitance of vref (F)
    noise_freq: np.ndarray  # Hz, the core's .noise sweep in the on-phase
    noise_psd: np.ndarray   # V^2/Hz of vcore over noise_freq
    sensitivity: np.ndarray  # dX16/dp of each device's mismatch parameter
    sigma: np.ndarray       # the kit's sigma of that parameter


SCALARS = ("corner_temp", "corner_vbat", "share", "step", "first_offset", "droop_rate",
           "window_s", "c_vref")
ARRAYS = ("temps", "x_temp", "vbats", "x_vbat", "taps", "noise_freq", "noise_psd",
          "sensitivity", "sigma")


def _number(name, value):
    if isinstance(value, bool):
        raise ValueError(f"parameter {name} is {value!r}, not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"parameter {name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"parameter {name} is {number}")
    return number


def _array(name, value):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"parameter {name} is not numeric") from None
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"parameter {name} must be a non-empty row of finite numbers")
    return array


def parameters(mapping):
    """Parameters from a mapping of names to figures; a missing, extra or garbled one fails."""
    missing = [name for name in SCALARS + ARRAYS if name not in mapping]
    extra = [name for name in mapping if name not in SCALARS + ARRAYS]
    if missing or extra:
        raise ValueError(f"parameters missing: {missing}, unknown: {extra}")
    values = {name: _number(name, mapping[name]) for name in SCALARS}
    values.update({name: _array(name, mapping[name]) for name in ARRAYS})

    for grid, curve in (("temps", "x_temp"), ("vbats", "x_vbat"), ("noise_freq", "noise_psd"),
                        ("sensitivity", "sigma")):
        if values[grid].size != values[curve].size:
            raise ValueError(f"{grid} has {values[grid].size} values and {curve} {values[curve].size}")
    for grid in ("temps", "vbats", "noise_freq"):
        if values[grid].size < 2 or np.any(np.diff(values[grid]) <= 0):
            raise ValueError(f"{grid} must rise through two values or more")
    if values["taps"].size != CODES or np.any(values["taps"] <= 0):
        raise ValueError(f"taps must be {CODES} positive voltages")
    if not 0 < values["share"] < 1:
        raise ValueError(f"share {values['share']} is outside 0 to 1")
    for name in ("window_s", "c_vref"):
        if values[name] <= 0:
            raise ValueError(f"{name} {values[name]} is not positive")
    if np.any(values["noise_psd"] < 0) or np.any(values["sigma"] < 0):
        raise ValueError("noise_psd and sigma must not be negative")
    return Parameters(**values)


# CORE

def core_output(p, temp, vbat):
    """X_w(T, vbat) at code 16: the temperature sweep plus the supply's move at the corner."""
    for name, value, grid in (("temp", temp, p.temps), ("vbat", vbat, p.vbats)):
        if not grid[0] <= value <= grid[-1]:
            raise ValueError(f"{name} {value} is outside the swept {grid[0]} to {grid[-1]}")
    at_temp = np.interp(temp, p.temps, p.x_temp)
    supply = np.interp(vbat, p.vbats, p.x_vbat) - np.interp(p.corner_vbat, p.vbats, p.x_vbat)
    return float(at_temp + supply)


def mismatch_sigma(sensitivity, sigma):
    """Sigma of X16 from the devices' mismatch, each its sensitivity times the kit's sigma."""
    return float(np.sqrt(np.sum((np.asarray(sensitivity) * np.asarray(sigma)) ** 2)))


def mismatch_draws(x16, sensitivity, sigma, draws=DRAWS, seed=DRAW_SEED):
    """X16 of fixed-seed draws, every device's parameter drawn on its own."""
    rng = np.random.default_rng(seed)
    normal = rng.standard_normal((draws, len(sensitivity)))
    return x16 + normal @ (np.asarray(sensitivity) * np.asarray(sigma))


# TRIM

def tap_errors(taps):
    """Each tap's departure from tap16 (1 + 0.004 (k - 16))."""
    taps = np.asarray(taps, dtype=float)
    codes = np.arange(taps.size)
    return taps / (taps[trim.MID_CODE] * (1 + trim.STEP * (codes - trim.MID_CODE))) - 1


def trimmed_core(x16, code, errors):
    """X_w at a code: vref(k) = vref(16) (1 + 0.004 (k - 16)), with the taps' own error."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"code {code!r} is outside 0 to {CODES - 1}")
    return x16 * (1 + trim.STEP * (code - trim.MID_CODE)) * (1 + errors[code])


# SWITCHED-RC FILTER

def fixed_point(step, share):
    """Each cycle moves vref by s (X_w - vref) + c, which stands still at vref = X_w + c/s."""
    if not 0 < share < 1:
        raise ValueError(f"share {share} is outside 0 to 1")
    return step / share


def in_service(x_window, step, share):
    return x_window + fixed_point(step, share)


def droop(droop_rate, hold_s=CYCLE_S):
    """vref's move over a hold."""
    return droop_rate * hold_s


# NOISE

def ktc_rms(capacitance, temp_k):
    """Total noise of a switched resistor on a capacitor, sqrt(kT/C)."""
    if capacitance <= 0 or temp_k <= 0:
        raise ValueError("capacitance and temperature must be positive")
    return math.sqrt(BOLTZMANN * temp_k / capacitance)


def filter_gain(freq, share, cycle_s=CYCLE_S):
    """|1 / (1 - (1 - s) z^-1)|^2 of the once-a-cycle update, at freq."""
    angle = 2 * np.pi * np.asarray(freq) * cycle_s
    return 1 / np.abs(1 - (1 - share) * np.exp(-1j * angle)) ** 2


def band_share(share, band=NOISE_BAND_HZ, cycle_s=CYCLE_S):
    """Share of a sampled white noise's variance, through the filter, that lies in band."""
    nyquist = 0.5 / cycle_s
    inside, _ = integrate.quad(filter_gain, band[0], min(band[1], nyquist), args=(share, cycle_s),
                               limit=200)
    whole, _ = integrate.quad(filter_gain, 0, nyquist, args=(share, cycle_s), limit=200)
    return inside / whole


def ktc_in_band(capacitance, temp_k, share, band=NOISE_BAND_HZ, cycle_s=CYCLE_S):
    """kT/C of the held node, a first-order lowpass of white samples, inside band."""
    return ktc_rms(capacitance, temp_k) * math.sqrt(band_share(share, band, cycle_s))


def sampled_density(freq, psd, window_s, cycle_s=CYCLE_S):
    """One-sided density of the window averages of X, taken once a cycle, up to Nyquist.

    Below Nyquist the core's own spectrum passes through the window's sinc. Everything above
    folds into the band and is spread evenly, because the core's noise is white there.
    """
    nyquist = 0.5 / cycle_s
    weighted = np.asarray(psd) * np.sinc(np.asarray(freq) * window_s) ** 2
    above = freq >= nyquist
    folded = np.trapezoid(weighted[above], freq[above]) / nyquist if np.count_nonzero(above) > 1 else 0.0
    return lambda f: np.interp(f, freq, weighted) + folded


def core_in_band(freq, psd, share, window_s, band=NOISE_BAND_HZ, cycle_s=CYCLE_S):
    """The core's on-phase noise taken through the window, the sampling and the filter."""
    density = sampled_density(np.asarray(freq, dtype=float), psd, window_s, cycle_s)
    nyquist = 0.5 / cycle_s

    def output(f):
        return share ** 2 * filter_gain(f, share, cycle_s) * density(f)

    variance, _ = integrate.quad(output, band[0], min(band[1], nyquist), limit=200)
    return math.sqrt(variance)


def noise_estimate(p, temp):
    """ESTIMATE: held vref's noise in band from kT/C and the core's .noise."""
    ktc = ktc_in_band(p.c_vref, temp + 273.15, p.share)
    core = core_in_band(p.noise_freq, p.noise_psd, p.share, p.window_s)
    return {"ktc": ktc, "core": core, "total": math.hypot(ktc, core)}


# VREF

def vref(p, temp, vbat, code):
    """In-service vref: X_w(T, vbat) at the code, plus the fixed point c/s."""
    x_window = trimmed_core(core_output(p, temp, vbat), code, tap_errors(p.taps))
    return in_service(x_window, p.step, p.share)


def first_reading(x16, p):
    """The production test's first-cycle reading at code 16."""
    return x16 + p.first_offset


def trim_draws(p, draws=DRAWS, seed=DRAW_SEED):
    """Trim of each mismatch draw at 27 C and 2.8 V, and its trimmed in-service vref.

    A draw whose reading lies beyond the trim's reach keeps code None and no vref.
    """
    x16 = core_output(p, trim.READING_TEMP, trim.READING_VBAT)
    errors = tap_errors(p.taps)
    rows = []
    for index, x_draw in enumerate(mismatch_draws(x16, p.sensitivity, p.sigma, draws, seed)):
        reading = first_reading(x_draw, p)
        try:
            code = trim.trim_code(reading)
        except ValueError:
            rows.append({"draw": index + 1, "vref_untrimmed_v": reading, "code": None,
                         "vref_trimmed_v": None, "in_window": 0})
            continue
        trimmed = in_service(trimmed_core(x_draw, code, errors), p.step, p.share)
        rows.append({"draw": index + 1, "vref_untrimmed_v": reading, "code": code,
                     "vref_trimmed_v": trimmed, "in_window": int(trim.in_window(trimmed))})
    return rows


def yield_pct(rows):
    if not rows:
        raise ValueError("no draws")
    return 100 * sum(row["in_window"] for row in rows) / len(rows)


def largest_error(model, transistors):
    """Largest magnitude of model less transistors, with its sign."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ValueError("model and transistors must pair up")
    differences = model - transistors
    return float(differences[np.argmax(np.abs(differences))])
