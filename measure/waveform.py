"""Time- and loop-domain figures: THD, overshoot, settling and phase margin."""

import numpy as np

from .response import MeasureError


def _check_trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 16:
        raise MeasureError("trace needs matching time and value arrays of 16 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("trace holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("trace time must rise")
    return t, y


def thd_db(t, y, tone_hz, periods, harmonics=9, samples_per_period=256):
    """THD in dB of the last whole periods of a tone, by FFT of a uniform resampling, and the tone's peak amplitude."""
    t, y = _check_trace(t, y)
    if tone_hz <= 0 or periods < 1:
        raise MeasureError("THD needs a positive tone and at least one period")
    span = periods / tone_hz
    if t[-1] - t[0] < span:
        raise MeasureError("trace is shorter than the periods asked for")
    count = int(periods * samples_per_period)
    grid = t[-1] - span + np.arange(count) * (span / count)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, y))) / count
    bins = [periods * k for k in range(1, harmonics + 2)]
    if bins[-1] >= spectrum.size:
        raise MeasureError("too few samples for the harmonics asked for")
    fundamental = spectrum[bins[0]]
    if fundamental <= 0:
        raise MeasureError("no tone in the trace")
    distortion = np.sqrt(np.sum(spectrum[bins[1:]] ** 2))
    return float(20.0 * np.log10(max(distortion, 1e-30) / fundamental)), float(2.0 * fundamental)


def step_levels(t, y, t_step, t_end=None):
    """Level before the step (mean of its last 10%) and after it (mean of the last 10%)."""
    t, y = _check_trace(t, y)
    t_end = t[-1] if t_end is None else t_end
    before = (t < t_step) & (t >= t[0] + 0.9 * (t_step - t[0]))
    after = (t <= t_end) & (t >= t_step + 0.9 * (t_end - t_step))
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasureError("too few points to find the step levels")
    return float(np.mean(y[before])), float(np.mean(y[after]))


def overshoot_pct(t, y, t_step, t_end=None):
    """Overshoot of a step response past its final level, in percent of the step."""
    t, y = _check_trace(t, y)
    start, final = step_levels(t, y, t_step, t_end)
    height = final - start
    if abs(height) < 1e-9:
        raise MeasureError("the trace holds no step")
    t_end = t[-1] if t_end is None else t_end
    window = (t >= t_step) & (t <= t_end)
    excursion = (y[window] - final) / height
    return float(max(0.0, 100.0 * np.max(excursion)))


def settle_time(t, y, t_ref, tolerance=0.02, final=None):
    """Time from t_ref until y stays within tolerance of its final value, never below 0."""
    t, y = _check_trace(t, y)
    final = y[-1] if final is None else final
    if final == 0:
        raise MeasureError("final value is zero, so a relative band is undefined")
    outside = np.nonzero(np.abs(y - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError("the trace never settles")
    return float(max(0.0, t[last + 1] - t_ref))


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T (negative feedback: 1 + T)."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop_gain.shape or freq.size < 8:
        raise MeasureError("loop gain needs matching arrays of 8 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))) or np.any(np.diff(freq) <= 0):
        raise MeasureError("garbled loop-gain sweep")
    mag = np.abs(loop_gain)
    if mag[0] <= 1.0:
        raise MeasureError("loop gain is below unity at the start of the sweep")
    below = np.nonzero(mag < 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to unity")
    k = below[0]
    lf = np.log(freq[k - 1 : k + 1])
    lm = np.log(mag[k - 1 : k + 1])
    t = -lm[0] / (lm[1] - lm[0])
    f_unity = float(np.exp(lf[0] + t * (lf[1] - lf[0])))
    phase = np.unwrap(np.angle(loop_gain))
    phase_unity = phase[k - 1] + t * (phase[k] - phase[k - 1])
    # Negative feedback: T starts near 0 deg, so the margin is 180 deg plus its phase.
    phase_unity -= 2.0 * np.pi * np.round(phase[0] / (2.0 * np.pi))
    return float(180.0 + np.degrees(phase_unity)), f_unity
