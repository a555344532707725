import math
import numbers
import re

TARGET_V = 1.170
MID_CODE = 16
STEP = 0.004  # of vref a code: vref(k) = vref(16) * (1 + STEP * (k - 16))
CODES = range(32)
TOLERANCE_V = 0.004  # trimmed vref must be within 1.170 V +- 4 mV
READING_VBAT = 2.8
READING_TEMP = 27

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?i:nan|inf)"
NAME = re.compile(r"\s*([^\s=]+)")


def trim_code(vref):
    """Trim code for one untrimmed reading (V) at code 16, 27 C and 2.8 V.

    The code is round(16 + (1.170/vref - 1)/0.004). A half step rounds up, to the higher
    code. The exact code is first rounded to 1e-9, so that a reading placed on a half step
    does not fall either way by floating-point error.
    """
    if vref is None:
        raise ValueError("the untrimmed reading is missing")
    if isinstance(vref, bool) or not isinstance(vref, numbers.Real):
        raise TypeError(f"the untrimmed reading must be a number, not {vref!r}")
    vref = float(vref)
    if not math.isfinite(vref) or vref <= 0:
        raise ValueError(f"the untrimmed reading {vref} V is not a positive finite voltage")

    exact = MID_CODE + (TARGET_V / vref - 1) / STEP
    code = math.floor(round(exact, 9) + 0.5)
    if code not in CODES:
        raise ValueError(
            f"the untrimmed reading {vref} V needs code {code}, beyond the trim's reach"
            f" ({CODES.start} to {CODES.stop - 1})")
    return code


def trimmed_vref(untrimmed, code):
    """vref that the trim law predicts at a code, from the reading at code 16."""
    return untrimmed * (1 + STEP * (code - MID_CODE))


def in_window(vref):
    return abs(float(vref) - TARGET_V) <= TOLERANCE_V + 1e-12


def parse_reading(text, name="vref_untrimmed_v"):
    """The one value printed as 'name = number' in text; any other line of that name fails."""
    line_format = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$")
    values = []
    for line in text.splitlines():
        head = NAME.match(line)
        if not head or head.group(1) != name:
            continue
        match = line_format.match(line)
        if not match:
            raise ValueError(f"garbled reading line: {line!r}")
        values.append(float(match.group(1)))
    if not values:
        raise ValueError(f"no {name} reading found")
    if len(values) > 1:
        raise ValueError(f"{len(values)} readings of {name} found, expected one")
    return values[0]
