"""Tests of the LU.b and wide-line spacing checker"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECKER = ROOT / "layout" / "rules.py"
GENERATOR = ROOT / "tests" / "cases" / "rules_cases.py"

RULES = ["LU.b", "M1.e", "M2.e", "M3.e", "M4.e", "M5.e",
         "M1.f", "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]
ORDERS = {"left", "right", "below", "above"}


def has_klayout(python):
    result = subprocess.run([python, "-c", "import klayout.db"], capture_output=True)
    return result.returncode == 0


@pytest.fixture(scope="session")
def python():
    # Use this interpreter when it has klayout, otherwise the EDA one
    candidates = [sys.executable, os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python"]
    for candidate in candidates:
        if candidate and Path(candidate).exists() and has_klayout(candidate):
            print(f"klayout found with {candidate}")
            return candidate
    pytest.fail("no Python with the klayout module (tried python3, $PYTHON_EXE, /opt/eda/bin/python)")


@pytest.fixture(scope="session")
def cases(python, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules_cases")
    print(f"drawing cases in {folder}")
    result = subprocess.run([python, str(GENERATOR), str(folder)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, "case generator failed"
    with open(folder / "cases.json") as stream:
        return folder, json.load(stream)


def check(python, *paths, env=None):
    result = subprocess.run([python, str(CHECKER), *map(str, paths)],
                            capture_output=True, text=True, env=env)
    return result.returncode, result.stdout + result.stderr


def sections(output):
    """Split the checker's output into the lines printed for each file."""
    found, current = {}, None
    for line in output.splitlines():
        if line.startswith("rules: reading "):
            current = line[len("rules: reading "):]
            found[current] = []
        elif current is not None:
            found[current].append(line)
    return found


def hit_rules(lines):
    return {line.split()[1] for line in lines if line.strip().startswith("hit ")}


@pytest.mark.parametrize("rule", RULES)
def test_legal_cases_pass(python, cases, rule):
    folder, table = cases
    legal = [case for case in table if case["rule"] == rule and case["expect"] == "pass"]
    assert {case["order"] for case in legal} == ORDERS
    print(f"{rule}: {len(legal)} just-legal cases")

    paths = [folder / case["file"] for case in legal]
    code, output = check(python, *paths)
    found = sections(output)
    for case, path in zip(legal, paths):
        lines = found.get(str(path))
        assert lines is not None, f"{case['file']} was not checked"
        assert f"result {path}: PASS" in lines, f"{case['file']}:\n" + "\n".join(lines)
    assert code == 0, output


@pytest.mark.parametrize("rule", RULES)
def test_illegal_cases_are_caught(python, cases, rule):
    folder, table = cases
    illegal = [case for case in table if case["rule"] == rule and case["expect"] == "hit"]
    assert {case["order"] for case in illegal} == ORDERS

    # Run each case alone, so that every one must set the exit code
    for case in illegal:
        print(f"{rule}: {case['variant']} {case['order']}")
        code, output = check(python, folder / case["file"])
        lines = sections(output)[str(folder / case["file"])]
        assert code == 1, output
        assert hit_rules(lines) == {rule}, output
        assert all(case["layer"] in line for line in lines if line.strip().startswith("hit ")), output


def test_missing_gds_fails(python, tmp_path):
    print("checking a GDS that does not exist")
    code, output = check(python, tmp_path / "absent.gds")
    assert code == 2, output
    assert "does not exist" in output


def test_garbled_gds_fails(python, tmp_path):
    print("checking a text file, an empty file and a cut GDS")
    text = tmp_path / "garbled.gds"
    text.write_text("this is not a GDS stream\n")
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    for path in (text, empty):
        code, output = check(python, path)
        assert code == 2, output
        assert f"result {path}: ERROR" in output


def test_cut_gds_fails(python, cases, tmp_path):
    folder, table = cases
    whole = (folder / table[0]["file"]).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    code, output = check(python, cut)
    assert code == 2, output


def test_error_outranks_hits(python, cases, tmp_path):
    folder, table = cases
    illegal = next(case for case in table if case["expect"] == "hit")
    print("checking an illegal case together with a missing file")
    code, output = check(python, folder / illegal["file"], tmp_path / "absent.gds")
    assert code == 2, output
    assert f"result {folder / illegal['file']}: FAIL" in output


def test_missing_kit_fails(python, cases, tmp_path):
    folder, table = cases
    print("checking with PDK_ROOT set to a folder without the kit")
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    code, output = check(python, folder / table[0]["file"], env=env)
    assert code == 2, output
    assert "layer map" in output
