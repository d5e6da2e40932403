#!/usr/bin/env python3
"""THD of the settled periods of each tone"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.spicedata import read_tran  # noqa: E402
from measure.waveform import thd_db  # noqa: E402

RUNS = (
    ("thd_lp_100k.txt", 100e3, 4, "thd_db"),
    ("thd_lp_f0.txt", 1e6, 8, "thd_f0_db"),
    ("thd_hp_f0.txt", 1e6, 8, "thd_f0_db"),
)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    for name, tone, periods, figure in RUNS:
        t, (vout, agnd) = read_tran(run / name, 2)
        thd, amplitude = thd_db(t, vout, tone, periods)
        print(f"tone {name}: output {1e3 * amplitude:.1f} mVpp")
        print(f"{figure} = {thd:.2f}")

        # AGND ripple over the same periods
        settled = t >= t[-1] - periods / tone
        deviation = np.max(np.abs(agnd[settled] - np.mean(agnd[settled])))
        print(f"agnd_dev_mv = {1e3 * deviation:.3f}")


if __name__ == "__main__":
    main()
