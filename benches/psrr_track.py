import sys

from mintrio import bench

from . import psrr


def run(setup):
    return psrr.run(setup, track=1)


if __name__ == "__main__":
    sys.exit(bench.main(run))
