"""The transistor macro as a trim target, driven through one ngspice process."""

import os
from pathlib import Path

from measure.response import bandpass_q, fit_lowpass

from .engine import Ngspice, SimulationError
from .procedure import F_TARGET, Q_TARGET, TRIM_SUPPLY, TRIM_TEMP, trim_die
from .tester import MacroTester

ROOT = Path(__file__).resolve().parents[1]
MODE_PINS = {
    "lp": dict(sel1=0, sel2=0, sel3=1, neg2=0),
    "hp": dict(sel1=1, sel2=0, sel3=0, neg2=0),
    "bp": dict(sel1=0, sel2=1, sel3=0, neg2=0),
    "bs": dict(sel1=1, sel2=0, sel3=1, neg2=0),
    "ap": dict(sel1=1, sel2=1, sel3=1, neg2=1),
}


def single_definitions(netlist, run_dir):
    """A copy of the netlist with each subcircuit defined once.

    A later copy of a subcircuit that is identical to the first is dropped, since ngspice
    would ignore it anyway. Two different definitions of one name stop the run, because
    ngspice would silently keep the first.
    """
    kept, seen, block, name = [], {}, None, None
    for line in Path(netlist).read_text().splitlines(keepends=True):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block, name = [line], words[1].lower()
            continue
        if block is None:
            kept.append(line)
            continue
        block.append(line)
        if words and words[0].lower().startswith(".ends"):
            text = "".join(block)
            if name not in seen:
                seen[name] = text
                kept.append(text)
            elif seen[name] != text:
                raise SimulationError(f"{netlist} defines subcircuit {name} twice, differently")
            block = None
    copy = Path(run_dir) / "cells_once.spice"
    copy.write_text("".join(kept))
    return copy


def write_deck(run_dir, header, netlist, title="Gunbiq macro"):
    """Deck of the macro with the harness: the netlist stays the same for the whole search."""
    deck = Path(run_dir) / "macro.sp"
    deck.write_text(
        f"{title}\n"
        f".include {header}\n"
        f".include {single_definitions(netlist, run_dir)}\n"
        f".include {ROOT / 'cells' / 'gunbiq.spice'}\n"
        f".include {ROOT / 'benches' / 'harness.spice'}\n"
        f".include {ROOT / 'benches' / 'nodeset.spice'}\n"
        "xdut vin vcm vout sel1 sel2 sel3 neg2 f0 f1 f2 f3 f4 q0 q1 q2 q3 q4 vdda 0 gunbiq\n"
        "cload vout 0 5p\n"
        ".end\n"
    )
    return deck


class Macro:
    """Codes, mode, supply and temperature of one loaded macro; each sweep returns a figure."""

    def __init__(self, run_dir, header, netlist):
        self.start(run_dir, write_deck(run_dir, header, netlist))

    def start(self, run_dir, deck, commands=()):
        """Load a deck into the shared ngspice after the given commands, with nothing altered yet."""
        self.sim = Ngspice(Path(run_dir) / "ngspice.log")
        self.sim.command(f"setcs sourcepath = ( {ROOT} )")
        for text in commands:
            self.sim.command(text)
        self.sim.load(deck)
        self.temp = None
        self.state = {}
        self.sweeps = 0

    def set(self, temp=None, **params):
        """Alter parameters (reset only when one changed), then hold the temperature."""
        changed = {k: v for k, v in params.items() if self.state.get(k) != v}
        if changed:
            for key, value in changed.items():
                self.sim.command(f"alterparam {key}={value}")
            self.sim.command("reset")
            self.state.update(changed)
            # reset restores the deck's temperature, so set ours again
            if self.temp is not None:
                self.sim.command(f"option temp={self.temp}")
        if temp is not None and temp != self.temp:
            self.temp = temp
            self.sim.command(f"option temp={temp}")

    def sweep(self, mode, fcode, qcode):
        self.set(fcode=fcode, qcode=qcode, **MODE_PINS[mode])
        self.sweeps += 1
        return self.sim.ac("v(vout)", 1e4, 20e6, 50)

    def tone(self, mode, fcode, qcode, tone_hz, cycles, step, nodes, amplitude=0.2):
        """Play a sine of the given peak amplitude at VIN for a number of cycles; returns time and each node."""
        self.set(fcode=fcode, qcode=qcode, tone_amp=amplitude, tone_hz=tone_hz, **MODE_PINS[mode])
        # save a few nodes a command, since ngspice cuts long command lines
        for first in range(0, len(nodes), 8):
            self.sim.command("save " + " ".join(nodes[first:first + 8]))
        try:
            return self.sim.tran(step, cycles / tone_hz, nodes)
        finally:
            # Clear the save list, since a later save on top of "save all" would keep every
            # node again, and put the source back to a plain AC stimulus.
            self.sim.command("delete all")
            self.set(tone_amp=0)

    def f0(self, fcode, qcode):
        return fit_lowpass(*self.sweep("lp", fcode, qcode))[0]

    def bandpass(self, fcode, qcode):
        """Band-pass Q and bandwidth in Hz."""
        q, f_lo, f_hi = bandpass_q(*self.sweep("bp", fcode, qcode))
        return q, f_hi - f_lo


def production_trim(macro, f_target=F_TARGET, q_target=Q_TARGET):
    """Trim at 3.3 V and 27 C exactly as python3 -m trim does; returns the F and Q codes."""
    result = trim_die(MacroTester(macro, TRIM_SUPPLY, TRIM_TEMP), f_target, q_target)
    return result.fcode, result.qcode


def trim_then_hold(macro):
    """Production trim, then the corner's own supply and temperature with the codes held."""
    fcode, qcode = production_trim(macro)
    print(f"fcode = {fcode}")
    print(f"qcode = {qcode}")
    macro.set(vsup=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]))
    return fcode, qcode


def signoff_macro():
    """The macro of the current sign-off run, from its environment."""
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    return Macro(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
