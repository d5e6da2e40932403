"""Tests of the noise split on summaries written here."""

import pytest

from measure.noise_split import block_shares, noise_split
from measure.response import MeasureError


def summary(total, parts):
    lines = [f"onoise_total = {total:.6e}", f"inoise_total = {10 * total:.6e}"]
    for device, model, values in parts:
        lines.append(f"onoise_total_n.{device}.{model} = 1.234e-01")
        for part, value in values.items():
            lines.append(f"onoise_total_n.{device}.{model}_{part} = {value:.6e}")
    return lines


def test_shares_of_two_devices():
    print("a driver of 3 uV and a resistor of 4 uV make 5 uV")
    lines = summary(5e-6, [
        ("xdut.xcore.xdvcc1.xmnx", "nsg13_hv_nmos", {"flicker": 0.0, "idid": 0.0}),
        ("xdut.xcore.xdvcc1.xrnx", "nr1", {"body thermal noise": 4e-6, "body 1/f noise": 0.0}),
    ])
    lines.insert(3, "onoise_total_n.xdut.xcore.xdvcc1.xmnx.nsg13_hv_nmos_flicker = 3.000000e-06")
    total, shares = noise_split(lines)
    assert total == pytest.approx(5e-6)
    assert shares["xdut.xcore.xdvcc1.xmnx"][0] == pytest.approx(0.36)
    assert shares["xdut.xcore.xdvcc1.xmnx"][1] == pytest.approx(1.0)
    assert shares["xdut.xcore.xdvcc1.xrnx"] == pytest.approx((0.64, 0.0))


def test_flicker_part_and_blocks_in_both_orders():
    print("unequal blocks, listed in both orders")
    parts = [
        ("xdut.xcore.xdvcc1.xml1", "nsg13_hv_nmos", {"flicker": 2e-6, "idid": 2e-6}),
        ("xdut.xcore.xobuf.xm1", "nsg13_hv_pmos", {"flicker": 0.0, "idid": 1e-6}),
    ]
    for order in (parts, parts[::-1]):
        total, shares = noise_split(summary(3e-6, order))
        assert shares["xdut.xcore.xdvcc1.xml1"][1] == pytest.approx(0.5)
        blocks = block_shares(shares, 3)
        assert blocks["xdut.xcore.xdvcc1"] == pytest.approx(8 / 9)
        assert blocks["xdut.xcore.xobuf"] == pytest.approx(1 / 9)


def test_parts_that_miss_the_total_fail():
    print("parts that add up to twice the total")
    lines = summary(1e-6, [("xdut.xcore.xr1.xr", "nr1", {"body thermal noise": 2e-6})])
    with pytest.raises(MeasureError):
        noise_split(lines)


def test_missing_or_garbled_summary_fails():
    print("no total, no parts, and an unreadable value")
    with pytest.raises(MeasureError):
        noise_split(["onoise_total_n.xdut.xm1.nsg13_hv_nmos_idid = 1e-6"])
    with pytest.raises(MeasureError):
        noise_split(["onoise_total = 1e-6"])
    with pytest.raises(MeasureError):
        noise_split(["onoise_total = 1e-6", "onoise_total_n.xdut.xm1.nsg13_hv_nmos_idid = nan-ish"])
    with pytest.raises(MeasureError):
        noise_split(["onoise_total = 1e-6", "onoise_total_n.xdut.xm1.nsg13_hv_nmos_idid = nan"])
