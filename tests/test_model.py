"""Tests of the model's parameters and netlist."""

import cmath
import math

import pytest

from model.netlist import model_top, parameter_lines
from model.params import FIGURE, ModelError, conveyor, gamma_zero_pole

BENCH = {
    "alpha": [0.9965], "beta": [0.9963], "gamma": [1.0022], "alpha_ph_mhz": [67.6],
    "beta_ph_mhz": [67.2], "gamma_mhz": [43.6], "gamma_ph_mhz": [-56.5], "rx_ohm": [58.6],
    "rz_mohm": [7.21], "cy1_ff": [13.8], "cy2_ff": [16.7], "cz_ff": [30.7],
}


def bench_view(zero, pole):
    """The 3 dB rise and the 1 MHz equivalent pole that the dvcc bench would print."""
    gain = lambda f: (1 + 1j * f / zero) / (1 + 1j * f / pole)  # noqa: E731
    low, high = 1e6, 10 * pole
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) >= math.sqrt(2):
            high = middle
        else:
            low = middle
    return high, 1e6 / math.tan(-cmath.phase(gain(1e6)))


@pytest.mark.parametrize("zero, pole", [(39.4e6, 131e6), (20e6, 400e6), (25e6, 60e6)])
def test_gamma_zero_and_pole_recovered(zero, pole):
    print(f"gamma with a zero at {zero:g} Hz and a pole at {pole:g} Hz")
    rise, equivalent = bench_view(zero, pole)
    found_zero, found_pole = gamma_zero_pole(rise, equivalent)
    assert found_zero == pytest.approx(zero, rel=1e-3)
    assert found_pole == pytest.approx(pole, rel=1e-3)


def test_gamma_without_lead_fails():
    print("a lag where gamma should lead")
    with pytest.raises(ModelError):
        gamma_zero_pole(43.6e6, 56.5e6)


def test_alpha_and_beta_are_taken_before_rx():
    print("alpha read into 15.9 kohm behind 58.6 ohm")
    element = conveyor(BENCH)
    assert element["alpha"] == pytest.approx(0.9965 * (1 + 58.6 / 15.9e3))
    assert element["beta"] == pytest.approx(0.9963 * (1 + 58.6 / 15.9e3))
    assert element["alpha_pole"] == pytest.approx(67.6e6)
    assert element["rz"] == pytest.approx(7.21e6)
    assert element["cy2"] == pytest.approx(16.7e-15)


@pytest.mark.parametrize("missing", ["gamma_mhz", "cz_ff", "rx_ohm"])
def test_missing_figure_fails(missing):
    print(f"dvcc bench output without {missing}")
    figures = {name: value for name, value in BENCH.items() if name != missing}
    with pytest.raises(ModelError, match=missing):
        conveyor(figures)


def test_lead_in_alpha_fails():
    print("alpha with a negative equivalent pole")
    with pytest.raises(ModelError):
        conveyor(dict(BENCH, alpha_ph_mhz=[-80.0]))


def test_figure_lines():
    print("ngspice print lines")
    assert FIGURE.match("alpha = 9.96500e-01").groups() == ("alpha", "9.96500e-01")
    assert FIGURE.match("gamma_ph_mhz = -5.648e+01").group(2) == "-5.648e+01"
    assert FIGURE.match("alpha = nan") is None
    assert FIGURE.match("v(x) = 1.0") is None


TOP = """* macro
.include cells/steer.spice
.subckt gunbiq_core A B VSSA
xdvcc1 vf vs3 x1 agnd n2 ib_d1 VDD_D1 VSSA dvcc
xdvcc2 agnd n2 x2 agnd vf ib_d2 VDD_D2 VSSA dvcc
xobuf vf VOUT VOUT ib_ob VDD_OBUF VSSA opamp
.ends gunbiq_core
.subckt gunbiq A B VSSA
xcore A B VSSA gunbiq_core
.ends gunbiq
"""


def test_model_top_swaps_the_active_blocks(tmp_path):
    print("model top level from a small macro")
    source = tmp_path / "top.spice"
    source.write_text(TOP)
    lines = model_top(tmp_path, source).read_text().splitlines()
    assert any(line.startswith("xdvcc1 ") and " dvcc_beh alpha={d1_alpha} " in line for line in lines)
    assert any(line.startswith("xdvcc2 ") and " dvcc_beh alpha={d2_alpha} " in line for line in lines)
    assert "xobuf vf VOUT VOUT ib_ob VDD_OBUF VSSA obuf_beh pole={obuf_pole}" in lines
    assert ".subckt gunbiq_model A B VSSA" in lines
    assert "xcore A B VSSA gunbiq_model_core" in lines
    assert not any(line.split()[-1] in ("dvcc", "opamp") for line in lines if line.strip())


@pytest.mark.parametrize("dropped", ["xdvcc2", "xobuf"])
def test_model_top_refuses_a_missing_block(tmp_path, dropped):
    print(f"macro without {dropped}")
    source = tmp_path / "top.spice"
    source.write_text("\n".join(line for line in TOP.splitlines() if not line.startswith(dropped)))
    with pytest.raises(ModelError, match=dropped):
        model_top(tmp_path, source)


def test_parameter_lines_name_each_conveyor():
    print("parameters of two different conveyors")
    one = conveyor(BENCH)
    two = dict(one, alpha=0.5)
    lines = parameter_lines((one, two), 30e6)
    assert f".param d1_alpha={one['alpha']:.6g}" in lines
    assert ".param d2_alpha=0.5" in lines
    assert lines[-1] == ".param obuf_pole=3e+07"


CORNERS = {
    "tt": dict(conveyor(BENCH), obuf_pole=30e6),
    "ss_cold": dict(conveyor(dict(BENCH, alpha_ph_mhz=[55.0])), obuf_pole=26e6),
    "ff_hot": dict(conveyor(dict(BENCH, alpha_ph_mhz=[85.0])), obuf_pole=36e6),
}


def test_corner_dice_sit_on_their_corners():
    print("corner dice of the yield run")
    from model.trim_yield import extreme

    position, slow = extreme(CORNERS, -3.0, 1.1)
    assert position == -3.0
    assert slow["d1_alpha_pole"] == pytest.approx(55e6) and slow["d2_alpha_pole"] == pytest.approx(55e6)
    assert slow["obuf_pole"] == 26e6 and slow["rfactor"] == 1.1 and slow["dc2"] == 0.0
    _, fast = extreme(CORNERS, 3.0, 0.9)
    assert fast["d1_alpha_pole"] == pytest.approx(85e6) and fast["cfactor"] == 0.9


class FixedDraws:
    """A generator that returns the same normal value every time."""

    def __init__(self, value):
        self.value = value

    def standard_normal(self):
        return self.value


@pytest.mark.parametrize("value, pole", [(-1.5, 61.3e6), (1.5, 76.3e6)])
def test_drawn_die_moves_toward_its_corner(value, pole):
    print(f"process position {value}, no mismatch")
    from model.trim_yield import draw

    sigma = {name: 0.0 for name in CORNERS["tt"] if name != "obuf_pole"}
    position, die = draw(FixedDraws(value), CORNERS, sigma)
    assert position == value
    assert die["d1_alpha_pole"] == pytest.approx(pole)
    assert die["rfactor"] == pytest.approx(1 + value * 0.1 / 3)


def test_missing_run_fails(tmp_path):
    print("yield run without its dvcc runs")
    from model.trim_yield import run_log

    with pytest.raises(ModelError, match="expected one dvcc run"):
        run_log(tmp_path, "dvcc", "tt")
