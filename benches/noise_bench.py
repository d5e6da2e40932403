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
        macro.sim.command("noise v(vout) vsrc dec 20 1k 1meg")
        total = float(abs(macro.sim.vector("onoise_total")[0]))
        if not math.isfinite(total) or total <= 0:
            print(f"noise in {mode} is not a positive number: {total}")
            sys.exit(1)
        print(f"mode {mode}")
        print(f"vn_uvrms = {total * 1e6:.2f}")

        # Keep the density, which sits in the plot made just before the integrated one
        plot = macro.sim.lib.ngSpice_CurPlot().decode()
        spectrum = f"noise{int(plot.removeprefix('noise')) - 1}"
        freq = np.real(macro.sim.vector(f"{spectrum}.frequency"))
        density = np.abs(macro.sim.vector(f"{spectrum}.onoise_spectrum"))
        np.savetxt(Path(os.environ["SIGNOFF_DIR"]) / f"noise_{mode}.txt", np.column_stack([freq, density]))
        print(f"vn_100k_nv = {np.interp(5.0, np.log10(freq), density) * 1e9:.1f}")


if __name__ == "__main__":
    main()
