import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from skaref import inservice, spice, trim  # noqa: E402

END_CODES = (0, 31)


def law_error_pct(vref, vref_mid, code):
    """Departure of vref at code from the trim law through vref at code 16, in %."""
    return 100 * (vref / trim.trimmed_vref(vref_mid, code) - 1)


def measurement(settings):
    # First-cycle readings at the corner's own supply and temperature: the law is a property of
    # the tap string, so the in-service offset, common to every code, is left out.
    macro = spice.Macro(settings, "trim_law")
    codes = (trim.MID_CODE, *END_CODES)
    jobs = [dict(name=f"code{code}", saves=("v(vref)", "v(xdut.on)"), code=code,
                 stop_s=inservice.FIRST_READ_S) for code in codes]
    held = [spice.held_at(columns, inservice.FIRST_READ_S) for columns in macro.run_all(jobs)]
    vref_mid = held[0]
    found = {"vref_code16_v": vref_mid}
    for code, vref in zip(END_CODES, held[1:]):
        found[f"vref_code{code}_v"] = vref
        found[f"law_error_code{code}_pct"] = law_error_pct(vref, vref_mid, code)
    found["law_error_pct"] = max(abs(found[f"law_error_code{code}_pct"]) for code in END_CODES)
    return found


if __name__ == "__main__":
    spice.run_bench(measurement)
