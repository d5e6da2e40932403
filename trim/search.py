"""Successive-approximation trim of the f0 and Q codes."""

import math

CODE_BITS = 5
CODE_MAX = (1 << CODE_BITS) - 1

# A bank step is about 1.6 % of nominal. A code law that moves its figure by less than
# this fraction per code is taken as a bank that is not wired to the figure at all.
MIN_STEP = 0.002


class TrimError(RuntimeError):
    """The part cannot be trimmed."""


class TrimRangeError(TrimError):
    """The target lies beyond one end of the bank."""


class CodeLawError(TrimError):
    """The figure does not move monotonically with the code (swapped codes or bit order)."""


def check_code_law(seen, falling, label="figure", min_step=MIN_STEP):
    """Refuse figures that do not move the expected way between every pair of visited codes."""
    codes = sorted(seen)
    for lower, upper in zip(codes, codes[1:]):
        move = math.log(seen[upper] / seen[lower])
        if falling:
            move = -move
        if move < min_step * (upper - lower):
            direction = "fall" if falling else "rise"
            raise CodeLawError(
                f"{label} does not {direction} from code {lower} ({seen[lower]:g}) to code {upper} "
                f"({seen[upper]:g}): the code law is not monotonic"
            )


def _search(measure, target, falling, label="figure"):
    """Largest code whose figure stays on the start side of target, then the nearer of it and the next.

    measure(code) gives the figure; falling says that the figure falls as the code rises.
    Returns the code, its figure and every figure measured, by code.
    """
    seen = {}

    def figure(code):
        if code not in seen:
            value = float(measure(code))
            if not math.isfinite(value) or value <= 0:
                raise TrimError(f"code {code} gave no usable {label} ({value})")
            seen[code] = value
        return seen[code]

    def before_target(value):
        return value >= target if falling else value <= target

    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if before_target(figure(trial)):
            code = trial

    # Measure both neighbours, then check the law over every code visited
    for neighbour in (code - 1, code, code + 1):
        if 0 <= neighbour <= CODE_MAX:
            figure(neighbour)
    check_code_law(seen, falling, label)

    # Check the bracket
    low = figure(code)
    if not before_target(low):
        raise TrimRangeError(f"{label} target {target:g} lies beyond code 0 ({low:g})")
    if code == CODE_MAX:
        raise TrimRangeError(f"{label} target {target:g} lies beyond code {CODE_MAX} ({low:g})")
    high = figure(code + 1)
    if before_target(high):
        raise CodeLawError(
            f"codes {code} and {code + 1} do not bracket the {label} target {target:g}: the code law is not monotonic"
        )

    best = min((code, code + 1), key=lambda c: abs(math.log(figure(c) / target)))
    return best, figure(best), dict(seen)


def trim_f0(measure_f0, target_hz=1.0e6):
    """f0 code: the pole frequency falls as the code adds resistance to R2 and R3."""
    return _search(measure_f0, target_hz, falling=True, label="f0")


def trim_bandwidth(measure_bandwidth, target_hz):
    """Q code, after the f0 code is set: the bandwidth 1/(R1 C1) falls as the code adds resistance to R1."""
    return _search(measure_bandwidth, target_hz, falling=True, label="bandwidth")


def trim_q(measure_q, target=2.0):
    """Q code from the band-pass Q itself: Q rises as the code adds resistance to R1."""
    return _search(measure_q, target, falling=False, label="Q")
