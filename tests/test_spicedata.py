"""Tests of the wrdata reader on files written here."""

import numpy as np
import pytest

from measure.response import MeasureError
from measure.spicedata import read_ac, read_tran


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{v:.8e}" for v in row) for row in rows) + "\n")


def test_reads_complex_ac(tmp_path):
    print("AC file of one vector")
    rows = [(1e3 * k, 0.5 * k, -0.25 * k) for k in range(1, 11)]
    write(tmp_path / "ac.txt", rows)
    freq, h = read_ac(tmp_path / "ac.txt")
    assert freq[2] == 3e3
    assert h[3] == pytest.approx(2.0 - 1.0j)


def test_reads_two_transient_vectors(tmp_path):
    print("transient file with two vectors on one time column")
    rows = [(1e-9 * k, 1.0 + k, 2.0 - k) for k in range(10)]
    write(tmp_path / "tr.txt", rows)
    t, (a, b) = read_tran(tmp_path / "tr.txt", 2)
    assert t[-1] == pytest.approx(9e-9)
    assert a[4] == 5.0 and b[4] == -2.0


@pytest.mark.parametrize("content", ["", "1 2 3\n" * 3, "1 2 3\n" * 9 + "1 2\n", "1 x 3\n" * 9, "1 nan 3\n" * 9])
def test_garbled_files_fail(tmp_path, content):
    print(f"garbled file: {content[:12]!r}")
    (tmp_path / "bad.txt").write_text(content)
    with pytest.raises(MeasureError):
        read_ac(tmp_path / "bad.txt")


def test_missing_file_fails(tmp_path):
    print("missing file")
    with pytest.raises(MeasureError):
        read_ac(tmp_path / "none.txt")
