"""Biquad response figures: pole frequency, Q, shape error and all-pass flatness."""

import numpy as np

MODES = ("lp", "hp", "bp", "bs", "ap")
SHAPE_POINTS = (0.2, 0.5, 2.0, 5.0)
Q_TARGET = 2.0


class MeasureError(ValueError):
    """A response that cannot give the asked figure."""


def check_response(freq, h):
    """Return frequency and complex response as arrays, refusing garbled sweeps."""
    try:
        freq = np.asarray(freq)
        h = np.asarray(h)
        if freq.dtype.kind not in "iuf" or h.dtype.kind not in "iufc":
            raise ValueError
        freq = freq.astype(float)
        h = h.astype(complex)
    except (TypeError, ValueError):
        raise MeasureError("sweep holds a non-numeric value") from None
    if freq.ndim != 1 or freq.shape != h.shape or freq.size < 8:
        raise MeasureError("sweep needs matching frequency and response arrays of 8 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise MeasureError("sweep holds a non-finite value")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("sweep frequencies must be positive and rising")
    return freq, h


def ideal(mode, freq, f0, q=Q_TARGET):
    """Ideal unity-gain biquad of one mode."""
    s = 1j * np.asarray(freq, dtype=float) / f0
    den = s * s + s / q + 1.0
    numerators = {
        "lp": np.ones_like(s),
        "hp": s * s,
        "bp": s / q,
        "bs": s * s + 1.0,
        "ap": s * s - s / q + 1.0,
    }
    if mode not in numerators:
        raise MeasureError(f"unknown mode {mode!r}")
    return numerators[mode] / den


def _lowpass_log_mag(freq, params):
    """Log magnitude of a gain-scaled low-pass with one excess roll-off term.

    params are (log f0, log q, log gain, a), where a = (f0/fp)^2 of a real pole fp
    beyond the biquad: the buffer and the conveyor poles droop the magnitude that way.
    """
    x = freq / np.exp(params[0])
    q = np.exp(params[1])
    den = ((1.0 - x * x) ** 2 + (x / q) ** 2) * (1.0 + params[3] * x * x)
    return params[2] - 0.5 * np.log(den)


def _fit_window(freq, mag, f0, q, gain, iterations=100):
    """Levenberg-Marquardt on log magnitude."""
    p = np.array([np.log(f0), np.log(q), np.log(gain), 0.0])
    lam = 1e-3
    target = np.log(mag)
    r = _lowpass_log_mag(freq, p) - target
    cost = float(r @ r)
    for _ in range(iterations):
        jac = np.empty((freq.size, p.size))
        for k in range(p.size):
            dp = np.zeros(p.size)
            dp[k] = 1e-7
            jac[:, k] = (_lowpass_log_mag(freq, p + dp) - target - r) / 1e-7
        a = jac.T @ jac
        step = -np.linalg.solve(a + lam * np.diag(np.diag(a)), jac.T @ r)
        trial = p + step
        r_trial = _lowpass_log_mag(freq, trial) - target
        cost_trial = float(r_trial @ r_trial)
        if cost_trial < cost:
            p, r, cost = trial, r_trial, cost_trial
            lam = max(lam / 10.0, 1e-12)
            if np.max(np.abs(step)) < 1e-11:
                break
        else:
            lam *= 10.0
            if lam > 1e12:
                break
    return float(np.exp(p[0])), float(np.exp(p[1])), float(np.exp(p[2]))


def fit_lowpass(freq, h, low=0.3, high=3.0):
    """Pole frequency, Q and gain from a least-squares fit of the low-pass magnitude.

    The fit window is 0.3 to 3 times the pole frequency, found again after each fit.
    Phase is not used, because the buffer and the conveyor poles bias it. One
    excess roll-off term is fitted along with f0, Q and gain, because those poles
    also droop the magnitude near 3 f0 and would pull a three-term fit low.
    """
    freq, h = check_response(freq, h)
    mag = np.abs(h)
    if np.any(mag <= 0):
        raise MeasureError("zero magnitude in a low-pass sweep")
    gain = float(np.median(mag[: max(3, freq.size // 20)]))
    peak = int(np.argmax(mag))
    f0 = float(freq[peak]) if mag[peak] > 1.05 * gain else float(freq[np.argmin(np.abs(mag - gain / np.sqrt(2)))])
    q = max(float(mag[peak] / gain), 0.5)
    for _ in range(8):
        window = (freq >= low * f0) & (freq <= high * f0)
        if np.count_nonzero(window) < 8:
            raise MeasureError("fewer than 8 points between 0.3 and 3 f0")
        f_new, q, gain = _fit_window(freq[window], mag[window], f0, q, gain)
        converged = abs(f_new / f0 - 1.0) < 1e-7
        f0 = float(f_new)
        if converged:
            break
    if not (freq[0] < low * f0 and freq[-1] > high * f0):
        raise MeasureError("sweep does not span 0.3 to 3 f0")
    return f0, float(q), float(gain)


def _lagrange(xs, ys, x):
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        term = yi
        for j, xj in enumerate(xs):
            if j != i:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


def _four_nodes(size, k):
    """Indices of four neighbouring samples around the interval k..k+1."""
    first = min(max(k - 1, 0), size - 4)
    return slice(first, first + 4)


def _crossing(freq, db, level, start, step):
    """Where db falls through level, walking from start; cubic in log frequency."""
    lf = np.log(freq)
    k = start
    while 0 <= k + step < freq.size:
        a, b = db[k], db[k + step]
        if a >= level > b:
            lo, hi = sorted((k, k + step))
            nodes = _four_nodes(freq.size, lo)
            x_lo, x_hi = lf[lo], lf[hi]
            for _ in range(60):
                mid = 0.5 * (x_lo + x_hi)
                above = _lagrange(lf[nodes], db[nodes], mid) >= level
                if above == (step > 0):
                    x_lo = mid
                else:
                    x_hi = mid
            return float(np.exp(0.5 * (x_lo + x_hi)))
        k += step
    raise MeasureError("band-pass response never falls 3 dB on one side")


def bandpass_q(freq, h):
    """Band-pass Q as sqrt(f_lo * f_hi) / (f_hi - f_lo) from the -3 dB points."""
    freq, h = check_response(freq, h)
    db = 20.0 * np.log10(np.abs(h))
    peak = int(np.argmax(db))
    if peak == 0 or peak == freq.size - 1:
        raise MeasureError("band-pass peak lies at the edge of the sweep")
    # Refine the peak between samples, because a sharp peak falls between them.
    lf = np.log(freq[peak - 1 : peak + 2])
    curve = np.polyfit(lf - lf[1], db[peak - 1 : peak + 2], 2)
    top = db[peak] if curve[0] >= 0 else np.polyval(curve, -curve[1] / (2.0 * curve[0]))
    level = max(db[peak], top) - 10.0 * np.log10(2.0)
    f_lo = _crossing(freq, db, level, peak, -1)
    f_hi = _crossing(freq, db, level, peak, +1)
    return float(np.sqrt(f_lo * f_hi) / (f_hi - f_lo)), f_lo, f_hi


def interp_complex(freq, h, at):
    """Complex response at the given frequencies, cubic in log frequency."""
    freq, h = check_response(freq, h)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < freq[0]) or np.any(at > freq[-1]):
        raise MeasureError("asked frequency lies outside the sweep")
    lf = np.log(freq)
    log_mag = np.log(np.abs(h))
    phase = np.unwrap(np.angle(h))
    out = np.empty(at.size, dtype=complex)
    for n, x in enumerate(np.log(at)):
        k = int(np.clip(np.searchsorted(lf, x) - 1, 0, freq.size - 2))
        nodes = _four_nodes(freq.size, k)
        out[n] = np.exp(_lagrange(lf[nodes], log_mag[nodes], x) + 1j * _lagrange(lf[nodes], phase[nodes], x))
    return out


def shape_error_db(mode, freq, h, f0, q=Q_TARGET, notch_db=20.0):
    """Worst gain error in dB against the ideal biquad at 0.2, 0.5, 2 and 5 times f0.

    All-pass also scores its inversion as |(1 - H)/2| at f0. Band-stop must show a
    notch at least notch_db below its passband within 5% of f0; a shallower notch
    scores notch_db itself, so that a band-stop without its notch always fails.
    """
    freq, h = check_response(freq, h)
    points = np.array(SHAPE_POINTS) * f0
    measured = np.abs(interp_complex(freq, h, points))
    reference = np.ones_like(points) if mode == "ap" else np.abs(ideal(mode, points, f0, q))
    errors = list(np.abs(20.0 * np.log10(measured / reference)))
    if mode == "ap":
        at_f0 = interp_complex(freq, h, [f0])[0]
        errors.append(abs(20.0 * np.log10(max(abs((1.0 - at_f0) / 2.0), 1e-12))))
    if mode == "bs":
        near = (freq >= 0.95 * f0) & (freq <= 1.05 * f0)
        if np.count_nonzero(near) < 3:
            raise MeasureError("fewer than 3 points within 5% of f0 for the notch")
        notch = 20.0 * np.log10(np.min(np.abs(h[near])))
        passband = 20.0 * np.log10(np.abs(interp_complex(freq, h, [0.2 * f0])[0]))
        if passband - notch < notch_db:
            errors.append(notch_db)
    return float(max(errors))


def allpass_flatness_db(freq, h, reference_hz=1e3, upper_hz=2e6):
    """Largest all-pass gain deviation from its value at reference_hz, up to upper_hz."""
    freq, h = check_response(freq, h)
    if freq[0] > reference_hz or freq[-1] < upper_hz:
        raise MeasureError("sweep does not span the flatness band")
    ref_db = 20.0 * np.log10(np.abs(interp_complex(freq, h, [reference_hz])[0]))
    band = (freq >= reference_hz) & (freq <= upper_hz)
    edge_db = 20.0 * np.log10(np.abs(interp_complex(freq, h, [upper_hz])[0]))
    inside = np.abs(20.0 * np.log10(np.abs(h[band])) - ref_db)
    return float(max(np.max(inside), abs(edge_db - ref_db)))
