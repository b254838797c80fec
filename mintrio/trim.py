import math
from dataclasses import dataclass

from .fit import FitError

# Tail current is about 60 uA x (1 + code/21), and gm goes roughly as its power 0.5 to 1
TAIL_CODE = 21
EXPONENT_GUESS = 0.75   # first step only


class TrimError(RuntimeError):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    result: object
    runs: dict          # code -> result of every evaluated code
    at_end: bool
    rising: bool = True # False when f0 fell between two evaluated codes, or a code gave no fit
    unfit: tuple = ()   # codes whose response the third-order fit could not take


def _position(code):
    return math.log(1 + code / TAIL_CODE)


def _code(position):
    return round(TAIL_CODE * (math.exp(position) - 1))


def search(evaluate, target=10e6, nominal=21, low=0, high=63, max_runs=8):
    """Code whose f0 is nearest TARGET in ratio, with both codes around the crossing evaluated."""
    if not low <= nominal <= high:
        raise TrimError(f"nominal code {nominal} is outside {low} to {high}")
    goal = math.log(target)
    runs = {}
    unfit = set()

    def level(code):
        return math.log(runs[code].f0)

    def distance(code):
        return abs(level(code) - goal)

    def run(code):
        # A response that is no longer a band-pass (at an end code of a broken corner, say) is
        # recorded and left out, so that the search still reports its best fitted code.
        try:
            runs[code] = evaluate(code)
        except FitError:
            unfit.add(code)
            return
        f0 = runs[code].f0
        if not (math.isfinite(f0) and f0 > 0):
            raise TrimError(f"code {code} gave f0 {f0}")

    def tried():
        return len(runs) + len(unfit)

    code = nominal
    while True:
        if tried() >= max_runs:
            raise TrimError(f"no code found for {target:.4g} Hz in {max_runs} runs (codes {sorted(runs)})")
        run(code)
        if not runs:
            raise TrimError(f"the response at code {code} cannot be fitted")
        codes = sorted(runs)

        # A falling f0, or a code that gave no fit, leaves no crossing to rely on. The rest of the
        # runs narrow the gaps on either side of the nearest code, halving the wider one each time,
        # and the nearest code is reported.
        if unfit or any(runs[upper].f0 <= runs[lower].f0 for lower, upper in zip(codes, codes[1:])):
            while tried() < max_runs:
                codes = sorted(set(runs) | unfit)
                nearest = min(runs, key=distance)
                index = codes.index(nearest)
                gaps = []
                if index > 0 and nearest - codes[index - 1] > 1:
                    gaps.append((nearest - codes[index - 1], (nearest + codes[index - 1]) // 2))
                if index + 1 < len(codes) and codes[index + 1] - nearest > 1:
                    gaps.append((codes[index + 1] - nearest, (nearest + codes[index + 1] + 1) // 2))
                if not gaps:
                    break
                run(max(gaps)[1])
            nearest = min(runs, key=distance)
            return TrimResult(nearest, runs[nearest], runs, at_end=False, rising=False,
                              unfit=tuple(sorted(unfit)))
        below = [c for c in codes if level(c) <= goal]
        above = [c for c in codes if level(c) > goal]

        # Target beyond an end of the range
        if above and above[0] == low:
            return TrimResult(low, runs[low], runs, at_end=True)
        if below and below[-1] == high:
            return TrimResult(high, runs[high], runs, at_end=level(high) < goal)

        # Crossing between neighbours
        if below and above and above[0] - below[-1] == 1:
            under, over = below[-1], above[0]
            code = under if goal - level(under) <= level(over) - goal else over
            return TrimResult(code, runs[code], runs, at_end=False)

        # Next code by regula falsi inside the bracket, or by secant outside it
        if below and above:
            pair = [below[-1], above[0]]
        else:
            pair = below[-2:] if below else above[:2]
        first = pair[0]
        slope = EXPONENT_GUESS
        if len(pair) == 2:
            slope = (level(pair[1]) - level(first)) / (_position(pair[1]) - _position(first))
        guess = _position(first) + (goal - level(first)) / slope

        # Clamp to unevaluated codes, which lie strictly inside the bracket
        lowest = below[-1] + 1 if below else low
        highest = above[0] - 1 if above else high
        guess = min(max(guess, _position(lowest)), _position(highest))
        code = min(max(_code(guess), lowest), highest)
