#!/usr/bin/env python3
"""Plot the five responses of a function run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.response import MODES  # noqa: E402
from measure.spicedata import read_ac  # noqa: E402

LABELS = {"lp": "low-pass", "hp": "high-pass", "bp": "band-pass", "bs": "band-stop", "ap": "all-pass"}


def main(run_dir, out_png, title):
    run = Path(run_dir)
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)

    # Draw gain and phase of each mode
    for mode in MODES:
        freq, h = read_ac(run / f"function_{mode}.txt")
        keep = (freq >= 1e4) & (freq <= 1e7)
        gain.semilogx(freq[keep], 20 * np.log10(np.abs(h[keep])), label=LABELS[mode])
        phase.semilogx(freq[keep], np.degrees(np.unwrap(np.angle(h[keep]))), label=LABELS[mode])

    gain.set_ylabel("gain (dB)")
    gain.set_ylim(-40, 10)
    gain.grid(True, which="both", alpha=0.3)
    gain.legend(loc="lower left", fontsize=8)
    gain.set_title(title, fontsize=9)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_png, dpi=80)
    print(f"plot_responses: wrote {out_png}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_responses.py RUN_DIR OUT_PNG TITLE")
    sys.exit(main(*sys.argv[1:]))
