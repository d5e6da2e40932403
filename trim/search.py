"""Successive-approximation trim of the f0 and Q codes."""

import math

CODE_BITS = 5
CODE_MAX = (1 << CODE_BITS) - 1


class TrimError(RuntimeError):
    """The part cannot be trimmed: out of range, or its response is not monotonic in the code."""


def _search(measure, target, falling):
    """Largest code whose figure stays on the start side of target, then the nearer of it and the next.

    measure(code) gives the figure; falling says that the figure falls as the code rises.
    """
    seen = {}

    def figure(code):
        if code not in seen:
            value = float(measure(code))
            if not math.isfinite(value) or value <= 0:
                raise TrimError(f"code {code} gave no usable figure ({value})")
            seen[code] = value
        return seen[code]

    def before_target(value):
        return value >= target if falling else value <= target

    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if before_target(figure(trial)):
            code = trial

    # Check the bracket, which also catches a code law that runs the wrong way.
    low = figure(code)
    if not before_target(low):
        raise TrimError(f"target {target:g} lies beyond code 0 ({low:g})")
    if code == CODE_MAX:
        raise TrimError(f"target {target:g} lies beyond code {CODE_MAX} ({low:g})")
    high = figure(code + 1)
    if before_target(high):
        raise TrimError(f"codes {code} and {code + 1} do not bracket {target:g}: the code law is not monotonic")
    if code > 0:
        below = figure(code - 1)
        if (below < low) if falling else (below > low):
            raise TrimError(f"code {code - 1} lies on the wrong side of code {code}: the code law is not monotonic")
    best = min((code, code + 1), key=lambda c: abs(math.log(figure(c) / target)))
    return best, figure(best), dict(seen)


def trim_f0(measure_f0, target_hz=1.0e6):
    """f0 code: the pole frequency falls as the code adds resistance to R2 and R3."""
    return _search(measure_f0, target_hz, falling=True)


def trim_q(measure_q, target=2.0):
    """Q code, after the f0 code is set: Q rises as the code adds resistance to R1."""
    return _search(measure_q, target, falling=False)
