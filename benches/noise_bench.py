#!/usr/bin/env python3
"""Output noise of the trimmed macro in each mode"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim.macro import MODE_PINS, signoff_macro, trim_then_hold  # noqa: E402


def main():
    macro = signoff_macro()

    # Trim as production does at 27 C and 3.3 V, then integrate the output noise from
    # 1 kHz to 1 MHz at the corner
    fcode, qcode = trim_then_hold(macro)
    for mode, pins in MODE_PINS.items():
        macro.set(fcode=fcode, qcode=qcode, **pins)
        freq, density, total = macro.sim.noise("v(vout)", "vsrc", 1e3, 1e6)
        if not math.isfinite(total) or total <= 0:
            print(f"noise in {mode} is not a positive number: {total}")
            sys.exit(1)
        print(f"mode {mode}")
        print(f"vn_uvrms = {total * 1e6:.2f}")

        # Keep the density for the datasheet
        np.savetxt(Path(os.environ["SIGNOFF_DIR"]) / f"noise_{mode}.txt", np.column_stack([freq, density]))
        print(f"vn_100k_nv = {np.interp(5.0, np.log10(freq), density) * 1e9:.1f}")


if __name__ == "__main__":
    main()
