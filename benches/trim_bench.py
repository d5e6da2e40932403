#!/usr/bin/env python3
"""Production trim on the transistor macro"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.margins import play_tone, report_conveyor_margins, terminal_nets, watched_devices  # noqa: E402
from measure.response import allpass_flatness_db  # noqa: E402
from trim.macro import MODE_PINS, production_trim, signoff_macro  # noqa: E402

READ_SUPPLIES = (3.0, 3.3, 3.6)


def main():
    macro = signoff_macro()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))

    # Record the untrimmed part
    macro.set(vsup=3.3, temp=temp)
    print(f"f0_untrimmed_khz = {macro.f0(15, 15) / 1e3:.3f}")

    # Trim at 3.3 V and hold the codes
    fcode, qcode = production_trim(macro)
    print(f"fcode = {fcode}")
    print(f"qcode = {qcode}")

    # Read f0 and Q over the rail with the codes held
    for supply in READ_SUPPLIES:
        macro.set(vsup=supply, temp=temp)
        print(f"supply {supply} V")
        f0 = macro.f0(fcode, qcode)
        print(f"f0_khz = {f0 / 1e3:.3f}")
        print(f"q = {macro.bandpass(fcode, qcode)[0]:.4f}")

    # Record how orthogonal the two trims are at 3.3 V
    macro.set(vsup=3.3, temp=temp)
    f0_ends = [macro.f0(fcode, code) for code in (0, 31)]
    bw_ends = [macro.bandpass(code, qcode)[1] for code in (0, 31)]
    f0_mid = macro.f0(fcode, qcode)
    bw_mid = macro.bandpass(fcode, qcode)[1]
    print(f"f0_move_over_q_pct = {100 * (max(f0_ends) - min(f0_ends)) / f0_mid:.3f}")
    print(f"bw_move_over_f_pct = {100 * (max(bw_ends) - min(bw_ends)) / bw_mid:.3f}")

    # All-pass flatness at the trimmed codes, from 1 kHz
    macro.set(fcode=fcode, qcode=qcode, **MODE_PINS["ap"])
    print(f"ap_flat_trimmed_db = {allpass_flatness_db(*macro.sim.ac('v(vout)', 1e3, 20e6, 50)):.4f}")
    print(f"sweeps = {macro.sweeps}")

    # Conveyors' headroom during 400 mVpp tones at the trimmed f0, low-pass then high-pass. The
    # response settles within three cycles at a Q of 2, so eight cycles at a coarser step do here.
    devices = watched_devices()
    nets = terminal_nets(devices)
    traces = {}
    for mode in ("lp", "hp"):
        print(f"tone {mode} at {f0_mid / 1e3:.1f} kHz")
        *_, traces[mode] = play_tone(macro, mode, fcode, qcode, f0_mid, (), devices, nets, cycles=8, step=4e-9)
    report_conveyor_margins(macro.sim, Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], devices, traces)


if __name__ == "__main__":
    main()
