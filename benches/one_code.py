import os
import sys

from mintrio import bench
from mintrio.bench import BenchError
from mintrio.fixture import AMBIENT

TRIM_TEMP = 27          # C, the temperature of the test floor's trim
END_CODES = (0, 63)


def corner_temp():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise BenchError("SIGNOFF_TEMP is not set")
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is {value!r}, not a temperature") from None


def one_code(setup, track, temp):
    """Trim at 27 C, then the response at TEMP with that code."""
    trim = bench.trimmed(setup, track=track, temp=TRIM_TEMP)
    if temp == TRIM_TEMP:
        return trim, trim.result
    return trim, bench.ac_response(setup, trim.code, track=track, temp=temp)


def run(setup):
    temp = corner_temp()

    # IREF MODE
    fixed, drifted = one_code(setup, 0, temp)
    figures = {
        "code": fixed.code,
        "f0_trim_mhz": fixed.result.f0 / 1e6,
        "f0_one_code_mhz": drifted.f0 / 1e6,
        "f0_one_code_drift_pct": (drifted.f0 / fixed.result.f0 - 1) * 100,
    }

    # TRACK MODE
    trim, result = one_code(setup, 1, temp)
    lit = bench.ac_response(setup, trim.code, idc=AMBIENT, track=1, temp=temp)
    figures.update({
        "track_code": trim.code,
        "track_at_end": int(trim.at_end),
        "track_f0_trim_mhz": trim.result.f0 / 1e6,
        "track_f0_mhz": result.f0 / 1e6,
        "track_drift_pct": (result.f0 / trim.result.f0 - 1) * 100,
        "track_q": result.fit.q,
        "track_fit_error_db": result.fit.fit_error_db,
        "track_sat_margin_mv": result.margin_v * 1e3,
        "track_tail_ua": bench.least_tail(setup, result.op) * 1e6,
        "track_dc_f0_shift_pct": abs(lit.f0 / result.f0 - 1) * 100,
        "track_idd_ma": result.idd * 1e3,
    })
    for code in END_CODES:
        _, table = bench.operating_point(setup, code, track=1, temp=temp)
        figures[f"track_tail_code{code}_ua"] = bench.least_tail(setup, table) * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(run))
