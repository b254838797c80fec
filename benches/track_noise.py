import sys

from mintrio import bench

from .noise import input_noise
from .one_code import TRIM_TEMP, corner_temp, one_code


def run(setup):
    temp = corner_temp()
    trim, result = one_code(setup, 1, temp)
    noise = input_noise(setup, trim.code, result.f0, track=1, temp=temp)
    return {
        "code": trim.code,
        "f0_mhz": result.f0 / 1e6,
        "trim_temp": TRIM_TEMP,
        "input_noise_pa": noise["input_noise_pa"],
        "vcm_share_pct": noise["vcm_share_pct"],
        "load_share_pct": noise["load_share_pct"],
    }


if __name__ == "__main__":
    sys.exit(bench.main(run))
