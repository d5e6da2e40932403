#!/usr/bin/env python3
"""Function figures from the five mode sweeps"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.response import MODES, allpass_flatness_db, bandpass_q, fit_lowpass, shape_error_db  # noqa: E402
from measure.spicedata import read_ac  # noqa: E402


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    sweeps = {mode: read_ac(run / f"function_{mode}.txt") for mode in MODES}

    # Find f0 on the low-pass response
    f0, q_fit, gain = fit_lowpass(*sweeps["lp"])
    print(f"f0_khz = {f0 / 1e3:.4f}")
    print(f"q_fit = {q_fit:.4f}")
    print(f"lp_gain_db = {20 * math.log10(gain):.4f}")
    print(f"q_bp = {bandpass_q(*sweeps['bp'])[0]:.4f}")

    # Score every mode against the ideal biquad
    for mode in MODES:
        print(f"mode {mode}")
        print(f"shape_err_db = {shape_error_db(mode, *sweeps[mode], f0):.4f}")
    print(f"ap_flat_db = {allpass_flatness_db(*sweeps['ap']):.4f}")


if __name__ == "__main__":
    main()
