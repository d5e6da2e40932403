#!/usr/bin/env python3
"""Full-scale tones at the trimmed f0, with the saturation margin of every signal-path device"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.margins import (  # noqa: E402
    SINK, load_devices, play_tone, print_conveyor_margin, saturation_margins, terminal_nets, watched_devices,
    worst_by_group,
)
from measure.waveform import thd_db  # noqa: E402
from trim.macro import signoff_macro, trim_then_hold  # noqa: E402

NODES = ("v(vout)", "v(xdut.xcore.agnd)")


def main():
    macro = signoff_macro()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    devices = watched_devices()
    nets = terminal_nets(devices)

    # Trim as production does, then find the part's own f0 at the corner
    fcode, qcode = trim_then_hold(macro)
    f0 = macro.f0(fcode, qcode)
    print(f"f0_khz = {f0 / 1e3:.3f}")

    # Play 400 mVpp at f0 in low-pass, high-pass and all-pass, keeping every terminal voltage
    traces = {}
    for mode in ("lp", "hp", "ap"):
        print(f"tone {mode} at {f0 / 1e3:.1f} kHz")
        t, (vout, agnd), traces[mode] = play_tone(macro, mode, fcode, qcode, f0, NODES, devices, nets)
        thd, peak = thd_db(t, vout, f0, 8)
        agnd = agnd[t >= t[-1] - 8 / f0]
        print(f"output {2e3 * peak:.1f} mVpp")
        print(f"thd_f0_db = {thd:.2f}")
        print(f"agnd_dev_mv = {1e3 * np.max(np.abs(agnd - np.mean(agnd))):.3f}")

    # Evaluate every device alone at its sampled terminal voltages
    load_devices(macro.sim, run_dir, os.environ["SIGNOFF_HEADER"], devices)
    for mode, bias in traces.items():
        margins, currents = saturation_margins(macro.sim, devices, bias)
        print(f"margins {mode}")
        for (group, name, *_), row in zip(devices, margins):
            print(f"device {group}.{name}: {1e3 * row.min():.0f} mV")
        worst = worst_by_group(devices, margins)
        for group, (margin, name) in worst.items():
            print(f"margin {group}: {1e3 * margin:.0f} mV at {name}")
        print(f"sat_margin_mv = {1e3 * min(m for m, _ in worst.values()):.1f}")
        print_conveyor_margin(mode, worst)

        # The all-pass inverter's sink must keep conducting at the negative peak
        if mode == "ap":
            sink = next(k for k, (group, name, *_) in enumerate(devices) if (group, name) == SINK)
            print(f"apinv_sink_min_ua = {1e6 * currents[sink].min():.2f}")


if __name__ == "__main__":
    main()
