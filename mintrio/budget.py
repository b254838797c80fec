import math
from dataclasses import dataclass, replace

import numpy as np

from .fit import FitError, fit_bp3

SOURCES = ("g1", "g2", "g3", "g4", "c1", "c2", "c3")
UNITS = {"c1": 36, "c2": 12, "c3": 4}

# f0 = (g1 g3 g4 / C1 C2 C3)^(1/3) / 2 pi, and g2 sets the damping alone
F0_SENSITIVITY = {"g1": 1 / 3, "g2": 0.0, "g3": 1 / 3, "g4": 1 / 3,
                  "c1": -1 / 3, "c2": -1 / 3, "c3": -1 / 3}

# cap_cmim mismatch of the kit: relative sigma 0.01 / sqrt(area in um2)
KIT_CAP_MISMATCH = 0.01

DRAWS = 200_000
SEED = 1
# The fit range hops by one AC point (2.3%) as f0 moves, and a step of 4% keeps
# that hop from setting the slope
STEP = 0.04

# AC grid of the benches: 100 points a decade from 1 MHz to 100 MHz
GRID = np.logspace(6, 8, 201)


class BudgetError(RuntimeError):
    pass


# COMPONENT SIGMAS

def random_effects(table):
    """Within-copy and between-copy sigma of a copies x members table (one-way random effects).

    The spread of the copy means holds the within-copy variance over the number of members,
    which is taken off. A negative remainder gives a between-copy sigma of zero.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise BudgetError(f"random effects need at least 2 copies of 2 members, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise BudgetError("the table holds a value that is not a number")
    copies, members = table.shape
    means = table.mean(axis=1)
    within = float(((table - means[:, None]) ** 2).sum() / (copies * (members - 1)))
    between = float(means.var(ddof=1)) - within / members
    return math.sqrt(within), math.sqrt(max(between, 0.0))


def relative_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise BudgetError("a relative sigma needs at least 2 finite values")
    mean = values.mean()
    if mean == 0:
        raise BudgetError("a relative sigma of values with zero mean")
    return float(values.std(ddof=1) / abs(mean))


def kit_unit_sigma(width, length):
    """Relative sigma of one cap_cmim of WIDTH x LENGTH (m) by the kit's mismatch model."""
    area_um2 = width * length * 1e12
    if area_um2 <= 0:
        raise BudgetError(f"capacitor of {width:g} x {length:g} m has no area")
    return KIT_CAP_MISMATCH / math.sqrt(area_um2)


# MONTE CARLO

@dataclass(frozen=True)
class Sigmas:
    gm_own: float       # each OTA alone
    gm_common: float    # every tail together, through the reference, bias and DAC
    cap_unit: float     # one capacitor unit


def draw(sigmas, draws=DRAWS, seed=SEED):
    """Relative deviation of every component, one row a draw."""
    for name in ("gm_own", "gm_common", "cap_unit"):
        value = getattr(sigmas, name)
        if not (math.isfinite(value) and value >= 0):
            raise BudgetError(f"sigma {name} is {value}")
    rng = np.random.default_rng(seed)
    common = sigmas.gm_common * rng.standard_normal(draws)
    deviations = {}
    for name in SOURCES:
        own = rng.standard_normal(draws)
        if name.startswith("g"):
            deviations[name] = sigmas.gm_own * own + common
        else:
            deviations[name] = sigmas.cap_unit / math.sqrt(UNITS[name]) * own
    return deviations


def spread(sensitivities, deviations):
    """Sigma of the relative change SUM(S x) over the draws."""
    missing = [name for name in SOURCES if name not in sensitivities]
    if missing:
        raise BudgetError(f"no sensitivity to {', '.join(missing)}")
    total = sum(sensitivities[name] * deviations[name] for name in SOURCES)
    return float(np.std(total))


def budget(sigmas, q_sensitivities, draws=DRAWS, seed=SEED):
    """Relative sigma of f0 and of Q."""
    deviations = draw(sigmas, draws, seed)
    return spread(F0_SENSITIVITY, deviations), spread(q_sensitivities, deviations)


# NODAL MODEL OF THE FILTER

@dataclass(frozen=True)
class FilterModel:
    """Small-signal filter at nodes n1, n2, n3 and the C3 side of its series resistor.

    OTA figures are taken at REFERENCE_HZ. A gm keeps its magnitude and its lag grows with
    frequency (a fixed delay), and an output admittance is a conductance and a capacitance.
    """
    gm: tuple               # g1..g4, complex, a lag is a negative angle
    gm_extra: complex       # g1's extra output, which is iout
    output: tuple           # output admittance of g1..g4
    input_cap: float        # each OTA input
    c1: float
    c2: float
    c3: float
    r3: float               # in series with C3
    photodiode: float = 2e-12
    wiring: tuple = (0.0, 0.0, 0.0)     # n1, n2, n3
    reference_hz: float = 10e6

    def scaled(self, name, factor):
        if name in ("g1", "g2", "g3", "g4"):
            index = int(name[1]) - 1
            gm = list(self.gm)
            gm[index] *= factor
            extra = self.gm_extra * factor if index == 0 else self.gm_extra
            return replace(self, gm=tuple(gm), gm_extra=extra)
        if name in ("c1", "c2", "c3"):
            return replace(self, **{name: getattr(self, name) * factor})
        raise BudgetError(f"the model has no component {name}")

    def _transconductance(self, value, freq):
        return abs(value) * np.exp(1j * np.angle(value) * freq / self.reference_hz)

    def _admittance(self, value, freq):
        return value.real + 1j * value.imag * freq / self.reference_hz

    def response(self, freq):
        """iout over iin, with iin leaving n1."""
        freq = np.asarray(freq, dtype=float)
        s = 2j * np.pi * freq
        g1, g2, g3, g4 = (self._transconductance(value, freq) for value in self.gm)
        y1, y2, y3, y4 = (self._admittance(complex(value), freq) for value in self.output)
        wire1, wire2, wire3 = self.wiring
        lead = 1.0 / self.r3

        matrix = np.zeros((len(freq), 4, 4), dtype=complex)
        # n1: C1, photodiode, inputs of g1+, g2-, g3+, outputs of g2 and g4
        matrix[:, 0, 0] = s * (self.c1 + self.photodiode + wire1 + 3 * self.input_cap) + g2 + y2 + y4
        matrix[:, 0, 2] = g4
        # n2: C2, input g1-, output of g1
        matrix[:, 1, 0] = -g1
        matrix[:, 1, 1] = s * (self.c2 + wire2 + self.input_cap) + g1 + y1
        # n3: input g4-, output of g3, lead resistor to C3
        matrix[:, 2, 0] = -g3
        matrix[:, 2, 2] = s * (wire3 + self.input_cap) + y3 + lead
        matrix[:, 2, 3] = -lead
        # C3 behind its resistor
        matrix[:, 3, 2] = -lead
        matrix[:, 3, 3] = s * self.c3 + lead

        injected = np.zeros((len(freq), 4, 1), dtype=complex)
        injected[:, 0, 0] = -1.0
        voltages = np.linalg.solve(matrix, injected)[:, :, 0]
        return self._transconductance(self.gm_extra, freq) * (voltages[:, 0] - voltages[:, 1])

    def fit(self, freq=GRID):
        try:
            return fit_bp3(freq, self.response(freq))
        except FitError as error:
            raise BudgetError(f"the nodal model's response does not fit: {error}") from None


def sensitivities(model, step=STEP, freq=GRID):
    """Relative sensitivity of the fitted f0 and Q to every component, by central differences."""
    span = 2 * math.log(1 + step)
    f0 = {}
    q = {}
    for name in SOURCES:
        up = model.scaled(name, 1 + step).fit(freq)
        down = model.scaled(name, 1 / (1 + step)).fit(freq)
        f0[name] = math.log(up.f0 / down.f0) / span
        q[name] = math.log(up.q / down.q) / span
    return f0, q
