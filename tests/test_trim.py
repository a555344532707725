import csv
import math
from pathlib import Path

import numpy as np
import pytest

from skaref import trim

CASES = Path(__file__).parent / "cases" / "trim"

with open(CASES / "readings.csv", newline="") as stream:
    READINGS = list(csv.DictReader(stream))


def reading_for(code):
    return trim.TARGET_V / (1 + trim.STEP * (code - trim.MID_CODE))


# TABLE OF READINGS

def test_table_covers_both_ends_and_failures():
    codes = [row["code"] for row in READINGS]
    assert "0" in codes and "31" in codes
    assert codes.count("error") >= 10


@pytest.mark.parametrize("row", READINGS, ids=[row["case"] for row in READINGS])
def test_reading_from_table(row):
    if row["code"] == "error":
        with pytest.raises((ValueError, TypeError)):
            trim.trim_code(trim.parse_reading(row["line"]))
    else:
        assert trim.trim_code(trim.parse_reading(row["line"])) == int(row["code"])


# KNOWN CODES

@pytest.mark.parametrize("code", range(32))
def test_every_code_from_its_own_reading(code):
    assert trim.trim_code(reading_for(code)) == code


def test_high_reading_needs_low_code():
    assert trim.trim_code(1.190) == 12
    assert trim.trim_code(1.150) == 20


def test_parts_read_4_7_percent_off_find_a_code():
    # 1.170 V (1 -+ 0.047): round(16 + 12.33) and round(16 - 11.22)
    assert trim.trim_code(1.11501) == 28
    assert trim.trim_code(1.22499) == 5


def test_unequal_errors_of_both_signs_round_to_nearest():
    assert trim.trim_code(reading_for(12 + 0.4)) == 12
    assert trim.trim_code(reading_for(12 - 0.3)) == 12
    assert trim.trim_code(reading_for(12 + 0.6)) == 13
    assert trim.trim_code(reading_for(12 - 0.7)) == 11


def test_half_step_rounds_up():
    assert trim.trim_code(reading_for(20.5)) == 21
    assert trim.trim_code(reading_for(19.5)) == 20


def test_trimmed_reading_lands_within_half_a_step():
    for vref in np.linspace(1.1020, 1.2525, 151):
        code = trim.trim_code(vref)
        error = trim.trimmed_vref(vref, code) / trim.TARGET_V - 1
        assert abs(error) <= trim.STEP / 2 * vref / trim.TARGET_V + 1e-12


def test_numpy_reading_is_accepted():
    assert trim.trim_code(np.float64(1.170)) == 16


def test_in_window_edges():
    assert trim.in_window(1.166) and trim.in_window(1.174) and trim.in_window(1.170)
    assert not trim.in_window(1.1659) and not trim.in_window(1.1741)


# BAD READINGS

@pytest.mark.parametrize("reading", [None, math.nan, math.inf, -math.inf, 0.0, -1.17, 1e-30])
def test_bad_value_fails(reading):
    with pytest.raises(ValueError):
        trim.trim_code(reading)


@pytest.mark.parametrize("reading", ["1.17", b"1.17", True, [1.17], object()])
def test_non_number_fails(reading):
    with pytest.raises(TypeError):
        trim.trim_code(reading)


def test_two_readings_fail():
    with pytest.raises(ValueError, match="2 readings"):
        trim.parse_reading("vref_untrimmed_v = 1.17\nvref_untrimmed_v = 1.18\n")


def test_reading_among_other_lines():
    text = "code = 16\nvref_untrimmed_v = 1.1754\nvref_trimmed_v = 1.1702\n"
    assert trim.parse_reading(text) == pytest.approx(1.1754, abs=1e-12)
