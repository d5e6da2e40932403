"""Tests of the production trim on synthetic parts with known codes."""

import math

import numpy as np
import pytest

from measure.response import MeasureError, bandpass_q, fit_lowpass, ideal
from trim.procedure import TrimResult, check_trimmed
from trim.search import CodeLawError, TrimError, TrimRangeError, trim_bandwidth, trim_f0, trim_q

FREQ = np.logspace(4, np.log10(2e7), 300)


def resistance(code):
    return 0.75 + 0.5 * code / 31


def part_f0(spread):
    """An untrimmed part: RC at spread times nominal, R2 and R3 trimmed together."""
    return lambda code: 1e6 / (spread * resistance(code))


@pytest.mark.parametrize("spread", [0.83, 0.95, 1.0, 1.1, 1.21])
def test_f0_code_is_the_nearest(spread):
    print(f"RC spread {spread}")
    code, f0, _ = trim_f0(part_f0(spread))
    expected = min(range(32), key=lambda c: abs(math.log(part_f0(spread)(c) / 1e6)))
    assert code == expected
    assert abs(f0 / 1e6 - 1) < 0.012


def test_f0_trim_from_swept_responses():
    print("trim through the low-pass fit of synthetic sweeps with a 30 MHz pole")
    law = part_f0(1.07)

    def measure(code):
        h = ideal("lp", FREQ, law(code), 2.0) / (1 + 1j * FREQ / 30e6)
        return fit_lowpass(FREQ, h)[0]

    code, f0, _ = trim_f0(measure)
    assert code == min(range(32), key=lambda c: abs(math.log(law(c) / 1e6)))


def test_q_code_from_bandpass_width():
    print("Q trim: R1 code law with Q at 2.3 at code 15 before trim")

    def measure(code):
        q = 2.3 * resistance(code) / resistance(15)
        return bandpass_q(FREQ, ideal("bp", FREQ, 1e6, q))[0]

    code, q, _ = trim_q(measure)
    assert code == min(range(32), key=lambda c: abs(math.log(2.3 * resistance(c) / resistance(15) / 2.0)))
    assert q == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("spread, end", [(0.6, "code 31"), (1.6, "code 0")])
def test_f0_out_of_range_fails(spread, end):
    print(f"RC spread {spread} lies beyond {end}")
    with pytest.raises(TrimRangeError, match=f"beyond {end} "):
        trim_f0(part_f0(spread))


def reversed_bits(code):
    return int(f"{code:05b}"[::-1], 2)


@pytest.mark.parametrize("spread", [0.9, 1.0, 1.1])
def test_swapped_code_order_fails(spread):
    print(f"bank wired with its bits in reverse order, spread {spread}")
    law = part_f0(spread)
    with pytest.raises(CodeLawError):
        trim_f0(lambda code: law(reversed_bits(code)))


def test_inverted_code_law_fails():
    print("a bank whose resistance falls as the code rises")
    law = part_f0(1.0)
    with pytest.raises(CodeLawError):
        trim_f0(lambda code: law(31 - code))


def swapped_top_bits(code):
    return (code & 0b00111) | ((code & 0b01000) << 1) | ((code & 0b10000) >> 1)


def test_every_visited_code_is_checked():
    print("bank with its two top bits swapped: in order around the chosen code, not over the search")
    law = part_f0(1.15)
    wired = lambda code: law(swapped_top_bits(code))  # noqa: E731
    assert wired(6) > wired(7) > 1e6 > wired(8)
    with pytest.raises(CodeLawError, match="from code 8 .* to code 16 "):
        trim_f0(wired)


def test_flat_code_law_fails():
    print("a bank that does not reach the figure, as with the F and Q pins swapped")
    with pytest.raises(CodeLawError, match="does not fall"):
        trim_f0(lambda code: 1.0e6 * (1 + 1e-6 * code))


def bracket_law(low_error, high_error):
    """A falling law whose codes 12 and 13 lie the given fractions above and below 1.0."""
    step = {12: 1 + low_error, 13: 1 - high_error}
    return lambda code: step.get(code, (1 + low_error) * 0.985 ** (code - 12))


@pytest.mark.parametrize("low_error, high_error, expected", [(0.004, 0.011, 12), (0.011, 0.004, 13)])
def test_nearer_code_wins_in_both_orders(low_error, high_error, expected):
    print(f"code 12 {low_error:+.3f}, code 13 {-high_error:+.3f}: code {expected} is the nearer")
    law = bracket_law(low_error, high_error)
    assert trim_f0(lambda code: 1e6 * law(code))[0] == expected
    assert trim_bandwidth(lambda code: 5e5 * law(code), 5e5)[0] == expected
    assert trim_q(lambda code: 2.0 / law(code))[0] == expected


def test_q_code_from_bandwidth():
    print("Q trim on the band-pass bandwidth, target f0/2, R1 spread 0.9")

    def measure(code):
        q = 2.0 * 0.9 * resistance(code)
        _, f_lo, f_hi = bandpass_q(FREQ, ideal("bp", FREQ, 1e6, q) / (1 + 1j * FREQ / 30e6))
        return f_hi - f_lo

    code, width, _ = trim_bandwidth(measure, 0.5e6)
    assert code == min(range(32), key=lambda c: abs(math.log(0.9 * resistance(c))))
    assert width == pytest.approx(0.5e6, rel=0.01)


def trimmed(f0, q):
    return TrimResult(fcode=14, qcode=15, f0_start=f0, bandwidth_target=f0 / 2, f0=f0, q=q, bandwidth=f0 / q, sweeps=12)


@pytest.mark.parametrize("f0, q", [(1.021e6, 2.0), (0.979e6, 2.0), (1.0e6, 2.21), (1.0e6, 1.79)])
def test_trimmed_outside_limits_fails(f0, q):
    print(f"trimmed f0 {f0 / 1e3:g} kHz, Q {q}")
    with pytest.raises(TrimRangeError, match="trimmed"):
        check_trimmed(trimmed(f0, q))


@pytest.mark.parametrize("f0, q", [(1.019e6, 1.81), (0.981e6, 2.19)])
def test_trimmed_inside_limits_passes(f0, q):
    print(f"trimmed f0 {f0 / 1e3:g} kHz, Q {q}")
    check_trimmed(trimmed(f0, q))


def test_garbled_sweep_fails():
    print("a sweep with a NaN must stop the trim")

    def measure(code):
        h = ideal("lp", FREQ, part_f0(1.0)(code), 2.0)
        h[40] = np.nan
        return fit_lowpass(FREQ, h)[0]

    with pytest.raises(MeasureError):
        trim_f0(measure)


def test_non_finite_figure_fails():
    print("a measurement that returns NaN")
    with pytest.raises(TrimError):
        trim_f0(lambda code: float("nan"))


def test_identical_subcircuit_copies_are_kept_once(tmp_path):
    print("a netlist that repeats a subcircuit word for word keeps one copy")
    from trim.macro import single_definitions
    cell = ".subckt tgate A B EN\nXMN A EN B sg13_hv_nmos w=1u l=0.45u\n.ends tgate\n"
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n" + cell + ".subckt bank T B\nX1 T B EN tgate\n.ends bank\n" + cell)
    text = single_definitions(netlist, tmp_path).read_text()
    assert text.count(".subckt tgate") == 1
    assert ".subckt bank" in text


def test_different_subcircuit_copies_stop_the_run(tmp_path):
    print("two different definitions of one subcircuit must stop the run")
    from trim.engine import SimulationError
    from trim.macro import single_definitions
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt r A B\nR1 A B 1k\n.ends r\n.subckt r A B\nR1 A B 2k\n.ends r\n")
    with pytest.raises(SimulationError, match="differently"):
        single_definitions(netlist, tmp_path)
