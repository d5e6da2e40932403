"""Tests of the biquad response measurements on responses with known answers."""

import numpy as np
import pytest

from measure.response import (
    MeasureError,
    allpass_flatness_db,
    bandpass_q,
    check_response,
    fit_lowpass,
    ideal,
    shape_error_db,
)

FREQ = np.logspace(3, np.log10(2e7), 400)


def lowpass(f0, q, gain=1.0, extra_poles=()):
    h = gain * ideal("lp", FREQ, f0, q)
    for pole in extra_poles:
        h = h / (1.0 + 1j * FREQ / pole)
    return h


@pytest.mark.parametrize("f0,q", [(1.0e6, 2.0), (0.5e6, 2.0), (2.0e6, 2.0), (1.0e6, 1.2), (0.8e6, 3.1)])
def test_fit_finds_pole_and_q(f0, q):
    print(f"fit of an ideal low-pass at {f0:.3g} Hz, Q = {q}")
    f_fit, q_fit, gain = fit_lowpass(FREQ, lowpass(f0, q, gain=0.97))
    assert f_fit == pytest.approx(f0, rel=1e-4)
    assert q_fit == pytest.approx(q, rel=1e-3)
    assert gain == pytest.approx(0.97, rel=1e-3)


def test_fit_ignores_30mhz_pole_and_buffer_lag():
    print("fit with a 30 MHz conveyor pole and a 20 MHz buffer pole")
    f_fit, _, _ = fit_lowpass(FREQ, lowpass(1.0e6, 2.0, extra_poles=(30e6, 20e6)))
    assert f_fit == pytest.approx(1.0e6, rel=1e-3)


def test_fit_is_magnitude_only():
    print("a pure delay moves phase only and must leave f0 alone")
    h = lowpass(1.0e6, 2.0) * np.exp(-2j * np.pi * FREQ * 20e-9)
    assert fit_lowpass(FREQ, h)[0] == pytest.approx(1.0e6, rel=1e-5)


@pytest.mark.parametrize(
    "freq,h",
    [
        (FREQ[::-1], lowpass(1e6, 2.0)),
        (FREQ, np.where(FREQ > 1e6, np.nan, lowpass(1e6, 2.0))),
        (FREQ[:-1], lowpass(1e6, 2.0)),
        (FREQ[FREQ < 1.5e6], lowpass(1e6, 2.0)[FREQ < 1.5e6]),
        (FREQ[:5], lowpass(1e6, 2.0)[:5]),
    ],
    ids=["falling", "nan", "length", "short-span", "few-points"],
)
def test_fit_refuses_garbled_sweeps(freq, h):
    print("a garbled sweep must raise")
    with pytest.raises(MeasureError):
        fit_lowpass(freq, h)


def garble_input(kind):
    """One sweep broken in one way, each a case that check_response must refuse."""
    freq, h = FREQ.copy(), lowpass(1e6, 2.0)
    if kind == "nan in h":
        h[100] = np.nan
    elif kind == "inf in freq":
        freq[100] = np.inf
    elif kind == "repeated frequency":
        freq[101] = freq[100]
    elif kind == "swapped frequencies":
        freq[[100, 101]] = freq[[101, 100]]
    elif kind == "negative frequency":
        freq[0] = -freq[0]
    elif kind == "seven points":
        freq, h = freq[:7], h[:7]
    elif kind == "cut response":
        h = h[:-1]
    elif kind == "text":
        freq = freq.astype(str)
    elif kind == "text response":
        h = h.astype(str)
    elif kind == "complex frequency":
        freq = freq + 0j
    elif kind == "missing values":
        freq = [None] * FREQ.size
    return freq, h


GARBLED = {
    "nan in h": "non-finite",
    "inf in freq": "non-finite",
    "repeated frequency": "rising",
    "swapped frequencies": "rising",
    "negative frequency": "positive",
    "seven points": "8 points",
    "cut response": "matching",
    "text": "non-numeric",
    "text response": "non-numeric",
    "complex frequency": "non-numeric",
    "missing values": "non-numeric",
}


@pytest.mark.parametrize("kind", GARBLED)
def test_check_response_refuses_garbled_input(kind):
    print(f"check_response on a sweep with {kind}")
    with pytest.raises(MeasureError, match=GARBLED[kind]):
        check_response(*garble_input(kind))


def test_check_response_keeps_good_input():
    print("check_response passes a good sweep through as float and complex arrays")
    freq, h = check_response(list(FREQ), list(lowpass(1e6, 2.0)))
    assert freq.dtype == float and h.dtype == complex
    assert np.array_equal(freq, FREQ) and np.array_equal(h, lowpass(1e6, 2.0))


@pytest.mark.parametrize("q", [2.0, 4.0, 0.9])
def test_bandpass_q_and_edges(q):
    print(f"band-pass Q of an ideal Q = {q} response")
    q_meas, f_lo, f_hi = bandpass_q(FREQ, ideal("bp", FREQ, 1e6, q))
    half = 1.0 / (2.0 * q)
    assert q_meas == pytest.approx(q, rel=2e-3)
    assert f_lo == pytest.approx(1e6 * (np.sqrt(1 + half * half) - half), rel=2e-3)
    assert f_hi == pytest.approx(1e6 * (np.sqrt(1 + half * half) + half), rel=2e-3)


def test_bandpass_refuses_a_lowpass():
    print("a low-pass has no lower -3 dB point")
    with pytest.raises(MeasureError):
        bandpass_q(FREQ, ideal("lp", FREQ, 1e6, 0.5))


@pytest.mark.parametrize("mode", ["lp", "hp", "bp", "bs", "ap"])
def test_shape_error_of_ideal_modes_is_zero(mode):
    print(f"ideal {mode} scores about 0 dB")
    assert shape_error_db(mode, FREQ, ideal(mode, FREQ, 1e6), 1e6) < 0.01


def test_shape_error_catches_wrong_mode():
    print("a high-pass scored as low-pass fails by tens of dB")
    assert shape_error_db("lp", FREQ, ideal("hp", FREQ, 1e6), 1e6) > 20.0


def test_shape_error_catches_missing_inversion():
    print("an all-pass with no inversion (H = 1) fails its check at f0")
    assert shape_error_db("ap", FREQ, np.ones_like(FREQ, dtype=complex), 1e6) > 20.0


def test_shape_error_catches_bandstop_without_notch():
    print("a band-stop that is really an all-pass fails")
    assert shape_error_db("bs", FREQ, ideal("ap", FREQ, 1e6), 1e6) >= 20.0


def test_shape_error_picks_the_worst_point_in_both_orders():
    base = ideal("lp", FREQ, 1e6)
    low_error = np.where(FREQ < 1e6, 10 ** (0.3 / 20), 10 ** (0.1 / 20)) * base
    high_error = np.where(FREQ < 1e6, 10 ** (0.1 / 20), 10 ** (0.3 / 20)) * base
    print("worst error below f0, then above f0")
    assert shape_error_db("lp", FREQ, low_error, 1e6) == pytest.approx(0.3, abs=1e-6)
    assert shape_error_db("lp", FREQ, high_error, 1e6) == pytest.approx(0.3, abs=1e-6)


def test_shape_error_uses_q_two():
    print("a Q = 4 low-pass scored against Q = 2 shows its peaking at 0.5 f0")
    err = shape_error_db("lp", FREQ, ideal("lp", FREQ, 1e6, 4.0), 1e6)
    expected = 20 * np.log10(abs(ideal("lp", [0.5e6], 1e6, 4.0)[0]) / abs(ideal("lp", [0.5e6], 1e6, 2.0)[0]))
    assert err == pytest.approx(abs(expected), rel=1e-3)


def test_allpass_flatness():
    print("an all-pass with a 20 MHz buffer pole droops by a known amount at 2 MHz")
    h = ideal("ap", FREQ, 1e6) / (1 + 1j * FREQ / 20e6)
    expected = 10 * np.log10(1 + (2e6 / 20e6) ** 2)
    assert allpass_flatness_db(FREQ, h) == pytest.approx(expected, rel=1e-2)
    assert allpass_flatness_db(FREQ, ideal("ap", FREQ, 1e6)) < 1e-6


def test_allpass_flatness_refuses_short_sweep():
    print("a sweep that stops below 2 MHz must raise")
    short = FREQ < 1.5e6
    with pytest.raises(MeasureError):
        allpass_flatness_db(FREQ[short], ideal("ap", FREQ[short], 1e6))
