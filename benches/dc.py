import sys

from mintrio import bench
from mintrio.fixture import AMBIENT


def run(setup):
    trim = bench.trimmed(setup)
    dark = trim.result
    lit = bench.ac_response(setup, trim.code, idc=AMBIENT)

    # magnitudes, so that a rise in gain is judged like a drop
    return {
        "code": trim.code,
        "f0_shift_pct": abs(lit.f0 / dark.f0 - 1) * 100,
        "peak_drop_db": abs(dark.peak_db - lit.peak_db),
        "q_lit": lit.fit.q,
        "sat_margin_lit_mv": lit.margin_v * 1e3,
    }


if __name__ == "__main__":
    sys.exit(bench.main(run))
