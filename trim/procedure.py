"""Production trim of one die"""

from dataclasses import dataclass

from measure.response import bandpass_q, fit_lowpass

from .search import TrimRangeError, trim_bandwidth, trim_f0

TRIM_SUPPLY = 3.3
TRIM_TEMP = 27.0
F_TARGET = 1.0e6
Q_TARGET = 2.0
Q_CODE_START = 15
F0_TOLERANCE = 0.02
Q_LIMITS = (1.8, 2.2)


@dataclass(frozen=True)
class TrimResult:
    fcode: int
    qcode: int
    f0_start: float
    bandwidth_target: float
    f0: float
    q: float
    bandwidth: float
    sweeps: int


def trim_die(tester, f_target=F_TARGET, q_target=Q_TARGET, report=None):
    """Set the f0 code at Q code 15, then the Q code on the band-pass bandwidth.

    The bandwidth target is f0/Q taken from the f0 measured at the chosen f0 code,
    because R1 sets the bandwidth 1/(R1 C1) alone and leaves f0 where it is.
    report, when given, is called with one line of text for every figure measured.
    """
    first_sweep = tester.sweeps
    say = report or (lambda line: None)

    # Measure f0 by the low-pass fit
    def lowpass_f0(fcode, qcode):
        value = fit_lowpass(*tester.sweep("lp", fcode, qcode))[0]
        say(f"F code {fcode:2d}, Q code {qcode:2d}: f0 {value / 1e3:.3f} kHz")
        return value

    # Trim f0 at Q code 15
    fcode, f0_start, f0_seen = trim_f0(lambda code: lowpass_f0(code, Q_CODE_START), f_target)
    bandwidth_target = f0_start / q_target
    say(f"F code {fcode} chosen: f0 {f0_start / 1e3:.3f} kHz, bandwidth target {bandwidth_target / 1e3:.3f} kHz")

    # Trim the bandwidth between the band-pass -3 dB points
    bandpass = {}

    def bandwidth(code):
        q, f_lo, f_hi = bandpass_q(*tester.sweep("bp", fcode, code))
        bandpass[code] = (q, f_hi - f_lo)
        say(f"F code {fcode}, Q code {code:2d}: bandwidth {(f_hi - f_lo) / 1e3:.3f} kHz, Q {q:.4f}")
        return f_hi - f_lo

    qcode, _, _ = trim_bandwidth(bandwidth, bandwidth_target)
    q, width = bandpass[qcode]
    say(f"Q code {qcode} chosen")

    # Read the trimmed f0, unless the Q code stayed where f0 was trimmed
    if qcode == Q_CODE_START:
        f0_trimmed = f0_seen[fcode]
    else:
        f0_trimmed = lowpass_f0(fcode, qcode)

    return TrimResult(fcode, qcode, f0_start, bandwidth_target, f0_trimmed, q, width, tester.sweeps - first_sweep)


def check_trimmed(result, f_target=F_TARGET, tolerance=F0_TOLERANCE, q_limits=Q_LIMITS):
    """Refuse a trimmed die whose f0 or Q is still outside its limits."""
    if abs(result.f0 / f_target - 1.0) > tolerance:
        raise TrimRangeError(
            f"trimmed f0 {result.f0 / 1e3:.3f} kHz lies outside {f_target / 1e3:g} kHz +- {100 * tolerance:g} %"
        )
    if not q_limits[0] <= result.q <= q_limits[1]:
        raise TrimRangeError(f"trimmed Q {result.q:.4f} lies outside {q_limits[0]:g} to {q_limits[1]:g}")
