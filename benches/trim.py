import sys

from mintrio import bench, measure
from mintrio.fixture import AMBIENT, NOMINAL_CODE, TRIM_BITS, VIOUT_RANGE

TOP_CODE = 2 ** TRIM_BITS - 1


def run(setup):
    result = bench.trimmed(setup)
    chosen = result.result
    untrimmed = result.runs[NOMINAL_CODE].fit
    figures = {
        "code": result.code,
        "at_end": int(result.at_end),
        "rising": int(result.rising),
        "f0_mhz": chosen.f0 / 1e6,
        "q": chosen.fit.q,
        "fit_error_db": chosen.fit.fit_error_db,
        "phase_residual_deg": chosen.fit.phase_residual_deg,
        "rejection_1mhz_db": chosen.rejection_db,
        "f0_untrimmed_mhz": untrimmed.f0 / 1e6,
        "f0_error_untrimmed_pct": abs(untrimmed.f0 / bench.TARGET_HZ - 1) * 100,
        "q_untrimmed": untrimmed.q,
        "sat_margin_mv": chosen.margin_v * 1e3,
        "idd_ma": chosen.idd * 1e3,
        "ac_runs": len(result.runs) + len(result.unfit),
        "unfit_codes": len(result.unfit),
    }

    # headroom at the top code, and with the ambient light at the trimmed code
    _, top = bench.operating_point(setup, TOP_CODE)
    figures["sat_margin_top_mv"] = measure.saturation_margin(top)[0] * 1e3
    _, lit = bench.operating_point(setup, result.code, idc=AMBIENT)
    figures["sat_margin_ambient_mv"] = measure.saturation_margin(lit)[0] * 1e3

    # tails at both ends of the range and at the nominal code, with exactly the documented
    # reference current into iref: the bench mirror sources a little more
    for code in (0, NOMINAL_CODE, TOP_CODE):
        _, table = bench.operating_point(setup, code, exact_iref=True)
        figures[f"tail_code{code}_ua"] = bench.least_tail(setup, table) * 1e6

    # iout held at both ends of its range, at the same code
    for end, viout in zip(("low", "high"), VIOUT_RANGE):
        held = bench.ac_response(setup, result.code, viout=viout)
        figures[f"f0_iout_{end}_mhz"] = held.f0 / 1e6
        figures[f"q_iout_{end}"] = held.fit.q
        figures[f"sat_margin_iout_{end}_mv"] = held.margin_of(setup.iout_branch.__contains__) * 1e3
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(run))
