import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from skaref import inservice, spice  # noqa: E402


def measurement(settings):
    macro = spice.Macro(settings, "fixed", cycle=spice.BENCH_CYCLE)
    found = inservice.in_service(macro, spice.MID_CODE, settings["vdd18"])
    return {
        "track_pct": 100 * found["share"],
        "pedestal_uv": 1e6 * found["step"],
        "fixed_point_mv": 1e3 * found["offset"],
        "vref_service_v": found["vref"],
        "vref_first_v": found["first"],
    }


spice.run_bench(measurement)
