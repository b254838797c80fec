import sys

from benches import model
from mintrio import bench
from mintrio.fixture import TRIM_BITS


def run(setup):
    model.needs_model()
    figures = {"points": 2 ** TRIM_BITS}
    for code in range(2 ** TRIM_BITS):
        ota = model.characterise(setup, code, large_signal=False)
        fit = model.model_response(setup, code, ota.parameters)
        figures[f"code_{code}"] = code
        figures[f"f0_mhz_{code}"] = fit.f0 / 1e6
        figures[f"q_{code}"] = fit.q
        figures[f"gm_ms_{code}"] = ota.parameters.gm * 1e3
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(run))
