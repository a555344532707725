import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from skaref import inservice, measure, spice, trim  # noqa: E402

TEMPS = range(0, 71, 10)


def measurement(settings):
    # The sweep runs at the corner's vbat, so that slow and fast see their own supply as well
    # as their process. The trim reading stays at 27 C and 2.8 V, as in production.
    macro = spice.Macro(settings, "tc", cycle=spice.BENCH_CYCLE)
    timing = inservice.timing_of(macro)
    code = trim.trim_code(inservice.reading(macro))
    jobs = [job for temp in TEMPS
            for job in inservice.service_jobs(code, temp=temp, name=f"service_{temp}",
                                              timing=timing)]
    columns = macro.run_all(jobs)
    vrefs = [inservice.service_figures(code, up, down, settings["vdd18"], timing)["vref"]
             for up, down in zip(columns[0::2], columns[1::2])]
    found = {"code": code, "tc_ppm": measure.tc_box_ppm(list(TEMPS), vrefs, trim.TARGET_V)}
    found.update({f"vref_{temp}c_v": vref for temp, vref in zip(TEMPS, vrefs)})
    return found


spice.run_bench(measurement)
