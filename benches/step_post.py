#!/usr/bin/env python3
"""Overshoot of each follower step"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.spicedata import read_tran  # noqa: E402
from measure.waveform import overshoot_pct  # noqa: E402

STEP_AT = 1e-6


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    t, traces = read_tran(run / "step_dvcc.txt", 2)
    for name, trace in zip(("dvcc1 X", "dvcc2 X"), traces):
        print(f"follower {name}")
        print(f"overshoot_pct = {overshoot_pct(t, trace, STEP_AT):.3f}")
    t, (agnd,) = read_tran(run / "step_agnd.txt", 1)
    print("follower agnd")
    print(f"overshoot_pct = {overshoot_pct(t, agnd, STEP_AT):.3f}")


if __name__ == "__main__":
    main()
