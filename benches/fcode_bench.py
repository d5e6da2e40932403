#!/usr/bin/env python3
"""Low-pass f0 over the F code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trim.macro import signoff_macro  # noqa: E402
from trim.procedure import Q_CODE_START, TRIM_SUPPLY, TRIM_TEMP  # noqa: E402
from trim.search import CODE_MAX  # noqa: E402


def main():
    macro = signoff_macro()

    # Sweep every F code at the trim's supply and temperature, Q code at mid range
    macro.set(vsup=TRIM_SUPPLY, temp=TRIM_TEMP)
    previous = None
    for code in range(CODE_MAX + 1):
        f0 = macro.f0(code, Q_CODE_START)
        print(f"fcode {code}")
        print(f"f0_khz = {f0 / 1e3:.3f}")
        if previous is not None:
            print(f"step_pct = {100 * (1 - f0 / previous):.3f}")
        previous = f0


if __name__ == "__main__":
    main()
