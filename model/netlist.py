"""The macro with its conveyors and output buffer as models"""

from pathlib import Path

from trim.macro import Macro, single_definitions

from .params import ModelError

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "dvcc.osdi"
ELEMENT_PARAMETERS = ("alpha", "beta", "alpha_pole", "beta_pole", "gamma", "gamma_zero",
                      "gamma_pole", "rx", "rz", "cy1", "cy2", "cz")
CONVEYORS = {"xdvcc1": "d1", "xdvcc2": "d2"}


def load_model():
    """The ngspice command that loads the compiled conveyor, refusing a missing build."""
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing (make model)")
    return f"osdi {OSDI}"


def model_top(run_dir, source=ROOT / "cells" / "gunbiq.spice"):
    """The macro's top level (cells/gunbiq.spice) with the two conveyors and the output buffer swapped for models.

    Every other line stays as it is, so that the model and the transistor macro differ in
    the active blocks alone. The model cells keep names of their own, because ngspice keeps
    the first of two definitions of one name.
    """
    swapped = {name: 0 for name in (*CONVEYORS, "xobuf")}
    lines = []
    for line in Path(source).read_text().splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".include":
            line = f".include {ROOT / words[1]}"
        elif first in (".subckt", ".ends") and len(words) > 1 and words[1] in ("gunbiq", "gunbiq_core"):
            words[1] = words[1].replace("gunbiq", "gunbiq_model")
            line = " ".join(words)
        elif words and words[-1] == "gunbiq_core":
            line = " ".join(words[:-1] + ["gunbiq_model_core"])
        elif first in CONVEYORS and words[-1] == "dvcc":
            prefix = CONVEYORS[first]
            values = " ".join(f"{name}={{{prefix}_{name}}}" for name in ELEMENT_PARAMETERS)
            line = " ".join(words[:-1] + ["dvcc_beh", values])
            swapped[first] += 1
        elif first == "xobuf" and words[-1] == "opamp":
            line = " ".join(words[:-1] + ["obuf_beh", "pole={obuf_pole}"])
            swapped[first] += 1
        lines.append(line)
    for name, count in swapped.items():
        if count != 1:
            raise ModelError(f"{source} has {count} instances {name} to swap, expected one")
    top = Path(run_dir) / "gunbiq_model.spice"
    top.write_text("\n".join(lines) + "\n")
    return top


def parameter_lines(conveyors, obuf_pole):
    """.param lines of both conveyors (d1_..., d2_...) and the buffer's pole."""
    lines = []
    for prefix, values in zip(CONVEYORS.values(), conveyors):
        lines += [f".param {prefix}_{name}={values[name]:.6g}" for name in ELEMENT_PARAMETERS]
    lines.append(f".param obuf_pole={obuf_pole:.6g}")
    return lines


def write_model_deck(run_dir, header, netlist, conveyors, obuf_pole):
    deck = Path(run_dir) / "model.sp"
    deck.write_text("\n".join([
        "Gunbiq model macro",
        f".include {header}",
        f".include {single_definitions(netlist, run_dir)}",
        f".include {ROOT / 'model' / 'gunbiq_model.spice'}",
        f".include {model_top(run_dir)}",
        *parameter_lines(conveyors, obuf_pole),
        f".include {ROOT / 'benches' / 'harness.spice'}",
        f".include {ROOT / 'benches' / 'nodeset.spice'}",
        "xdut vin vcm vout sel1 sel2 sel3 neg2 f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 vdda 0 gunbiq_model",
        "cload vout 0 5p",
        ".end",
    ]) + "\n")
    return deck


class ModelMacro(Macro):
    """The model macro as a trim target: the same sweeps as the transistor macro."""

    def __init__(self, run_dir, header, netlist, conveyors, obuf_pole):
        command = load_model()
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        self.start(run_dir, write_model_deck(run_dir, header, netlist, conveyors, obuf_pole), [command])
