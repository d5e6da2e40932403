#!/usr/bin/env python3
"""Distortion of full-scale tones on the trimmed macro"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.margins import (  # noqa: E402
    conveyor_margin, load_devices, sample_terminals, saturation_margins, terminal_nets, watched_devices,
    worst_by_group,
)
from measure.waveform import thd_db  # noqa: E402
from trim.macro import signoff_macro, trim_then_hold  # noqa: E402

NODES = ("v(vout)", "v(xdut.xcore.agnd)")


def report(figure, t, vout, agnd, tone_hz, periods):
    """THD of the last periods, the output swing, and how far AGND moved meanwhile."""
    thd, peak = thd_db(t, vout, tone_hz, periods)
    settled = t >= t[-1] - periods / tone_hz
    deviation = np.max(np.abs(agnd[settled] - np.mean(agnd[settled])))
    print(f"output {2e3 * peak:.1f} mVpp")
    print(f"{figure} = {thd:.2f}")
    print(f"agnd_dev_mv = {1e3 * deviation:.3f}")


def main():
    macro = signoff_macro()

    # Trim as production does, then hold the codes at the corner
    fcode, qcode = trim_then_hold(macro)
    f0 = macro.f0(fcode, qcode)
    print(f"f0_khz = {f0 / 1e3:.3f}")

    # 400 mVpp at 100 kHz in low-pass
    print("tone lp 100 kHz")
    t, (vout, agnd) = macro.tone("lp", fcode, qcode, 100e3, 8, 10e-9, NODES)
    report("thd_db", t, vout, agnd, 100e3, 4)

    # 400 mVpp at the part's own f0, low-pass then high-pass, keeping the conveyors' terminals
    devices = watched_devices()
    nets = terminal_nets(devices)
    traces = {}
    for mode in ("lp", "hp"):
        print(f"tone {mode} at f0")
        t, values = macro.tone(mode, fcode, qcode, f0, 14, 2e-9, NODES + tuple(f"v({net})" for net in nets))
        report("thd_f0_db", t, values[0], values[1], f0, 8)
        traces[mode] = sample_terminals(t, values[2:], nets, devices, f0)

    # Evaluate each device alone at its sampled terminal voltages
    load_devices(macro.sim, Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], devices)
    for mode, bias in traces.items():
        margins, _ = saturation_margins(macro.sim, devices, bias)
        margin, name = conveyor_margin(worst_by_group(devices, margins))
        print(f"conveyor margin {mode}: {1e3 * margin:.0f} mV at {name}")
        print(f"dvcc_margin_mv = {1e3 * margin:.1f}")


if __name__ == "__main__":
    main()
