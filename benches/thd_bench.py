#!/usr/bin/env python3
"""Distortion of full-scale tones on the trimmed macro"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.margins import play_tone, report_conveyor_margins, terminal_nets, watched_devices  # noqa: E402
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
        t, (vout, agnd), traces[mode] = play_tone(macro, mode, fcode, qcode, f0, NODES, devices, nets)
        report("thd_f0_db", t, vout, agnd, f0, 8)

    # Evaluate each device alone at its sampled terminal voltages
    report_conveyor_margins(macro.sim, Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], devices, traces)


if __name__ == "__main__":
    main()
