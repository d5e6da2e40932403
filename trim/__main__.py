"""Production trim of one die"""

import argparse
import sys
from pathlib import Path

from measure.response import MeasureError

from .engine import SimulationError
from .procedure import TRIM_SUPPLY, TRIM_TEMP, check_trimmed, trim_die
from .search import CodeLawError, TrimError, TrimRangeError
from .tester import FolderTester, MacroTester, RecordingTester

OUT_OF_RANGE = 1
USAGE = 2
CODE_LAW = 3
GARBLED = 4
SIMULATOR = 5


EPILOG = """\
The folder tester reads recorded sweeps in the format given in trim/tester.py. The macro
tester simulates the transistor macro in ngspice, with the model header and the cell
netlist of a sign-off run, and --record writes each of its sweeps to a folder that the
folder tester can read again.

exit status:
  0  the die is trimmed and within its limits
  1  the die is out of trim range, or still outside its limits after trim
  2  the command line is wrong
  3  the code law is not monotonic (codes swapped, or a bank's bit order reversed)
  4  a sweep is missing, truncated or garbled, or gives no figure
  5  the simulator failed
"""


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m trim",
        description="Trim the F and Q codes of one die at 3.3 V and 27 C.",
        epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    testers = parser.add_subparsers(dest="tester", required=True)
    folder = testers.add_parser("folder", help="recorded sweeps, one file a sweep")
    folder.add_argument("folder", type=Path)
    macro = testers.add_parser("macro", help="the transistor macro in ngspice")
    macro.add_argument("--header", type=Path, required=True, help="model header of a sign-off run")
    macro.add_argument("--netlist", type=Path, required=True, help="cell netlist of a sign-off run")
    macro.add_argument("--run-dir", type=Path, required=True, help="folder for the deck and the ngspice log")
    macro.add_argument("--supply", type=float, default=TRIM_SUPPLY, help="VDDA in V")
    macro.add_argument("--temp", type=float, default=TRIM_TEMP, help="temperature in C")
    macro.add_argument("--record", type=Path, help="folder to write every sweep to")
    args = parser.parse_args(argv)
    if args.tester == "macro":
        for name in ("header", "netlist"):
            if not getattr(args, name).is_file():
                parser.error(f"--{name} {getattr(args, name)} is not a file")
    return args


def open_tester(args):
    if args.tester == "folder":
        return FolderTester(args.folder)
    from .macro import Macro

    args.run_dir.mkdir(parents=True, exist_ok=True)
    tester = MacroTester(Macro(args.run_dir, args.header.resolve(), args.netlist.resolve()), args.supply, args.temp)
    if args.record:
        tester = RecordingTester(tester, args.record)
    return tester


def refuse(status, kind, error):
    print(f"trim: {kind}: {error}", file=sys.stderr)
    return status


def main(argv=None):
    args = parse(argv)
    try:
        tester = open_tester(args)
        result = trim_die(tester, report=print)
        check_trimmed(result)
    except TrimRangeError as error:
        return refuse(OUT_OF_RANGE, "die out of trim range", error)
    except CodeLawError as error:
        return refuse(CODE_LAW, "code law fault", error)
    except (MeasureError, TrimError) as error:
        return refuse(GARBLED, "unusable sweep", error)
    except SimulationError as error:
        return refuse(SIMULATOR, "simulation failed", error)

    print(f"fcode = {result.fcode}")
    print(f"qcode = {result.qcode}")
    print(f"f0_khz = {result.f0 / 1e3:.3f}")
    print(f"q = {result.q:.4f}")
    print(f"bandwidth_khz = {result.bandwidth / 1e3:.3f}")
    print(f"sweeps = {result.sweeps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
