#!/usr/bin/env python3
"""Datasheet plots from the datasheet runs"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.spicedata import read_ac, read_columns  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = {"lp": "low-pass", "hp": "high-pass", "bp": "band-pass", "bs": "band-stop", "ap": "all-pass"}


def run_folder(root, bench, corner):
    folder = Path(root) / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"plot_datasheet: {folder} is missing")
    return folder


def fcode_law(root):
    """F code and f0 in kHz from the fcode bench's output at each corner."""
    laws = {}
    for corner in CORNERS:
        text = (run_folder(root, "fcode", corner) / "command.log").read_text()
        pairs = re.findall(r"^fcode (\d+)\s*\nf0_khz = ([-+0-9.eE]+)", text, re.MULTILINE)
        if len(pairs) != 32:
            sys.exit(f"plot_datasheet: {corner} fcode run holds {len(pairs)} codes, expected 32")
        laws[corner] = np.array([(int(code), float(f0)) for code, f0 in pairs])
    return laws


def finish(figure, axis, xlabel, ylabel, title, path):
    """Label, grid and legend of a one-axis plot, then save it."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", type=Path, help="fcode and psrr runs at every corner")
    parser.add_argument("typical", type=Path, help="noise run at tt")
    parser.add_argument("dice", type=Path, help="dice.csv of make trim-yield")
    parser.add_argument("out", type=Path)
    args = parser.parse_args()

    # Plot f0 against the F code
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, law in fcode_law(args.corners).items():
        axis.plot(law[:, 0], law[:, 1], marker=".", label=corner)
    axis.axhspan(980, 1020, color="green", alpha=0.15, label="980 to 1020 kHz")
    finish(figure, axis, "F code", "low-pass f0 (kHz)",
           "f0 over the F code at Q code 15, 3.3 V and 27 C (extracted core)", args.out / "datasheet_fcode.png")

    # Plot the output noise density in each mode
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for mode, label in MODES.items():
        data = read_columns(run_folder(args.typical, "noise", "tt") / f"noise_{mode}.txt", 2)
        axis.loglog(data[:, 0], data[:, 1] * 1e9, label=label)
    finish(figure, axis, "frequency (Hz)", "output noise (nV/rtHz)",
           "Output noise density, trimmed, tt (extracted core)", args.out / "datasheet_noise.png")

    # Plot the rail rejection against frequency
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        freq, h = read_ac(run_folder(args.corners, "psrr", corner) / "psrr_curve.txt")
        axis.semilogx(freq, -20 * np.log10(np.abs(h)), label=corner)
    axis.axhline(40, color="grey", linestyle="--", linewidth=1)
    finish(figure, axis, "frequency (Hz)", "PSRR (dB)",
           "Rail rejection, low-pass mode, codes 15/15 (extracted core)", args.out / "datasheet_psrr.png")

    # Plot the model dice, leaving out the two corner dice (numbered 0 and below)
    with open(args.dice, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if int(row["die"]) > 0]
    if not rows:
        sys.exit(f"plot_datasheet: {args.dice} holds no dice")
    untrimmed = np.array([float(row["f0_untrimmed_hz"]) for row in rows]) / 1e3
    trimmed = np.array([float(row["f0_hz"]) for row in rows]) / 1e3
    figure, (before, after) = plt.subplots(1, 2, figsize=(6.4, 3.2))
    before.hist(untrimmed, bins=30, color="grey")
    before.set_xlabel("untrimmed f0 (kHz)")
    before.set_ylabel("dice")
    after.hist(trimmed, bins=30)
    after.axvspan(980, 1020, color="green", alpha=0.15)
    after.set_xlabel("trimmed f0 (kHz)")
    figure.suptitle(f"Production trim on {len(rows)} model dice (make trim-yield)", fontsize=9)
    save(figure, args.out / "datasheet_trim_yield.png")


if __name__ == "__main__":
    main()
