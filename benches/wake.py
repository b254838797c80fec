import sys

import numpy as np

from benches import settle
from benches.settle import SettleError, read_table

MODES = (0, 1)                  # track pin of each device under test
LINES = ("vbn", "vbnc", "vbpc", "vbpair", "vcm", "vrnc", "itail")
PD_SPAN = 5e-6                  # power-down figures are read over 5 us
PD_GUARD = 0.1e-6               # between that span and the release
ASSERTED = 0.9                  # of the pd pin's peak, over that span


def columns(mode):
    return {
        "supply": f"i(vdd{mode})",
        "pin": f"v(pd{mode})",
        "n1": f"v(iin{mode})",
        "lines": [f"v(xdut{mode}.{line})" for line in LINES],
    }


def release_time(time, pin):
    """Time at which the pd pin last falls through half its peak, interpolated."""
    half = 0.5 * pin.max()
    falls = np.nonzero((pin[:-1] >= half) & (pin[1:] < half))[0]
    if half <= 0 or len(falls) == 0:
        raise SettleError("the pd pin never falls")
    if pin[-1] >= half:
        raise SettleError("the pd pin is asserted again at the end")
    index = falls[-1]
    fraction = (pin[index] - half) / (pin[index] - pin[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def mode_figures(table, mode):
    names = columns(mode)
    missing = [name for name in [names["supply"], names["pin"], names["n1"], *names["lines"]] if name not in table]
    startup = [name for name in table if "xms1" in name and f"xdut{mode}." in name]
    if missing or len(startup) != 1:
        raise SettleError(f"track {mode}: expected {missing or 'one start-up current'}, got {sorted(table)}")
    time = table.get("time")
    if time is None or len(time) < 10 or np.any(np.diff(time) <= 0):
        raise SettleError(f"track {mode}: no usable time axis")

    # POWER-DOWN
    # The span ends short of the release, because the pd inverters draw a pulse of about 100 uA
    # from vdd on the edge, which would count against the leakage.
    pin = table[names["pin"]]
    release = release_time(time, pin)
    end = release - PD_GUARD
    held = (time >= end - PD_SPAN) & (time <= end)
    if time[0] > end - PD_SPAN or held.sum() < 3:
        raise SettleError(f"track {mode}: pd is released within {(PD_SPAN + PD_GUARD) * 1e6:g} us of the start")
    if np.any(pin[held] < ASSERTED * pin.max()):
        raise SettleError(f"track {mode}: pd is not held over the {PD_SPAN * 1e6:g} us before its release")
    idd = -table[names["supply"]]
    idd_pd = np.trapezoid(idd[held], time[held]) / (time[held][-1] - time[held][0])
    n1_pd = table[names["n1"]][held].min()

    # WAKE-UP
    # judged from the release on, so a bias that stays off reads the whole remaining run
    after = time >= release
    wake = {"time": time[after] - release}
    wake.update({name: table[name][after] for name in [names["supply"], *names["lines"], startup[0]]})
    woken = settle.summarise(wake)
    return {
        "pd_idd_ua": idd_pd * 1e6,
        "pd_n1_mv": n1_pd * 1e3,
        "pd_wake_us": woken["settle_us"],
        "bias_up": woken["bias_up"],
        "idd_on_ua": woken["idd_final_ua"],
    }


def summarise(tables):
    """Worst of each row over the modes, then the figures of every mode."""
    per_mode = {mode: mode_figures(tables[mode], mode) for mode in MODES}
    figures = {
        "pd_idd_ua": max(values["pd_idd_ua"] for values in per_mode.values()),
        "pd_n1_mv": min(values["pd_n1_mv"] for values in per_mode.values()),
        "pd_wake_us": max(values["pd_wake_us"] for values in per_mode.values()),
    }
    for mode, values in per_mode.items():
        figures.update({f"track{mode}_{name}": value for name, value in values.items()})
    return figures


def main():
    return settle.post("wake", lambda folder: summarise(
        {mode: read_table(folder / f"pd_track{mode}.txt") for mode in MODES}))


if __name__ == "__main__":
    sys.exit(main())
