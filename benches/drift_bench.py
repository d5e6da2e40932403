#!/usr/bin/env python3
"""Trimmed f0 over temperature"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim.macro import TRIM_TEMP, production_trim, signoff_macro  # noqa: E402

ENDS = (-40.0, 85.0)


def main():
    macro = signoff_macro()
    supply = float(os.environ["SIGNOFF_VDD"])

    # Trim at 27 C, then read f0 at the corner's supply
    fcode, qcode = production_trim(macro)
    print(f"fcode = {fcode}")
    print(f"qcode = {qcode}")
    macro.set(vsup=supply, temp=TRIM_TEMP)
    f0_trim = macro.f0(fcode, qcode)
    print(f"f0_27c_khz = {f0_trim / 1e3:.3f}")

    # Move to each end of the range
    for temp in ENDS:
        macro.set(temp=temp)
        f0 = macro.f0(fcode, qcode)
        print(f"temp {temp:g} C: f0 {f0 / 1e3:.3f} kHz")
        print(f"f0_drift_pct = {100 * (f0 / f0_trim - 1):.3f}")


if __name__ == "__main__":
    main()
