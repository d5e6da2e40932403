#!/usr/bin/env python3
"""Five responses of a function run, as a table"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.response import MODES, fit_lowpass, interp_complex  # noqa: E402
from measure.spicedata import read_ac  # noqa: E402

RATIOS = (0.2, 0.5, 1.0, 2.0, 5.0)


def main(run_dir):
    run = Path(run_dir)
    sweeps = {mode: read_ac(run / f"function_{mode}.txt") for mode in MODES}

    # Reference every mode to the fitted low-pass f0
    f0, q_fit, _ = fit_lowpass(*sweeps["lp"])
    print(f"responses of {run}")
    print(f"f0 = {f0 / 1e3:.1f} kHz, low-pass fit Q = {q_fit:.3f}")
    print("mode  " + "".join(f"{ratio:>11g}f0" for ratio in RATIOS) + "   (gain dB / phase deg)")
    for mode in MODES:
        h = interp_complex(*sweeps[mode], np.array(RATIOS) * f0)
        cells = "".join(f"{20 * np.log10(abs(x)):>8.2f}/{np.degrees(np.angle(x)):<+5.0f}" for x in h)
        print(f"{mode:<5} {cells}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: responses.py RUN_DIR")
    sys.exit(main(sys.argv[1]))
