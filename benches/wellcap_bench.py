#!/usr/bin/env python3
"""The macro with and without the input wells' junction capacitance"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.response import MODES, allpass_flatness_db, bandpass_q, fit_lowpass, shape_error_db  # noqa: E402
from trim.macro import MODE_PINS, Macro  # noqa: E402

# Each DVCC+ input device sits in an n-well of its own tied to its source, and the kit's
# extraction leaves the well-to-substrate junction out.
WELL_NETS = ("s1", "s2", "s3", "s4")
WELL_FARAD = 25e-15


def with_well_caps(netlist, copy):
    """Copy of the netlist with a well capacitor from each input source to VSSA in dvcc."""
    lines = Path(netlist).read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if re.match(r"\.subckt\s+dvcc\s", line, re.I))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    caps = [f"cwell_{net} {net} VSSA {WELL_FARAD:g}" for net in WELL_NETS]
    Path(copy).write_text("\n".join(lines[:end] + caps + lines[end:]) + "\n")
    return copy


def figures(macro):
    """Low-pass f0, band-pass Q, the worst shape error and the all-pass flatness at codes 15/15."""
    sweeps = {}
    for mode in MODES:
        macro.set(fcode=15, qcode=15, **MODE_PINS[mode])
        sweeps[mode] = macro.sim.ac("v(vout)", 1e3, 20e6, 200 if mode == "bs" else 50)
    f0 = fit_lowpass(*sweeps["lp"])[0]
    shape = max(shape_error_db(mode, *sweeps[mode], f0) for mode in MODES)
    return f0, bandpass_q(*sweeps["bp"])[0], shape, allpass_flatness_db(*sweeps["ap"])


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    results = {}
    for variant, cells in (("extracted", netlist), ("wells", with_well_caps(netlist, run / "cells_wells.spice"))):
        folder = run / variant
        folder.mkdir(exist_ok=True)
        print(f"variant {variant}")
        results[variant] = figures(Macro(folder, header, cells))
        f0, q, shape, flat = results[variant]
        print(f"f0_khz = {f0 / 1e3:.3f}")
        print(f"q_bp = {q:.4f}")
        print(f"shape_err_db = {shape:.4f}")
        print(f"ap_flat_db = {flat:.4f}")

    # Report what the wells move
    base, wells = results["extracted"], results["wells"]
    print(f"well_f0_pct = {100 * (wells[0] / base[0] - 1):.3f}")
    print(f"well_q_pct = {100 * (wells[1] / base[1] - 1):.3f}")
    print(f"well_ap_flat_db = {wells[3] - base[3]:.4f}")


if __name__ == "__main__":
    main()
