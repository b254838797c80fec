import math

import numpy as np

from .measure import MeasureError

NA_PER_MV = 1e6         # A/V in nA/mV

# Beyond this condition number the transimpedance matrix is taken as singular
MAX_CONDITION = 1e10


def _complex_array(values, shape, what):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a set of numbers") from None
    if array.shape != shape:
        raise MeasureError(f"{what} has the shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not a number")
    return array


def injected_currents(voltages, transimpedance):
    """Currents into the nodes that give their ripple VOLTAGES, I = Z^-1 v.

    Column k of TRANSIMPEDANCE holds the node voltages for a unit current into node k.
    """
    voltages = np.asarray(voltages)
    count = voltages.size
    if count == 0:
        raise MeasureError("no node voltages")
    voltages = _complex_array(voltages, (count,), "the ripple's node voltages")
    matrix = _complex_array(transimpedance, (count, count), "the transimpedance matrix")
    condition = np.linalg.cond(matrix)
    if not math.isfinite(condition) or condition > MAX_CONDITION:
        raise MeasureError(f"the transimpedance matrix is singular (condition {condition:.3g})")
    return np.linalg.solve(matrix, voltages)


def ripple_paths(output, voltages, transimpedance, transfer):
    """Share of the output ripple through each node, and the share that reaches the output directly.

    OUTPUT and VOLTAGES are the output current and the node voltages with the supply rippled.
    TRANSFER[k] is the output current for a unit current into node k with the supply quiet. The
    shares are complex and add up to OUTPUT.
    """
    currents = injected_currents(voltages, transimpedance)
    transfer = _complex_array(transfer, currents.shape, "the transfer to the output")
    output = complex(_complex_array(output, (), "the output ripple"))
    shares = transfer * currents
    return shares, output - complex(shares.sum())


def input_referred(current, gain):
    """|CURRENT| per volt of ripple over |GAIN|, in nA/mV."""
    current = complex(_complex_array(current, (), "the ripple current"))
    gain = complex(_complex_array(gain, (), "the gain"))
    if gain == 0:
        raise MeasureError("the gain is zero")
    return abs(current) / abs(gain) * NA_PER_MV
