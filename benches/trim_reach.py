import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from skaref import inservice, spice, trim  # noqa: E402

# EA input offsets that put the nominal macro's code-16 reading at tt 4.7 % under and over
# 1.170 V (about 1.115 and 1.225 V), parts as far out as the worst seen over mismatch
OFFSETS_V = {"low": -4.62e-3, "high": 4.73e-3}


def production(settings, case):
    """The production flow on one part: the reading, the trim routine's code, the part in service."""
    macro = spice.Macro(settings, f"trim_reach_{case}", cycle=spice.BENCH_CYCLE,
                        ea_offset_v=OFFSETS_V[case])
    found = {f"{case}_untrimmed_v": inservice.reading(macro, name=f"{case}_reading")}
    try:
        code = trim.trim_code(found[f"{case}_untrimmed_v"])
    except ValueError as error:
        return found, error
    service = inservice.in_service(macro, code, settings["vdd18"], trim.READING_VBAT,
                                   trim.READING_TEMP, name=f"{case}_service")
    found[f"{case}_code"] = code
    found[f"{case}_fixed_point_mv"] = 1e3 * service["offset"]
    found[f"{case}_trimmed_v"] = service["vref"]
    return found, None


def measurement(settings):
    with ThreadPoolExecutor(max_workers=len(OFFSETS_V)) as pool:
        futures = [pool.submit(production, settings, case) for case in OFFSETS_V]
        results = [future.result() for future in futures]
    found = {name: value for figures, _ in results for name, value in figures.items()}
    errors = [str(error) for _, error in results if error is not None]
    if errors:
        # a rejected part has no trimmed vref: print what the cases found, then fail
        spice.print_figures(found)
        raise ValueError("; ".join(errors))
    return found


spice.run_bench(measurement)
