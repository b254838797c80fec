import os
import sys
from pathlib import Path

import numpy as np

TOLERANCE = 0.01        # of the final value
FLOOR_V = 2e-3          # least band on a bias line
FLOOR_A = 5e-6          # least band on the supply current
FINAL_SPAN = 2e-6       # final value is the mean over the last 2 us
BIAS_UP_A = 0.5e-3      # the IP draws about 0.95 mA at code 21 once started


class SettleError(RuntimeError):
    pass


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SettleError(f"missing {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SettleError(f"{path} holds no data")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(names) for row in rows):
        raise SettleError(f"{path} has rows of unequal length")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise SettleError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise SettleError(f"{path} holds a value that is not a number")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def settle_time(time, trace, floor):
    """Last time the trace lies outside its band around the final value (0 if never)."""
    final = trace[time >= time[-1] - FINAL_SPAN].mean()
    band = max(TOLERANCE * abs(final), floor)
    outside = np.nonzero(np.abs(trace - final) > band)[0]
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == len(time) - 1:
        return float(time[-1])
    return float(time[outside[-1] + 1])


def summarise(table):
    time = table.get("time")
    if time is None or len(time) < 10 or np.any(np.diff(time) <= 0):
        raise SettleError("no usable time axis")
    supply = [name for name in table if name.startswith("i(vdd")]
    lines = [name for name in table if name.startswith("v(")]
    startup = [name for name in table if "xms1" in name]
    if len(supply) != 1 or not lines or len(startup) != 1:
        raise SettleError(f"expected one supply current, bias lines and the start-up current, got {sorted(table)}")

    idd = -table[supply[0]]
    times = [settle_time(time, idd, FLOOR_A)]
    times += [settle_time(time, table[name], FLOOR_V) for name in lines]
    final_idd = idd[time >= time[-1] - FINAL_SPAN].mean()
    final_startup = table[startup[0]][time >= time[-1] - FINAL_SPAN].mean()
    bias_up = final_idd > BIAS_UP_A

    # a bias that never came up has not settled
    settle = max(times) if bias_up else float(time[-1])
    return {
        "settle_us": settle * 1e6,
        "bias_up": int(bias_up),
        "idd_final_ua": final_idd * 1e6,
        "startup_final_ua": abs(final_startup) * 1e6,
    }


def post(name, figures_of):
    """Print the figures that FIGURES_OF reads from the run folder, or fail with its error."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = figures_of(folder)
    except SettleError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main():
    return post("settle", lambda folder: summarise(read_table(folder / "startup.txt")))


if __name__ == "__main__":
    sys.exit(main())
