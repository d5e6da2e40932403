#!/usr/bin/env python3
"""Model of the macro against its transistors"""

import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.netlist import ModelMacro  # noqa: E402
from model.params import ModelError, buffer_pole, conveyor, run_bench  # noqa: E402
from trim.macro import Macro  # noqa: E402

F_CODES = (0, 15, 31)
Q_CODE = 15
ALPHA_SCALE = 0.97
# f0 goes as the square root of alpha1 beta2 gamma1 gamma2
ALPHA_SHIFT_PCT = 100 * (math.sqrt(ALPHA_SCALE) - 1)
ALPHA_SHIFT_TOLERANCE_PCT = 0.3


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # Take the conveyor and buffer parameters from their benches at this corner
    print("conveyor parameters from the dvcc bench")
    element = conveyor(run_bench(ROOT / "benches" / "dvcc.sp", run_dir, header, netlist, "dvcc"))
    for name, value in element.items():
        print(f"{name} = {value:.6g}")
    pole = buffer_pole(run_bench(ROOT / "benches" / "loop.sp", run_dir, header, netlist, "loop"))
    print(f"obuf_pole = {pole:.6g}")

    # Sweep the transistor macro at the corner's own rail and temperature
    print("transistor macro")
    (run_dir / "transistor").mkdir(exist_ok=True)
    transistor = Macro(run_dir / "transistor", header, netlist)
    transistor.set(vsup=supply, temp=temp)
    f0_transistor = {code: transistor.f0(code, Q_CODE) for code in F_CODES}
    q_transistor = transistor.bandpass(15, Q_CODE)[0]

    # Sweep the model macro at the same codes
    print("model macro")
    model = ModelMacro(run_dir / "model", header, netlist, (element, element), pole)
    model.set(vsup=supply, temp=temp)
    f0_model = {code: model.f0(code, Q_CODE) for code in F_CODES}
    for code in F_CODES:
        deviation = 100 * (f0_model[code] / f0_transistor[code] - 1)
        print(f"fcode {code}: f0 transistors {f0_transistor[code] / 1e3:.2f} kHz, model {f0_model[code] / 1e3:.2f} kHz")
        print(f"f0_dev_pct = {deviation:.3f}")
        print(f"f0_err_pct = {abs(deviation):.3f}")
    q_model = model.bandpass(15, Q_CODE)[0]
    print(f"q_transistor = {q_transistor:.4f}")
    print(f"q_model = {q_model:.4f}")
    print(f"q_dev_pct = {100 * (q_model / q_transistor - 1):.3f}")

    # Scale alpha of DVCC1 and check that the model's f0 follows
    model.set(d1_alpha=f"{element['alpha'] * ALPHA_SCALE:.6g}")
    shift = 100 * (model.f0(15, Q_CODE) / f0_model[15] - 1)
    print(f"alpha1_shift_pct = {shift:.3f}")
    if abs(shift - ALPHA_SHIFT_PCT) > ALPHA_SHIFT_TOLERANCE_PCT:
        raise ModelError(f"alpha1 scaled by {ALPHA_SCALE} moved the model's f0 by {shift:.3f}%, "
                         f"not {ALPHA_SHIFT_PCT:.2f}%: the model is not the circuit simulated")
    print(f"sweeps = {transistor.sweeps + model.sweeps}")


if __name__ == "__main__":
    main()
