import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from skaref import inservice, measure, spice, trim  # noqa: E402

VBATS = (2.2, 2.5, 2.8, 3.2)


def measurement(settings):
    macro = spice.Macro(settings, "line", cycle=spice.BENCH_CYCLE)
    timing = inservice.timing_of(macro)
    jobs = [job for vbat in VBATS
            for job in inservice.service_jobs(trim.MID_CODE, vbat=vbat, name=f"service_{vbat}",
                                              timing=timing)]
    columns = macro.run_all(jobs)
    vrefs = [inservice.service_figures(trim.MID_CODE, up, down, settings["vdd18"], timing)["vref"]
             for up, down in zip(columns[0::2], columns[1::2])]
    found = {"line_mv_per_v": measure.line_slope_mv_per_v(VBATS, vrefs)}
    found.update({f"vref_{str(vbat).replace('.', 'v')}_v": vref for vbat, vref in zip(VBATS, vrefs)})
    return found


spice.run_bench(measurement)
