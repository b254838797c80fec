import sys

from mintrio import bench
from mintrio.fixture import TRIM_BITS


def run(setup):
    figures = {}
    for code in range(2 ** TRIM_BITS):
        result = bench.ac_response(setup, code)
        figures[f"f0_mhz_{code}"] = result.f0 / 1e6
        figures[f"q_{code}"] = result.fit.q
        figures[f"fit_error_db_{code}"] = result.fit.fit_error_db
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(run))
