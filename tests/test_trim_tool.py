"""Tests of the trim command on recorded sweeps of synthetic dice"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import trim_runs  # noqa: E402
from trim_sweeps import F_NOM, GARBLES, Q_START, REVERSED, Die, brackets, write_die  # noqa: E402

from trim import sweep_report  # noqa: E402
from trim.macro import production_trim  # noqa: E402
from trim.procedure import trim_die  # noqa: E402
from trim.tester import FolderTester, RecordingTester, read_sweep, sweep_name  # noqa: E402

OUT_OF_RANGE, USAGE, CODE_LAW, GARBLED = 1, 2, 3, 4


def run_tool(*args):
    result = subprocess.run(
        [sys.executable, "-m", "trim", *map(str, args)], cwd=ROOT, capture_output=True, text=True, timeout=120
    )
    print(f"  exit {result.returncode}: {result.stderr.strip() or result.stdout.splitlines()[-1]}")
    return result


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            found[name] = float(value)
    return found


# Dice whose nearer code is the lower or the upper one of each bracket, in every pairing
GOOD_DICE = {
    "F lower, Q lower": (Die(rc=0.83, r1=1.10), ("lower", "lower")),
    "F lower, Q upper": (Die(rc=1.18, r1=0.90), ("lower", "upper")),
    "F upper, Q lower": (Die(rc=1.16, r1=1.10), ("upper", "lower")),
    "F upper, Q upper": (Die(rc=0.92, r1=1.05), ("upper", "upper")),
}


@pytest.mark.parametrize("name", GOOD_DICE)
def test_tool_finds_known_codes(tmp_path, name):
    die, sides = GOOD_DICE[name]
    fcode, qcode, f0, q = die.expected()
    print(f"die rc {die.rc}, r1 {die.r1} ({name}): expect F {fcode}, Q {qcode}")
    (_, f_side, f_margin), (_, q_side, q_margin) = brackets(die)
    assert (f_side, q_side) == sides
    assert min(f_margin, q_margin) > 0.3

    result = run_tool("folder", write_die(tmp_path / "die", die))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert (found["fcode"], found["qcode"]) == (fcode, qcode)
    assert found["f0_khz"] == pytest.approx(f0 / 1e3, rel=2e-3)
    assert found["q"] == pytest.approx(q, rel=5e-3)
    assert 8 <= found["sweeps"] <= 16


def test_tool_and_production_trim_agree(tmp_path):
    die = Die(rc=1.18, r1=0.90)
    folder = write_die(tmp_path / "die", die)
    print("production_trim on a stand-in macro against python3 -m trim on the same die")

    class StandIn:
        def __init__(self):
            self.sweeps, self.settings = 0, {}

        def set(self, temp=None, **params):
            self.settings.update(params, temp=temp)

        def sweep(self, mode, fcode, qcode):
            self.sweeps += 1
            return read_sweep(folder / sweep_name(mode, fcode, qcode))

    macro = StandIn()
    codes = production_trim(macro)
    assert macro.settings == dict(vsup=3.3, temp=27.0)
    found = figures(run_tool("folder", folder).stdout)
    assert codes == (found["fcode"], found["qcode"]) == die.expected()[:2]


def test_sweep_count_is_every_file_read(tmp_path, monkeypatch):
    folder = write_die(tmp_path / "die", Die(rc=0.92, r1=1.05))
    print("the count of sweeps against the files the folder tester opened")
    opened = []
    real = read_sweep

    def counting(path, *args):
        opened.append(Path(path).name)
        return real(path, *args)

    monkeypatch.setattr("trim.tester.read_sweep", counting)
    tester = FolderTester(folder)
    result = trim_die(tester)
    assert result.sweeps == tester.sweeps == len(opened)
    print(f"  {len(opened)} sweeps, {len(set(opened))} distinct")
    assert len(set(opened)) == len(opened)


def test_recorded_sweeps_replay_to_the_same_codes(tmp_path):
    die = Die(rc=0.83, r1=1.10)
    source = FolderTester(write_die(tmp_path / "die", die))
    print("record every sweep of a trim, then trim again from the record alone")
    first = trim_die(RecordingTester(source, tmp_path / "record"))
    again = trim_die(FolderTester(tmp_path / "record"))
    assert (first.fcode, first.qcode, first.f0, first.q) == (again.fcode, again.qcode, again.f0, again.q)
    assert len(list((tmp_path / "record").iterdir())) == first.sweeps


# Dice that must be refused with one message and a non-zero exit
FAULTY_DICE = {
    "F and Q codes swapped": (Die(rc=1.0, r1=1.0, swapped=True), CODE_LAW, "does not fall"),
    "F bank bits reversed": (Die(rc=1.0, r1=1.0, f_bits=REVERSED), CODE_LAW, "not monotonic"),
    "Q bank bits reversed": (Die(rc=1.0, r1=1.0, q_bits=REVERSED), CODE_LAW, "not monotonic"),
    "F bank top bits swapped": (Die(rc=1.15, r1=1.0, f_bits=(0, 1, 2, 4, 3)), CODE_LAW, "from code 8"),
    "f0 above the bank": (Die(rc=0.70), OUT_OF_RANGE, "beyond code 31"),
    "f0 below the bank": (Die(rc=1.45), OUT_OF_RANGE, "beyond code 0"),
    "bandwidth above the bank": (Die(r1=0.70), OUT_OF_RANGE, "beyond code 31"),
    "bandwidth below the bank": (Die(r1=1.45), OUT_OF_RANGE, "beyond code 0"),
    "f0 between coarse codes": (Die(rc=1.0068, f_bank=(0.4, 2.0)), OUT_OF_RANGE, "trimmed f0"),
}


@pytest.mark.parametrize("name", FAULTY_DICE)
def test_tool_refuses_faulty_die(tmp_path, name):
    die, status, message = FAULTY_DICE[name]
    print(f"{name}: expect exit {status} naming '{message}'")
    result = run_tool("folder", write_die(tmp_path / "die", die))
    assert result.returncode == status
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert "fcode" not in result.stdout


def test_swapped_top_bits_pass_the_neighbour_check():
    print("the F law with its top bits swapped is in order around the chosen code")
    die = Die(rc=1.15, f_bits=(0, 1, 2, 4, 3))
    f0 = [die.f0(code, Q_START) for code in (6, 7, 8)]
    assert f0[0] > F_NOM >= f0[2] and f0[0] > f0[1] > f0[2]
    assert die.f0(16, Q_START) > die.f0(8, Q_START)


# Each garble on the first sweep of each trim stage
GARBLED_FILES = {"low-pass": lambda die: ("lp", 16, Q_START), "band-pass": lambda die: ("bp", die.nearest_f(), 16)}


@pytest.mark.parametrize("stage", GARBLED_FILES)
@pytest.mark.parametrize("garble", GARBLES)
def test_tool_refuses_garbled_sweep(tmp_path, garble, stage):
    die = Die(rc=1.18, r1=0.90)
    folder = write_die(tmp_path / "die", die)
    name = sweep_name(*GARBLED_FILES[stage](die))
    action, message = GARBLES[garble]
    print(f"{garble} in {name}")
    action(folder / name)
    result = run_tool("folder", folder)
    assert result.returncode == GARBLED
    assert name in result.stderr and message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_tool_refuses_missing_folder(tmp_path):
    print("a folder that does not exist")
    result = run_tool("folder", tmp_path / "absent")
    assert result.returncode == GARBLED
    assert "no such folder" in result.stderr


@pytest.mark.parametrize(
    "args, message",
    [((), "required"), (("macro", "--header", "none.spice", "--netlist", "none.spice", "--run-dir", "x"), "not a file")],
)
def test_tool_usage_errors(args, message):
    print(f"command line {' '.join(args) or '(empty)'}")
    result = run_tool(*args)
    assert result.returncode == USAGE
    assert message in result.stderr


# Sweep report on run folders written at run time


def run_report(base, report):
    result = subprocess.run(
        [sys.executable, "trim/sweep_report.py", str(base), str(report)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    print(f"  exit {result.returncode}: {(result.stderr or result.stdout).strip().splitlines()[-1]}")
    return result


def test_sweep_report_lists_every_die_and_failure(tmp_path):
    print("report on two corners, tt and four samples with three failures")
    base = trim_runs.write_tree(tmp_path / "trim-sweep")
    report = tmp_path / "results" / "trim-sweep.md"
    result = run_report(base, report)
    assert result.returncode == 0, result.stderr
    text = report.read_text()
    lines = text.splitlines()
    assert lines[0] == "# Trim sweep"
    assert lines[2].startswith("Generated by trim/sweep_report.py")
    assert f"{base / 'corners'} (ss_cold, ff_hot)" in lines[2] and "tt and its samples 1 to 4" in lines[2]
    for untrimmed in ("819.7", "1188.4", "978.5", "971.5", "975.4", "969.9"):
        assert f"| {untrimmed} |" in text
    assert "| ff_hot | 1188.4 | 27 | 30 | 986.0 / 988.1 / 989.0 |" in text
    failures = text.split("## Failures", 1)[1]
    assert "| tt sample 2 | `tt/tt_temp_27_sample_2` | trim.search.TrimRangeError: f0 target" in failures
    assert "| tt sample 2 | `tt/tt_temp_27_sample_2` | no value for fcode, qcode" in failures
    assert "Q 1.7912 at 3.0 V lies outside 1.8 to 2.2" in failures
    assert (
        "no value for f0_move_over_q_pct, bw_move_over_f_pct, ap_flat_trimmed_db, sweeps, f0_khz at 3.6 V, q at 3.6 V, "
        "conveyor margin in lp, conveyor margin in hp" in failures
    )
    assert "| 78 (lp, xdvcc2.xstage.xmnx) |" in text
    assert "ss_cold" not in failures and "| tt |" not in failures
    assert "The trimmed f0 lies farthest from 1000 kHz at 986.000 kHz (ff_hot, 3.0 V)" in text
    assert "The trimmed Q lies farthest from 2 at 1.7912 (tt sample 3, 3.0 V)" in text


def report_run(f0s, qs, label):
    run = sweep_report.Run("tt", f"tt/{label}", "tt", None)
    run.supplies = {supply: {"f0_khz": f0, "q": q} for supply, f0, q in zip(sweep_report.SUPPLIES, f0s, qs)}
    return run


@pytest.mark.parametrize("flip", [False, True])
def test_sweep_report_worst_in_both_orders(flip):
    print(f"worst f0 and Q with the dice {'reversed' if flip else 'in order'}")
    high = report_run((1012.0, 1003.0, 1001.0), (2.05, 2.01, 2.00), "high")
    low = report_run((999.0, 990.0, 986.0), (1.99, 1.97, 1.96), "low")
    runs = [low, high] if flip else [high, low]
    assert sweep_report.worst(runs, "f0_khz", 1000.0)[1:] == ("3.6", 986.0)
    assert sweep_report.worst(runs, "q", 2.0)[1:] == ("3.0", 2.05)


@pytest.mark.parametrize(
    "case, message",
    [
        ("unparsed line", "unparsed line 'f0 is 1000 kHz'"),
        ("non-numeric figure", "fcode is not a number"),
        ("unknown figure", "unexpected figure 'gain_db'"),
        ("missing group", "corners/spec/trim is missing"),
        ("missing corner", "run folder of corner ff_hot is missing"),
        ("missing sample", "run folders of tt samples 3 are missing"),
        ("stray folder", "not a run folder of the trim bench"),
    ],
)
def test_sweep_report_fails_on_unreadable_tree(tmp_path, case, message):
    print(f"report on a tree with a {case}")
    runs = dict(trim_runs.RUNS)
    good = runs["tt/tt_temp_27"]
    if case == "unparsed line":
        runs["tt/tt_temp_27_sample_1"] = good + "f0 is 1000 kHz\n"
    elif case == "non-numeric figure":
        runs["tt/tt_temp_27_sample_1"] = good.replace("fcode = 14", "fcode = fourteen")
    elif case == "unknown figure":
        runs["tt/tt_temp_27_sample_1"] = good + "gain_db = 0.1\n"
    elif case == "missing group":
        runs = {name: log for name, log in runs.items() if not name.startswith("corners/")}
    elif case == "missing corner":
        del runs["corners/ff_hot_temp_27"]
    elif case == "missing sample":
        del runs["tt/tt_temp_27_sample_3"]
    elif case == "stray folder":
        runs["tt/tt_temp_27_vdd_3"] = good
    base = trim_runs.write_tree(tmp_path / "trim-sweep", runs)
    report = tmp_path / "trim-sweep.md"
    result = run_report(base, report)
    assert result.returncode == 1
    assert message in result.stderr
    assert not report.exists()


def test_sweep_report_lists_a_run_without_log(tmp_path):
    print("a run folder whose bench left no output")
    runs = dict(trim_runs.RUNS, **{"tt/tt_temp_27_sample_1": None})
    base = trim_runs.write_tree(tmp_path / "trim-sweep", runs)
    result = run_report(base, tmp_path / "trim-sweep.md")
    assert result.returncode == 0
    assert "| tt sample 1 | `tt/tt_temp_27_sample_1` | the run left no command.log |" in (tmp_path / "trim-sweep.md").read_text()
