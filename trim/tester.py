"""Testers that give the trim the measured responses of one die

A tester has sweep(mode, fcode, qcode), which returns the frequency in Hz and the complex
response VOUT/VIN of the die in one mode (lp, hp, bp, bs or ap) with the F and Q trim pins
at the given codes, and sweeps, the number of sweeps asked for so far.

Recorded sweep files
--------------------
A folder of recorded sweeps holds one die, one file a sweep, named MODE_fFF_qQQ.txt with
the codes as two decimal digits (lp_f14_q15.txt is the low-pass sweep at F code 14 and Q
code 15). A file is ASCII text. Its first line is the header

    gunbiq-sweep mode=lp fcode=14 qcode=15 points=301

which must agree with the file name, and it is followed by exactly that number of point
lines. A point line holds three numbers separated by blanks: the frequency in Hz, then
the real and the imaginary part of VOUT/VIN. Frequencies are positive and strictly
increasing, every value is finite, and every line ends with a line feed, so a file that
was cut short is refused. A sweep needs 8 points or more, and the trim's fits need
enough of them between 0.3 and 3 times f0 (the macro's sweep has 50 a decade from
10 kHz to 20 MHz).
"""

import re
from pathlib import Path

import numpy as np

from measure.response import MODES, MeasureError, check_response

from .procedure import TRIM_SUPPLY, TRIM_TEMP
from .search import CODE_MAX

MAGIC = "gunbiq-sweep"
HEADER_KEYS = ("mode", "fcode", "qcode", "points")
NAME_PATTERN = re.compile(r"^(lp|hp|bp|bs|ap)_f(\d\d)_q(\d\d)\.txt$")


class SweepFileError(MeasureError):
    """A recorded sweep that is missing, truncated or garbled."""


def check_codes(mode, fcode, qcode):
    if mode not in MODES:
        raise ValueError(f"unknown mode {mode!r}")
    for name, code in (("F", fcode), ("Q", qcode)):
        if not isinstance(code, (int, np.integer)) or not 0 <= code <= CODE_MAX:
            raise ValueError(f"{name} code {code!r} is not a code from 0 to {CODE_MAX}")


def sweep_name(mode, fcode, qcode):
    check_codes(mode, fcode, qcode)
    return f"{mode}_f{fcode:02d}_q{qcode:02d}.txt"


def write_sweep(folder, mode, fcode, qcode, freq, h):
    """Write one sweep in the recorded format; returns its path."""
    freq, h = check_response(freq, h)
    lines = [f"{MAGIC} mode={mode} fcode={fcode} qcode={qcode} points={freq.size}"]
    lines += [f"{f:.17g} {value.real:.17g} {value.imag:.17g}" for f, value in zip(freq, h)]
    path = Path(folder) / sweep_name(mode, fcode, qcode)
    path.write_text("\n".join(lines) + "\n", encoding="ascii")
    return path


def _header(path, line):
    words = line.split()
    if not words or words[0] != MAGIC:
        raise SweepFileError(f"{path}: line 1 is not a {MAGIC} header")
    fields = {}
    for word in words[1:]:
        key, sep, value = word.partition("=")
        if not sep or key not in HEADER_KEYS or key in fields:
            raise SweepFileError(f"{path}: line 1 has a bad header field {word!r}")
        fields[key] = value
    missing = [key for key in HEADER_KEYS if key not in fields]
    if missing:
        raise SweepFileError(f"{path}: line 1 lacks {', '.join(missing)}")
    for key in ("fcode", "qcode", "points"):
        if not fields[key].isdigit():
            raise SweepFileError(f"{path}: line 1 has a non-numeric {key} {fields[key]!r}")
        fields[key] = int(fields[key])
    return fields


def read_sweep(path, mode=None, fcode=None, qcode=None):
    """Frequency and complex response of one recorded sweep, refusing any garbled file."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("ascii")
    except FileNotFoundError:
        raise SweepFileError(f"{path}: sweep file is missing") from None
    except UnicodeDecodeError as error:
        raise SweepFileError(f"{path}: byte {error.start} is not ASCII text") from None
    except OSError as error:
        raise SweepFileError(f"{path}: cannot be read ({error.strerror})") from None
    if not text:
        raise SweepFileError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise SweepFileError(f"{path}: last line is cut (no line feed at the end)")
    lines = text[:-1].split("\n")

    # Check the header against the file name and the asked codes
    fields = _header(path, lines[0])
    wanted = [dict(mode=mode, fcode=fcode, qcode=qcode)]
    named = NAME_PATTERN.match(path.name)
    if named:
        wanted.append(dict(mode=named.group(1), fcode=int(named.group(2)), qcode=int(named.group(3))))
    for want in wanted:
        for key, value in want.items():
            if value is not None and fields[key] != value:
                raise SweepFileError(f"{path}: header gives {key}={fields[key]}, expected {value}")

    # Count the points
    points = lines[1:]
    if len(points) != fields["points"]:
        raise SweepFileError(f"{path}: holds {len(points)} points, header says {fields['points']} (truncated file)")

    # Parse every point line
    data = np.empty((len(points), 3))
    for row, line in enumerate(points):
        number = row + 2
        words = line.split()
        if len(words) != 3:
            raise SweepFileError(f"{path}: line {number} holds {len(words)} fields, expected 3")
        try:
            data[row] = [float(word) for word in words]
        except ValueError:
            raise SweepFileError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if not np.all(np.isfinite(data[row])):
            raise SweepFileError(f"{path}: line {number} holds a non-finite value: {line.strip()!r}")
        if data[row, 0] <= 0:
            raise SweepFileError(f"{path}: line {number} has a frequency that is not positive")
        if row and data[row, 0] <= data[row - 1, 0]:
            raise SweepFileError(f"{path}: line {number} has a frequency that does not rise above line {number - 1}")

    try:
        return check_response(data[:, 0], data[:, 1] + 1j * data[:, 2])
    except MeasureError as error:
        raise SweepFileError(f"{path}: {error}") from None


class FolderTester:
    """Recorded sweeps of one die, read from a folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise SweepFileError(f"{self.folder}: no such folder of recorded sweeps")
        self.sweeps = 0

    def sweep(self, mode, fcode, qcode):
        self.sweeps += 1
        return read_sweep(self.folder / sweep_name(mode, fcode, qcode), mode, fcode, qcode)


class MacroTester:
    """The transistor macro in ngspice, held at the trim supply and temperature."""

    def __init__(self, macro, supply=TRIM_SUPPLY, temp=TRIM_TEMP):
        self.macro = macro
        macro.set(vsup=supply, temp=temp)

    @property
    def sweeps(self):
        return self.macro.sweeps

    def sweep(self, mode, fcode, qcode):
        check_codes(mode, fcode, qcode)
        return check_response(*self.macro.sweep(mode, fcode, qcode))


class RecordingTester:
    """Another tester whose every sweep is also written to a folder in the recorded format."""

    def __init__(self, tester, folder):
        self.tester = tester
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    @property
    def sweeps(self):
        return self.tester.sweeps

    def sweep(self, mode, fcode, qcode):
        freq, h = self.tester.sweep(mode, fcode, qcode)
        write_sweep(self.folder, mode, fcode, qcode, freq, h)
        return freq, h
