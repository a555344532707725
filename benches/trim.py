import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from skaref import inservice, spice, trim  # noqa: E402


def measurement(settings):
    # The trim is defined at 27 C and 2.8 V, so every run uses them at every corner and sample.
    # Only the process and the mismatch draw come from the run.
    macro = spice.Macro(settings, "trim", cycle=spice.BENCH_CYCLE)
    untrimmed = inservice.reading(macro)
    try:
        code = trim.trim_code(untrimmed)
    except ValueError:
        print(f"vref_untrimmed_v = {untrimmed:.7g}")
        print("in_window = 0")
        raise
    found = inservice.in_service(macro, code, settings["vdd18"], trim.READING_VBAT,
                                 trim.READING_TEMP)
    return {
        "vref_untrimmed_v": untrimmed,
        "code": code,
        "vref_first_v": found["first"],
        "fixed_point_mv": 1e3 * found["offset"],
        "vref_trimmed_v": found["vref"],
        "in_window": int(trim.in_window(found["vref"])),
    }


spice.run_bench(measurement)
