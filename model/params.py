"""Model parameters from the block benches"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# X load of the dvcc bench (R2 at its nominal value)
BENCH_LOAD_OHM = 15.9e3
# frequency at which the dvcc bench reads each phase
PHASE_HZ = 1.0e6

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
CONVEYOR_FIGURES = ("alpha", "beta", "gamma", "alpha_ph_mhz", "beta_ph_mhz", "gamma_mhz",
                    "gamma_ph_mhz", "rx_ohm", "rz_mohm", "cy1_ff", "cy2_ff", "cz_ff")


class ModelError(RuntimeError):
    """A bench gave no figure that the model needs, or a figure that the model can't take."""


def bench_deck(bench, run_dir, header, netlist, name, params=None):
    """A runnable copy of a bench deck with the run's models and cells, absolute includes and any extra parameters."""
    lines = Path(bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            line = f".include {ROOT / words[1]}"
        body.append(line)
    extra = [f".param {key}={value}" for key, value in (params or {}).items()]
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *extra, *body]) + "\n")
    return deck


def run_bench(bench, run_dir, header, netlist, name, params=None):
    """Run a bench deck in its own ngspice and return every printed figure, in order."""
    run_dir = Path(run_dir)
    deck = bench_deck(bench, run_dir, header, netlist, name, params)
    # Start from the kit's init, on one thread like every run here
    init = (KIT_NGSPICE / ".spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                            capture_output=True, text=True)
    log = run_dir / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{name} bench: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error") or "not measured" in line]
    if errors:
        raise ModelError(f"{name} bench: {errors[0].strip()}")
    return figures_of(result.stdout)


def figures_of(text):
    """Every 'name = number' line of a bench's output, each name with its values in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def single(figures, name, bench):
    values = figures.get(name)
    if not values:
        raise ModelError(f"the {bench} bench printed no {name}")
    value = values[0]
    if not math.isfinite(value):
        raise ModelError(f"the {bench} bench printed {name} = {value}")
    return value


def gamma_zero_pole(rise_hz, phase_pole_hz, at_hz=PHASE_HZ):
    """Zero and pole of gamma from its 3 dB rise and its phase lead at at_hz.

    The lead is given as the dvcc bench prints it, an equivalent single pole (negative).
    With x = 1/fz and y = 1/fp the phase gives atan(f x) - atan(f y) = lead and the rise
    gives 1 + (f3 x)^2 = 2 (1 + (f3 y)^2). The first root in y, the pole farthest out, is taken.
    """
    if phase_pole_hz >= 0:
        raise ModelError(f"gamma shows no phase lead at {at_hz:g} Hz (equivalent pole {phase_pole_hz:g} Hz)")
    lead = math.atan(at_hz / -phase_pole_hz)

    def zero_of(y):
        angle = lead + math.atan(at_hz * y)
        if angle >= math.pi / 2:
            return None
        return math.tan(angle) / at_hz

    def excess(y):
        x = zero_of(y)
        return None if x is None else 1 + (rise_hz * x) ** 2 - 2 * (1 + (rise_hz * y) ** 2)

    if excess(0.0) > 0:
        raise ModelError("gamma leads more than a lone zero at its 3 dB rise allows")

    # Step the pole in from far out until the rise is reached, then bisect
    low, high = 0.0, 1e-12
    while True:
        value = excess(high)
        if value is None or high > 1e3 / rise_hz:
            raise ModelError("gamma's rise and lead fit no zero and pole")
        if value >= 0:
            break
        low, high = high, high * 1.5
    for _ in range(200):
        middle = 0.5 * (low + high)
        if excess(middle) >= 0:
            high = middle
        else:
            low = middle
    y = 0.5 * (low + high)
    return 1.0 / zero_of(y), (math.inf if y == 0 else 1.0 / y)


def conveyor(figures):
    """Element parameters of model/dvcc.va from the dvcc bench's figures."""
    value = {name: single(figures, name, "dvcc") for name in CONVEYOR_FIGURES}
    rx = value["rx_ohm"]
    loading = 1 + rx / BENCH_LOAD_OHM
    zero, pole = gamma_zero_pole(value["gamma_mhz"] * 1e6, value["gamma_ph_mhz"] * 1e6)
    for name in ("alpha_ph_mhz", "beta_ph_mhz"):
        if value[name] <= 0:
            raise ModelError(f"{name} = {value[name]} is not a lag")
    return {
        # the bench reads alpha and beta at X behind rx into R2, the element before it
        "alpha": value["alpha"] * loading,
        "beta": value["beta"] * loading,
        "alpha_pole": value["alpha_ph_mhz"] * 1e6,
        "beta_pole": value["beta_ph_mhz"] * 1e6,
        "gamma": value["gamma"],
        "gamma_zero": zero,
        "gamma_pole": pole,
        "rx": rx,
        "rz": value["rz_mohm"] * 1e6,
        "cy1": value["cy1_ff"] * 1e-15,
        "cy2": value["cy2_ff"] * 1e-15,
        "cz": value["cz_ff"] * 1e-15,
    }


def buffer_pole(figures):
    """The output buffer's pole: the unity-gain frequency of its loop (the first loop printed)."""
    return single(figures, "gbw_mhz", "loop") * 1e6
