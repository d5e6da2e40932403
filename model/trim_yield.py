#!/usr/bin/env python3
"""Production trim on model dice"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.response import MeasureError  # noqa: E402
from model.netlist import ELEMENT_PARAMETERS, load_model  # noqa: E402
from model.params import ModelError, buffer_pole, conveyor, figures_of  # noqa: E402
from trim.macro import Macro  # noqa: E402
from trim.procedure import check_trimmed, trim_die  # noqa: E402
from trim.search import CODE_MAX, TrimError  # noqa: E402
from trim.tester import MacroTester  # noqa: E402

DICE = 500
SEED = 1
CORNERS = ("tt", "ss_cold", "ff_hot")
# rppd sheet and MIM capacitance: +-10% at the kit's bcs and wcs corners, taken as 3 sigma
PASSIVE_SIGMA = 0.10 / 3
# mismatch of one bank or capacitor against another (not extracted from the kit here)
MATCH_SIGMA = 0.002


class ModelDie(Macro):
    """One model die with plain passives, its figures set by alterparam."""

    def __init__(self, run_dir):
        self.start(run_dir, ROOT / "model" / "yield_die.sp", [load_model()])

    def sweep(self, mode, fcode, qcode):
        if mode not in ("lp", "bp"):
            raise ModelError(f"the model die has no {mode} input")
        self.set(fcode=fcode, qcode=qcode, lp=int(mode == "lp"), bp=int(mode == "bp"))
        self.sweeps += 1
        return self.sim.ac("v(vout)", 1e4, 20e6, 50)


def run_log(folder, bench, corner):
    """Figures of one sign-off run of a bench, found by its corner's folder name."""
    runs = sorted((Path(folder) / "spec" / bench).glob(f"{corner}*"))
    if len(runs) != 1:
        raise ModelError(f"{folder}: expected one {bench} run at {corner}, found {len(runs)}")
    log = runs[0] / "run.log"
    if not log.is_file():
        raise ModelError(f"{log} is missing")
    return figures_of(log.read_text()), runs[0]


def spreads(source):
    """Conveyor figures at each process corner, and the mismatch sigma of each at typical."""
    corners, read = {}, []
    for corner in CORNERS:
        figures, folder = run_log(source / "corners", "dvcc", corner)
        loop, loop_folder = run_log(source / "corners", "loop", corner)
        corners[corner] = dict(conveyor(figures), obuf_pole=buffer_pole(loop))
        read += [folder, loop_folder]
    samples = sorted((source / "tt" / "spec" / "dvcc").glob("tt_sample_*"))
    if len(samples) < 5:
        raise ModelError(f"{source / 'tt'}: {len(samples)} mismatch samples of the dvcc bench, need at least 5")
    values = [conveyor(figures_of((sample / "run.log").read_text())) for sample in samples]
    sigma = {name: float(np.std([v[name] for v in values], ddof=1)) for name in ELEMENT_PARAMETERS}
    return corners, sigma, read + samples


def draw(rng, corners, sigma):
    """One die: a process position, passive factors and each conveyor's own mismatch."""
    position = float(np.clip(rng.standard_normal(), -3, 3))
    toward = corners["ss_cold"] if position < 0 else corners["ff_hot"]
    shared = {name: corners["tt"][name] + abs(position) / 3 * (toward[name] - corners["tt"][name])
              for name in corners["tt"]}
    die = {"obuf_pole": shared["obuf_pole"]}
    for prefix in ("d1", "d2"):
        for name in ELEMENT_PARAMETERS:
            value = shared[name] + sigma[name] * rng.standard_normal()
            die[f"{prefix}_{name}"] = max(value, 0.0)
    die["rfactor"] = 1 + PASSIVE_SIGMA * float(np.clip(rng.standard_normal(), -3, 3))
    die["cfactor"] = 1 + PASSIVE_SIGMA * float(np.clip(rng.standard_normal(), -3, 3))
    for name in ("dr1", "dr2", "dr3", "dc1", "dc2"):
        die[name] = MATCH_SIGMA * rng.standard_normal()
    return position, die


def extreme(corners, position, passives):
    """A die at a process corner with both passives at their 3 sigma end, without mismatch."""
    corner = corners["ss_cold"] if position < 0 else corners["ff_hot"]
    die = {"obuf_pole": corner["obuf_pole"], "rfactor": passives, "cfactor": passives}
    for prefix in ("d1", "d2"):
        die.update({f"{prefix}_{name}": corner[name] for name in ELEMENT_PARAMETERS})
    die.update({name: 0.0 for name in ("dr1", "dr2", "dr3", "dc1", "dc2")})
    return position, die


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="folder of the dvcc and loop runs (make trim-yield)")
    parser.add_argument("report", type=Path)
    parser.add_argument("--dice", type=int, default=DICE)
    args = parser.parse_args()

    corners, sigma, read = spreads(args.source)
    print(f"conveyor spread read from {len(read)} runs")
    die_model = ModelDie(args.source)
    tester = MacroTester(die_model)
    rng = np.random.default_rng(SEED)
    rows, failures = [], []

    # Trim the two corner dice, then draw and trim each die
    dice = [extreme(corners, -3.0, 1 + 3 * PASSIVE_SIGMA), extreme(corners, 3.0, 1 - 3 * PASSIVE_SIGMA)]
    dice += [draw(rng, corners, sigma) for _ in range(args.dice)]
    for number, (position, die) in enumerate(dice, -1):
        die_model.set(**{name: f"{value:.6g}" for name, value in die.items()})
        untrimmed = die_model.f0(15, 15)
        try:
            result = trim_die(tester)
            check_trimmed(result)
        except (TrimError, MeasureError) as error:
            failures.append((number, untrimmed, str(error)))
            print(f"die {number}: not trimmed: {error}")
            continue
        rows.append((number, position, die["rfactor"], die["cfactor"], untrimmed,
                     result.fcode, result.qcode, result.f0, result.q, result.sweeps))
        if number % 50 == 0:
            print(f"die {number}: codes {result.fcode}/{result.qcode}, f0 {result.f0 / 1e3:.2f} kHz, Q {result.q:.3f}")

    write_csv(args.source / "dice.csv", rows)
    write_report(args.report, args, rows, failures, corners, sigma, read)
    print(f"{len(rows)} of {len(dice)} dice trimmed, {len(failures)} failed; wrote {args.report}")


def write_csv(path, rows):
    lines = ["die,process,rfactor,cfactor,f0_untrimmed_hz,fcode,qcode,f0_hz,q,sweeps"]
    lines += [",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_report(path, args, rows, failures, corners, sigma, read):
    corner_rows = [row for row in rows if row[0] <= 0]
    rows = [row for row in rows if row[0] > 0]
    data = np.array([row[4:9] for row in rows]) if rows else np.zeros((0, 5))
    untrimmed, fcodes, qcodes, f0, q = (data[:, k] for k in range(5))
    spread = lambda values, scale=1.0: (  # noqa: E731
        f"{values.min() * scale:.2f} | {values.mean() * scale:.2f} | {values.max() * scale:.2f} | {values.std() * scale:.3f}"
        if len(values) else "none | | |")
    codes = lambda values: (  # noqa: E731
        f"{int(values.min())} | {values.mean():.1f} | {int(values.max())} | {values.std():.2f}" if len(values) else "none | | |")
    runs = sorted({str(Path(folder).relative_to(args.source)) for folder in read})
    text = [
        "# Trim yield on model dice",
        "",
        f"Generated by model/trim_yield.py (`make trim-yield`) from the runs in {args.source}; do not edit.",
        "",
        f"The production trim (trim/procedure.py) ran on {args.dice} model dice drawn with seed {SEED}",
        f"and on two corner dice. {len(rows)} drawn dice trimmed within 980 to 1020 kHz and Q 1.8 to 2.2,",
        f"and {len(failures)} dice failed in all.",
        "",
        "## What the draw rests on",
        "",
        "Each die is model/yield_die.sp: two DVCC+ elements of model/dvcc.va, a one-pole output buffer,",
        "an ideal AGND and plain resistors and capacitors on the banks' code laws (the banks' own",
        "phase lead and the switches' spread with process are not in it). The conveyor figures come",
        "from the dvcc bench at tt, ss and ff process at 27 C and 3.3 V, the trim's own condition, and",
        "the buffer pole from the loop bench at the same three. One process position per die, drawn",
        "from a unit normal clipped at 3, moves every conveyor figure and the buffer pole from tt",
        "toward ss or ff, reaching the corner at 3. Each conveyor then gets its own mismatch, with the",
        f"sigma of each figure over {len(runs) - 2 * len(CORNERS)} fixed-seed mismatch samples of the dvcc bench at tt.",
        f"The rppd sheet and the MIM capacitance each get a factor of sigma {100 * PASSIVE_SIGMA:.2f}% (the kit's",
        f"+-10% corners taken as 3 sigma, clipped there). R1, R2, R3, C1 and C2 each get a mismatch of",
        f"sigma {100 * MATCH_SIGMA:.1f}%, an assumed figure that was not extracted from the kit.",
        "",
        "## Results",
        "",
        "| figure | min | mean | max | sigma |",
        "|---|---|---|---|---|",
        f"| untrimmed f0 at codes 15/15 (kHz) | {spread(untrimmed, 1e-3)} |",
        f"| trimmed f0 (kHz) | {spread(f0, 1e-3)} |",
        f"| trimmed band-pass Q | {spread(q)} |",
        f"| F code | {codes(fcodes)} |",
        f"| Q code | {codes(qcodes)} |",
        "",
    ]
    if rows:
        text += [
            f"Spare codes at the ends: F code {int(fcodes.min())} below the lowest die and "
            f"{CODE_MAX - int(fcodes.max())} above the highest, Q code {int(qcodes.min())} below and "
            f"{CODE_MAX - int(qcodes.max())} above.",
            "",
        ]
    text += [
        "Two corner dice are trimmed first and kept out of the spread: die -1 at the ss end with",
        "both passives 10% high, and die 0 at the ff end with both 10% low, each without mismatch.",
        "",
        "| die | untrimmed f0 (kHz) | F code | Q code | trimmed f0 (kHz) | Q |",
        "|---|---|---|---|---|---|",
        *[f"| {row[0]} | {row[4] / 1e3:.2f} | {row[5]} | {row[6]} | {row[7] / 1e3:.2f} | {row[8]:.3f} |" for row in corner_rows],
        "",
        "## Dice that failed to trim",
        "",
    ]
    if failures:
        text += ["| die | untrimmed f0 (kHz) | reason |", "|---|---|---|"]
        text += [f"| {number} | {f0_untrimmed / 1e3:.2f} | {reason} |" for number, f0_untrimmed, reason in failures]
    else:
        text.append("None.")
    text += ["", "## Runs read", "", *[f"- {run}" for run in runs], ""]
    Path(path).write_text("\n".join(text))


if __name__ == "__main__":
    main()
