"""Recorded sweeps of synthetic dice with known trim codes

A die is an ideal biquad with one extra real pole at 30 MHz. Its f0 is F_NOM/(rc * bank(F))
and its bandwidth F_NOM/(Q_NOM * rc * r1 * bank(Q)), where rc is the spread of R2, R3 and
the capacitors, r1 the spread of R1 against R2 and R3, and bank(code) runs from 0.75 to
1.25 of nominal over codes 0 to 31. Run it as a script to write one die's folder.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.response import ideal  # noqa: E402
from trim.tester import write_sweep  # noqa: E402

F_NOM = 1.0e6
Q_NOM = 2.0
Q_START = 15
CODES = range(32)
POLE_HZ = 30e6
STRAIGHT = (0, 1, 2, 3, 4)
REVERSED = (4, 3, 2, 1, 0)

# Points as the macro's sweep: 50 a decade from 10 kHz, up to 20 MHz
FREQ = 1e4 * 10 ** (np.arange(166) / 50)


def bank(code, low=0.75, high=1.25):
    return low + (high - low) * code / 31


def wire(code, bits):
    """The bank code that a pin code reaches when pin bit k drives bank bit bits[k]."""
    return sum(((code >> k) & 1) << bits[k] for k in range(5))


@dataclass(frozen=True)
class Die:
    rc: float = 1.0
    r1: float = 1.0
    f_bits: tuple = STRAIGHT
    q_bits: tuple = STRAIGHT
    swapped: bool = False
    f_bank: tuple = (0.75, 1.25)

    def banks(self, fcode, qcode):
        if self.swapped:
            fcode, qcode = qcode, fcode
        return bank(wire(fcode, self.f_bits), *self.f_bank), bank(wire(qcode, self.q_bits))

    def f0(self, fcode, qcode):
        f_bank, _ = self.banks(fcode, qcode)
        return F_NOM / (self.rc * f_bank)

    def bandwidth(self, fcode, qcode):
        _, q_bank = self.banks(fcode, qcode)
        return F_NOM / (Q_NOM * self.rc * self.r1 * q_bank)

    def response(self, mode, fcode, qcode):
        f0 = self.f0(fcode, qcode)
        q = f0 / self.bandwidth(fcode, qcode)
        return ideal(mode, FREQ, f0, q) / (1.0 + 1j * FREQ / POLE_HZ)

    def nearest_f(self):
        return min(CODES, key=lambda code: abs(math.log(self.f0(code, Q_START) / F_NOM)))

    def nearest_q(self):
        fcode = self.nearest_f()
        target = self.f0(fcode, Q_START) / Q_NOM
        return min(CODES, key=lambda code: abs(math.log(self.bandwidth(fcode, code) / target)))

    def expected(self):
        """F and Q codes, trimmed f0 and Q of the ideal die."""
        fcode, qcode = self.nearest_f(), self.nearest_q()
        f0 = self.f0(fcode, qcode)
        return fcode, qcode, f0, f0 / self.bandwidth(fcode, qcode)


def bracket(values, target):
    """Bracket of a falling figure around target: its lower code, the nearer side and the margin.

    The side is 'lower' when the figure at the lower code lies nearer to target, else 'upper'.
    The margin runs from 0 at a tie to 1 when one code meets target exactly, in code steps.
    """
    code = max(c for c in CODES[:-1] if values(c) >= target)
    here, there = (abs(math.log(values(c) / target)) for c in (code, code + 1))
    step = abs(math.log(values(code) / values(code + 1)))
    return code, "lower" if here < there else "upper", abs(here - there) / step


def brackets(die):
    """F and Q brackets of a die, as the trim meets them."""
    f_bracket = bracket(lambda code: die.f0(code, Q_START), F_NOM)
    fcode = die.nearest_f()
    q_bracket = bracket(lambda code: die.bandwidth(fcode, code), die.f0(fcode, Q_START) / Q_NOM)
    return f_bracket, q_bracket


def write_die(folder, die):
    """Write every sweep that the trim of this die can ask for; returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fcode = die.nearest_f()
    sweeps = {("lp", code, Q_START) for code in CODES}
    sweeps |= {(mode, fcode, code) for mode in ("lp", "bp") for code in CODES}
    for mode, f, q in sorted(sweeps):
        write_sweep(folder, mode, f, q, FREQ, die.response(mode, f, q))
    return folder


# Garbling of one recorded file

def _lines(path):
    return path.read_text().split("\n")[:-1]


def _write(path, lines, end="\n"):
    path.write_text("\n".join(lines) + end)


def drop_file(path):
    path.unlink()


def truncate(path, keep=100):
    lines = _lines(path)
    _write(path, lines[: keep + 1])


def too_few_points(path, keep=6):
    lines = _lines(path)
    header = lines[0].rsplit("points=", 1)[0] + f"points={keep}"
    _write(path, [header] + lines[1 : keep + 1])


def cut_last_line(path):
    text = path.read_text()
    path.write_text(text[: -12])


def non_numeric(path, line=50):
    lines = _lines(path)
    words = lines[line - 1].split()
    words[1] = words[1][:5] + "x" + words[1][6:]
    lines[line - 1] = " ".join(words)
    _write(path, lines)


def put_nan(path, line=50):
    lines = _lines(path)
    words = lines[line - 1].split()
    words[2] = "nan"
    lines[line - 1] = " ".join(words)
    _write(path, lines)


def not_increasing(path, line=60):
    lines = _lines(path)
    lines[line - 1], lines[line] = lines[line], lines[line - 1]
    _write(path, lines)


def other_codes(path):
    lines = _lines(path)
    words = lines[0].split()
    lines[0] = " ".join(word if not word.startswith("fcode=") else f"fcode={int(word[6:]) ^ 1}" for word in words)
    _write(path, lines)


GARBLES = {
    "missing file": (drop_file, "sweep file is missing"),
    "truncated": (truncate, "holds 100 points, header says 166"),
    "too few points": (too_few_points, "8 points or more"),
    "cut last line": (cut_last_line, "last line is cut"),
    "non-numeric": (non_numeric, "line 50 is not numeric"),
    "nan": (put_nan, "line 50 holds a non-finite value"),
    "not increasing": (not_increasing, "line 61 has a frequency that does not rise"),
    "header of other codes": (other_codes, "header gives fcode="),
}


def main(argv):
    if not 1 <= len(argv) <= 3:
        print("usage: trim_sweeps.py FOLDER [RC_SPREAD [R1_SPREAD]]", file=sys.stderr)
        return 2
    values = [float(value) for value in argv[1:]]
    die = Die(*values)
    write_die(argv[0], die)
    fcode, qcode, f0, q = die.expected()
    print(f"wrote {argv[0]}: rc {die.rc}, r1 {die.r1}, expected F code {fcode}, Q code {qcode}, "
          f"f0 {f0 / 1e3:.3f} kHz, Q {q:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
