#!/usr/bin/env python3
"""Small-step overshoot of each follower, banks at the trimmed codes"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.spicedata import read_tran  # noqa: E402
from measure.waveform import overshoot_pct  # noqa: E402
from model.params import run_bench  # noqa: E402

# F and Q codes that the production trim finds, by the corner of the resistors and the
# capacitors. The trim runs at 3.3 V and 27 C, and at every corner of the sign-off and of the
# crossings its codes followed the passives alone (trim bench, extracted core). The X loop
# loses phase margin as the F code and with it R2 rises, so the conveyor must be stepped on
# the bank that it will drive, not at mid code.
TRIMMED_CODES = {("typ", "typ"): (14, 14), ("wcs", "wcs"): (4, 2), ("bcs", "bcs"): (27, 30)}
PASSIVES = re.compile(r"corner(RES|CAP)\.lib\s+(?:res|cap)_(\w+)", re.IGNORECASE)

# Each step of benches/step.sp in order: the follower and its step, the trace read, the source
# stepped and its instant. A step is read until the next one starts, the last until the end.
STEPS = (("dvcc1 X, Y1 step", "x1", "y1a", 0.3e-6), ("dvcc1 X, Y2 step", "x1", "y2a", 0.6e-6),
         ("dvcc2 X, Y1 step", "x2", "y1b", 0.9e-6), ("dvcc2 X, Y2 step", "x2", "y2b", 1.2e-6),
         ("agnd, VCM step", "agnd", "vcm", 1.5e-6))


def passives(header):
    """Corner of the resistors and of the capacitors, from the run's model header."""
    found = {kind.upper(): corner.lower() for kind, corner in PASSIVES.findall(Path(header).read_text())}
    if set(found) != {"RES", "CAP"}:
        sys.exit(f"step: {header} names no resistor or capacitor corner")
    return found["RES"], found["CAP"]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    corner = passives(header)
    if corner not in TRIMMED_CODES:
        sys.exit(f"step: no trimmed codes are known for resistors {corner[0]} and capacitors {corner[1]}")
    fcode, qcode = TRIMMED_CODES[corner]
    print(f"fcode = {fcode}")
    print(f"qcode = {qcode}")

    # Run the deck with the banks at the trimmed codes
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    instants = {f"at_{source}": at for *_, source, at in STEPS}
    run_bench(ROOT / "benches" / "step.sp", run_dir, header, os.environ["SIGNOFF_NETLIST"], "step",
              {"fcode": fcode, "qcode": qcode, **instants})
    t, (x1, x2, agnd) = read_tran(run_dir / "step.txt", 3)

    # Overshoot of each conveyor's X against AGND, the voltage across its bank, since the
    # X and Z currents of a step also move AGND, which is the conveyor's REF; AGND itself on
    # the VCM step
    traces = {"x1": x1 - agnd, "x2": x2 - agnd, "agnd": agnd}
    ends = [at for *_, at in STEPS[1:]] + [None]
    for (label, trace, _, start), end in zip(STEPS, ends):
        print(f"follower {label}")
        print(f"overshoot_pct = {overshoot_pct(t, traces[trace], start, end):.3f}")


if __name__ == "__main__":
    main()
