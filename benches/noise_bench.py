#!/usr/bin/env python3
"""Output noise of the trimmed macro in each mode"""

import math
import sys
from pathlib import Path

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


if __name__ == "__main__":
    main()
