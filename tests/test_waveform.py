"""Tests of THD, overshoot, settling and phase margin on signals with known answers."""

import numpy as np
import pytest

from measure.response import MeasureError
from measure.waveform import overshoot_pct, phase_margin, settle_time, thd_db

TONE = 100e3
T = np.linspace(0.0, 60e-6, 24001)


@pytest.mark.parametrize("third", [0.01, 0.02, 0.001])
def test_thd_of_known_third_harmonic(third):
    print(f"a tone with a {third:.1%} third harmonic")
    y = 1.0 + 0.2 * np.sin(2 * np.pi * TONE * T) + 0.2 * third * np.sin(2 * np.pi * 3 * TONE * T)
    thd, amplitude = thd_db(T, y, TONE, periods=4)
    assert thd == pytest.approx(20 * np.log10(third), abs=0.05)
    assert amplitude == pytest.approx(0.2, rel=1e-3)


def test_thd_of_pure_tone_is_very_low():
    print("a pure tone")
    y = 0.2 * np.sin(2 * np.pi * TONE * T)
    assert thd_db(T, y, TONE, periods=4)[0] < -100


def test_thd_refuses_short_or_garbled_trace():
    print("a trace shorter than the periods, and one with a NaN, must raise")
    y = np.sin(2 * np.pi * TONE * T)
    with pytest.raises(MeasureError):
        thd_db(T[:100], y[:100], TONE, periods=4)
    bad = y.copy()
    bad[50] = np.nan
    with pytest.raises(MeasureError):
        thd_db(T, bad, TONE, periods=4)


def second_order_step(zeta, wn, t, t0, height, start=0.0):
    tau = np.clip(t - t0, 0.0, None)
    wd = wn * np.sqrt(1 - zeta * zeta)
    phi = np.arccos(zeta)
    response = 1 - np.exp(-zeta * wn * tau) * np.sin(wd * tau + phi) / np.sqrt(1 - zeta * zeta)
    return start + height * np.where(t >= t0, response, 0.0)


@pytest.mark.parametrize("zeta", [0.3, 0.6])
@pytest.mark.parametrize("height", [0.02, -0.02])
def test_overshoot_of_second_order_step(zeta, height):
    print(f"step of {height} V with damping {zeta}")
    t = np.linspace(0, 2e-6, 20001)
    y = second_order_step(zeta, 2 * np.pi * 20e6, t, 0.5e-6, height, start=1.0)
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta * zeta))
    assert overshoot_pct(t, y, 0.5e-6) == pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_overshoot_of_successive_steps_in_their_windows(first, second):
    print(f"a rising step with damping {first}, then a falling one with damping {second}, 0.3 us apart")
    t = np.linspace(0, 1.0e-6, 20001)
    wn = 2 * np.pi * 40e6
    y = second_order_step(first, wn, t, 0.3e-6, 0.02, start=1.0) + second_order_step(second, wn, t, 0.6e-6, -0.02)
    for zeta, start, end in ((first, 0.3e-6, 0.6e-6), (second, 0.6e-6, 0.9e-6)):
        expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta * zeta))
        assert overshoot_pct(t, y, start, end) == pytest.approx(expected, rel=1e-2)


def test_overshoot_is_zero_for_a_first_order_step():
    print("a first-order step has no overshoot")
    t = np.linspace(0, 2e-6, 2001)
    y = 1.0 + 0.02 * np.where(t > 0.5e-6, 1 - np.exp(-(t - 0.5e-6) / 20e-9), 0)
    assert overshoot_pct(t, y, 0.5e-6) == pytest.approx(0.0, abs=1e-6)


def test_overshoot_refuses_flat_trace():
    print("a flat trace holds no step")
    t = np.linspace(0, 2e-6, 2001)
    with pytest.raises(MeasureError):
        overshoot_pct(t, np.ones_like(t), 0.5e-6)


def test_settle_time_of_exponential():
    print("an exponential settles to 2% in tau ln 50")
    t = np.linspace(0, 100e-6, 100001)
    y = 10e-6 * (1 - np.exp(-t / 5e-6))
    assert settle_time(t, y, 0.0, final=10e-6) == pytest.approx(5e-6 * np.log(50), rel=1e-3)
    assert settle_time(t, y, 10e-6, final=10e-6) == pytest.approx(5e-6 * np.log(50) - 10e-6, rel=1e-3)


def test_settle_time_is_clamped_at_zero():
    print("a reference that settles before the ramp ends gives 0")
    t = np.linspace(0, 2e-3, 20001)
    y = 10e-6 * (1 - np.exp(-t / 5e-6))
    assert settle_time(t, y, 1e-3, final=10e-6) == 0.0


def test_settle_time_refuses_trace_that_never_settles():
    print("a ramp that is still moving at the end must raise")
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        settle_time(t, t * 1e3, 0.0, final=2.0)


def two_pole_loop(freq, a0, p1, p2):
    return a0 / ((1 + 1j * freq / p1) * (1 + 1j * freq / p2))


@pytest.mark.parametrize("p2", [20e6, 60e6])
def test_phase_margin_of_two_pole_loop(p2):
    print(f"two-pole loop, second pole at {p2:.3g} Hz")
    freq = np.logspace(2, 10, 2001)
    loop = two_pole_loop(freq, 1e4, 1e3, p2)
    pm, f_unity = phase_margin(freq, loop)
    expected = 180 - np.degrees(np.arctan(f_unity / 1e3) + np.arctan(f_unity / p2))
    assert abs(two_pole_loop(np.array([f_unity]), 1e4, 1e3, p2)[0]) == pytest.approx(1.0, rel=1e-2)
    assert pm == pytest.approx(expected, abs=0.2)


def test_phase_margin_order_of_poles():
    print("a closer second pole gives the smaller margin")
    freq = np.logspace(2, 10, 2001)
    near = phase_margin(freq, two_pole_loop(freq, 1e4, 1e3, 5e6))[0]
    far = phase_margin(freq, two_pole_loop(freq, 1e4, 1e3, 50e6))[0]
    assert near < far - 20


def test_phase_margin_refuses_loop_below_unity():
    print("a loop gain that starts below unity must raise")
    freq = np.logspace(2, 10, 201)
    with pytest.raises(MeasureError):
        phase_margin(freq, two_pole_loop(freq, 0.5, 1e3, 1e6))
