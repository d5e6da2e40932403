#!/usr/bin/env python3
"""Trim sweep report"""

import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from trim.procedure import F0_TOLERANCE, F_TARGET, Q_LIMITS, Q_TARGET  # noqa: E402

USAGE = "usage: sweep_report.py BUILD_DIR REPORT"
BENCH = "trim"
GROUPS = {"corners": ("ss_cold", "ff_hot"), "tt": ("tt",)}
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")
SUPPLIES = ("3.0", "3.3", "3.6")
SINGLE = ("f0_untrimmed_khz", "fcode", "qcode", "f0_move_over_q_pct", "bw_move_over_f_pct", "ap_flat_trimmed_db", "sweeps")
PER_SUPPLY = ("f0_khz", "q")
F0_LIMITS = (F_TARGET * (1 - F0_TOLERANCE) / 1e3, F_TARGET * (1 + F0_TOLERANCE) / 1e3)

RUN_NAME = re.compile(r"^(?P<corner>[a-z0-9_]+?)_temp_(?P<temp>-?\d+)(?:_sample_(?P<sample>\d+))?$")
FIGURE = re.compile(r"^(?P<name>[a-z0-9_]+) = (?P<value>\S+)$")
SUPPLY = re.compile(r"^supply (?P<volts>\d+\.\d+) V$")
TONE = re.compile(r"^tone (?P<mode>lp|hp) at \d+(\.\d+)? kHz$")
MARGIN = re.compile(r"^conveyor margin (?P<mode>lp|hp): (?P<mv>-?\d+) mV at (?P<device>\S+)$")
MODES = ("lp", "hp")


class ReportError(Exception):
    """A run tree that cannot be read: a missing folder or a line that does not parse."""


@dataclass
class Run:
    group: str
    name: str
    corner: str
    sample: int = None
    figures: dict = field(default_factory=dict)
    supplies: dict = field(default_factory=dict)
    margins: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def label(self):
        return self.corner if self.sample is None else f"{self.corner} sample {self.sample}"

    def value(self, name, supply=None):
        source = self.figures if supply is None else self.supplies.get(supply, {})
        return source.get(name)


def parse_log(path, run):
    """Fill a run's figures from the bench's printed lines; a traceback becomes its failure."""
    supply = None
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue

        # Take the last line of a traceback as the reason the run failed
        if text.startswith("Traceback (most recent call last)"):
            tail = [rest.strip() for rest in lines[number:] if rest.strip()]
            run.problems.append(tail[-1] if tail else "traceback without a message")
            return

        # Keep the conveyors' least saturation margin of each tone with its device
        if TONE.match(text):
            continue
        margin = MARGIN.match(text)
        if margin:
            if margin.group("mode") in run.margins:
                raise ReportError(f"{path}:{number}: margin of {margin.group('mode')} printed twice")
            run.margins[margin.group("mode")] = (float(margin.group("mv")), margin.group("device"))
            continue

        volts = SUPPLY.match(text)
        if volts:
            supply = volts.group("volts")
            if supply not in SUPPLIES or supply in run.supplies:
                raise ReportError(f"{path}:{number}: unexpected supply line {text!r}")
            run.supplies[supply] = {}
            continue

        figure = FIGURE.match(text)
        if not figure:
            raise ReportError(f"{path}:{number}: unparsed line {text!r}")
        name, value = figure.group("name"), figure.group("value")
        try:
            value = float(value)
        except ValueError:
            raise ReportError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(value):
            run.problems.append(f"{name} is {value}")
            continue
        if name == "dvcc_margin_mv":
            continue
        if name in PER_SUPPLY and supply is not None:
            target = run.supplies[supply]
        elif name in SINGLE:
            target = run.figures
        else:
            raise ReportError(f"{path}:{number}: unexpected figure {name!r}")
        if name in target:
            raise ReportError(f"{path}:{number}: {name} printed twice")
        target[name] = value


def check_run(run):
    """List every value the run did not give and every trimmed figure outside its limits."""
    missing = [name for name in SINGLE if name not in run.figures]
    missing += [f"{name} at {supply} V" for supply in SUPPLIES for name in PER_SUPPLY if run.value(name, supply) is None]
    missing += [f"conveyor margin in {mode}" for mode in MODES if mode not in run.margins]
    if missing:
        run.problems.append("no value for " + ", ".join(missing))
    for supply in SUPPLIES:
        f0, q = run.value("f0_khz", supply), run.value("q", supply)
        if f0 is not None and not F0_LIMITS[0] <= f0 <= F0_LIMITS[1]:
            run.problems.append(f"f0 {f0:.3f} kHz at {supply} V lies outside {F0_LIMITS[0]:g} to {F0_LIMITS[1]:g} kHz")
        if q is not None and not Q_LIMITS[0] <= q <= Q_LIMITS[1]:
            run.problems.append(f"Q {q:.4f} at {supply} V lies outside {Q_LIMITS[0]:g} to {Q_LIMITS[1]:g}")


def read_group(base, group):
    folder = base / group / "spec" / BENCH
    if not folder.is_dir():
        raise ReportError(f"{folder} is missing")
    runs = []
    for entry in sorted(folder.iterdir()):
        named = RUN_NAME.match(entry.name)
        if not entry.is_dir() or not named:
            raise ReportError(f"{entry}: not a run folder of the {BENCH} bench")
        if named.group("corner") not in GROUPS[group]:
            raise ReportError(f"{entry}: corner {named.group('corner')} does not belong in {group}")
        sample = named.group("sample")
        run = Run(group, f"{group}/{entry.name}", named.group("corner"), None if sample is None else int(sample))
        log = entry / "command.log"
        if log.is_file():
            parse_log(log, run)
        else:
            run.problems.append("the run left no command.log")
        check_run(run)
        runs.append(run)

    # Check that every corner ran and that no mismatch sample is missing
    for corner in GROUPS[group]:
        if not any(run.corner == corner and run.sample is None for run in runs):
            raise ReportError(f"{folder}: the run folder of corner {corner} is missing")
        samples = sorted(run.sample for run in runs if run.corner == corner and run.sample is not None)
        gaps = sorted(set(range(1, samples[-1] + 1)) - set(samples)) if samples else []
        if gaps:
            raise ReportError(f"{folder}: run folders of {corner} samples {', '.join(map(str, gaps))} are missing")
    return runs


def order(run):
    return CORNER_ORDER.index(run.corner), run.sample or 0


def worst(runs, name, ideal):
    """The run, supply and value farthest from ideal; the first one found wins a tie."""
    found = None
    for run in runs:
        for supply in SUPPLIES:
            value = run.value(name, supply)
            if value is not None and (found is None or abs(value - ideal) > abs(found[2] - ideal)):
                found = (run, supply, value)
    return found


def span(values, digits):
    values = [value for value in values if value is not None]
    if not values:
        return "no value"
    low, high = min(values), max(values)
    if low == high:
        return f"{low:.{digits}f}"
    return f"{low:.{digits}f} to {high:.{digits}f}"


def cell(value, digits):
    return "no value" if value is None else f"{value:.{digits}f}"


def summary_rows(runs):
    groups = {}
    for run in sorted(runs, key=order):
        kind = "nominal" if run.sample is None else "mismatch"
        groups.setdefault((run.corner, kind), []).append(run)
    rows = []
    for (corner, kind), members in groups.items():
        values = lambda name, supply=None: [run.value(name, supply) for run in members]  # noqa: E731
        f0 = [value for supply in SUPPLIES for value in values("f0_khz", supply)]
        q = [value for supply in SUPPLIES for value in values("q", supply)]
        failed = sum(1 for run in members if run.problems)
        rows.append(
            f"| {corner} | {kind} | {len(members)} | {span(values('f0_untrimmed_khz'), 1)} | "
            f"{span(values('fcode'), 0)} | {span(values('qcode'), 0)} | {span(f0, 1)} | {span(q, 3)} | {failed} |"
        )
    return rows


def spread_line(runs):
    untrimmed = [run.value("f0_untrimmed_khz") for run in runs if run.sample is not None]
    untrimmed = [value for value in untrimmed if value is not None]
    if len(untrimmed) < 2:
        return []
    mean, sigma = statistics.fmean(untrimmed), statistics.stdev(untrimmed)
    return [
        f"Over the {len(untrimmed)} mismatch samples that gave a value, the untrimmed f0 has a mean of "
        f"{mean:.1f} kHz and a sigma of {sigma:.2f} kHz ({100 * sigma / mean:.2f} %).",
        "",
    ]


def least_margin(run):
    """The conveyors' least margin over both tones, as text with its mode and device."""
    if not run.margins:
        return "no value"
    mode, (mv, device) = min(run.margins.items(), key=lambda item: item[1][0])
    return f"{mv:.0f} ({mode}, {device})"


def die_row(run):
    f0 = " / ".join(cell(run.value("f0_khz", supply), 1) for supply in SUPPLIES)
    q = " / ".join(cell(run.value("q", supply), 3) for supply in SUPPLIES)
    return (
        f"| {run.label} | {cell(run.value('f0_untrimmed_khz'), 1)} | {cell(run.value('fcode'), 0)} | "
        f"{cell(run.value('qcode'), 0)} | {f0} | {q} | {cell(run.value('ap_flat_trimmed_db'), 2)} | "
        f"{least_margin(run)} | {cell(run.value('sweeps'), 0)} | `{run.name}` |"
    )


def describe(base, runs):
    parts = []
    for group, corners in GROUPS.items():
        names = []
        for corner in corners:
            samples = [run.sample for run in runs if run.corner == corner and run.sample is not None]
            names.append(f"{corner} and its samples 1 to {max(samples)}" if samples else corner)
        parts.append(f"{base / group} ({', '.join(names)})")
    return " and ".join(parts)


def render(base, runs):
    runs = sorted(runs, key=order)
    worst_f0 = worst(runs, "f0_khz", F_TARGET / 1e3)
    worst_q = worst(runs, "q", Q_TARGET)
    text = [
        "# Trim sweep",
        "",
        f"Generated by trim/sweep_report.py (`make trim-sweep`) from the {len(runs)} runs of the {BENCH} bench in "
        f"{describe(base, runs)}; do not edit by hand.",
        "",
        "Each die is trimmed at 3.3 V and 27 C by the production trim (`python3 -m trim`), which sets the F code on",
        "the low-pass f0 at Q code 15 and then the Q code on the band-pass bandwidth. The codes are then held",
        f"while f0 and Q are read at 3.0, 3.3 and 3.6 V, against limits of {F0_LIMITS[0]:g} to {F0_LIMITS[1]:g} kHz "
        f"and {Q_LIMITS[0]:g} to {Q_LIMITS[1]:g}.",
        "",
        "## Summary",
        "",
        "| corner | kind | dice | untrimmed f0 (kHz) | F code | Q code | trimmed f0 (kHz) | Q | failed |",
        "|---|---|---|---|---|---|---|---|---|",
        *summary_rows(runs),
        "",
        *spread_line(runs),
    ]
    if worst_f0:
        run, supply, value = worst_f0
        text.append(f"The trimmed f0 lies farthest from {F_TARGET / 1e3:g} kHz at {value:.3f} kHz ({run.label}, {supply} V).")
    if worst_q:
        run, supply, value = worst_q
        text.append(f"The trimmed Q lies farthest from {Q_TARGET:g} at {value:.4f} ({run.label}, {supply} V).")
    text += [
        "",
        "## Dice",
        "",
        "| die | untrimmed f0 (kHz) | F code | Q code | f0 at 3.0 / 3.3 / 3.6 V (kHz) | Q at 3.0 / 3.3 / 3.6 V "
        "| all-pass flatness (dB) | conveyor margin (mV) | sweeps | run |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *[die_row(run) for run in runs],
        "",
        "## Failures",
        "",
    ]
    failed = [run for run in runs if run.problems]
    if failed:
        text += ["| die | run | failure |", "|---|---|---|"]
        text += [f"| {run.label} | `{run.name}` | {problem} |" for run in failed for problem in run.problems]
    else:
        text.append("Every run gave every value, within the limits.")
    return "\n".join(text) + "\n"


def main(argv):
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    base, report = Path(argv[0]), Path(argv[1])
    try:
        if not base.is_dir():
            raise ReportError(f"{base} is missing")
        runs = []
        for group in GROUPS:
            found = read_group(base, group)
            print(f"read {base / group}: {len(found)} runs")
            runs += found
    except ReportError as error:
        print(f"sweep_report: {error}", file=sys.stderr)
        return 1
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(render(base, runs))
    failures = sum(1 for run in runs if run.problems)
    print(f"wrote {report}: {len(runs)} runs, {failures} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
