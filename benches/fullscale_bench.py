#!/usr/bin/env python3
"""Full-scale tones at the trimmed f0, with the saturation margin of every signal-path device"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.waveform import thd_db  # noqa: E402
from trim.macro import signoff_macro, trim_then_hold  # noqa: E402

# Watched devices of each block instance in the core, by group
WATCHED = {
    "dvcc": {
        "input": ("xm1", "xm2", "xm3", "xm4", "xmt1", "xmt2", "xmt3", "xmt4"),
        "mirror": ("xml1", "xml1c", "xml2", "xml2c"),
        "control": ("xmfs", "xmfp", "xmfn", "xmfk"),
        "xstage": ("xmpx", "xmpxc", "xmnxc", "xmnx"),
        "zcopy": ("xmpz", "xmpzc", "xmnzc", "xmnz"),
    },
    "opamp": {"amp": ("xmpt", "xm1", "xm2", "xm3", "xm4", "xm6", "xm7")},
    "agnd": {"amp": ("xmpt", "xm1", "xm2", "xm3", "xm4", "xmn", "xmp")},
    "apamp": {"amp": ("xmpt", "xm1", "xm2", "xm3", "xm4", "xm6", "xm7")},
}
INSTANCES = (
    ("xdvcc1", "dvcc"), ("xdvcc2", "dvcc"), ("xobuf", "opamp"), ("xagnd", "agnd"), ("xapinv.xloop.xamp", "apamp"),
)
SINK = ("xapinv.xloop.xamp.amp", "xm6")
SAMPLES_PER_CYCLE = 48
ROOT = Path(__file__).resolve().parents[1]


def subcircuits(netlist):
    """Ports, MOS devices (terminals, model, sizes) and subcircuit instances of every subcircuit."""
    found = {}
    current = None
    for line in re.sub(r"\n\+", " ", Path(netlist).read_text()).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = found.setdefault(words[1].lower(), {"ports": ports, "mos": {}, "inst": {}})
        elif head.startswith(".ends"):
            current = None
        elif current is not None and len(words) > 5 and words[5].startswith("sg13_hv_"):
            current["mos"][head] = ([w.lower() for w in words[1:5]], words[5], " ".join(words[6:]))
        elif current is not None and head.startswith("x"):
            plain = [w.lower() for w in words[1:] if "=" not in w]
            current["inst"][head] = (plain[:-1], plain[-1])
    return found


def cell_library():
    """Every subcircuit of the top level, the hand-written cells and the schematic leaves.

    MOS sizes come from the schematic netlists, because an extracted cell renumbers its
    devices. Its nets keep their schematic names, so the terminal voltages are still read
    from the view that was simulated.
    """
    netlists = [ROOT / "cells" / "gunbiq.spice", ROOT / "cells" / "apinv.spice"]
    netlists += sorted((ROOT / "build" / "netlist").glob("*.spice"))
    cells = {}
    for netlist in netlists:
        cells.update(subcircuits(netlist))
    return cells


def bench_nets(cells, path):
    """Map from the port names of the cell at a dotted instance path below the core to bench nets."""
    core = cells["gunbiq_core"]
    nets = {}
    for port in core["ports"]:
        nets[port] = "vdda" if port.startswith("vdd_") else "0" if port == "vssa" else port
    cell, prefix = core, "xdut.xcore"
    for name in path.split("."):
        connected, child = cell["inst"][name]
        nets = {port: nets.get(net, f"{prefix}.{net}") for port, net in zip(cells[child]["ports"], connected)}
        cell, prefix = cells[child], f"{prefix}.{name}"
    return nets, prefix


def watched_devices():
    """(label, model, sizes, [d, g, s, b] bench nets) of every watched device."""
    cells = cell_library()
    devices = []
    for instance, cell in INSTANCES:
        mapping, prefix = bench_nets(cells, instance)
        for group, names in WATCHED[cell].items():
            for name in names:
                terminals, model, sizes = cells[cell]["mos"][name]
                nets = [mapping.get(t, f"{prefix}.{t}") for t in terminals]
                devices.append((f"{instance}.{group}", name, model, sizes, nets))
    return devices


def load_devices(sim, run_dir, header, devices):
    """Load a deck of the watched devices alone, each on its own four sources."""
    deck = Path(run_dir) / "devices.sp"
    lines = ["Watched devices at sampled terminal voltages", f".include {header}"]
    for k, (_, _, model, sizes, _) in enumerate(devices):
        lines.append(f"xd{k} d{k} g{k} s{k} b{k} {model} {sizes}")
        lines.extend(f"v{t}{k} {t}{k} 0 0" for t in "dgsb")
    lines.append(".end")
    deck.write_text("\n".join(lines) + "\n")
    sim.load(deck)


def saturation_margins(sim, devices, bias):
    """VDS - VDSAT and the drain current of each loaded device at every sampled instant."""
    margins = np.zeros((len(devices), bias.shape[1]))
    currents = np.zeros_like(margins)
    for sample in range(bias.shape[1]):
        for k in range(len(devices)):
            for j, t in enumerate("dgsb"):
                sim.command(f"alter v{t}{k} dc = {bias[4 * k + j, sample]:.6f}")
        sim.command("op")
        for k, (_, _, model, _, _) in enumerate(devices):
            path = f"@n.xd{k}.n{model}"
            margins[k, sample] = sim.vector(f"{path}[vds]")[0] - abs(sim.vector(f"{path}[vdss]")[0])
            currents[k, sample] = abs(sim.vector(f"{path}[ids]")[0])
    return margins, currents


def main():
    macro = signoff_macro()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    devices = watched_devices()
    nets = sorted({net for *_, four in devices for net in four if net != "0"})

    # Trim as production does, then find the part's own f0 at the corner
    fcode, qcode = trim_then_hold(macro)
    f0 = macro.f0(fcode, qcode)
    print(f"f0_khz = {f0 / 1e3:.3f}")

    # Play 400 mVpp at f0 in low-pass, high-pass and all-pass, keeping every terminal voltage
    traces = {}
    for mode in ("lp", "hp", "ap"):
        print(f"tone {mode} at {f0 / 1e3:.1f} kHz")
        nodes = ["v(vout)", "v(xdut.xcore.agnd)"] + [f"v({net})" for net in nets]
        t, values = macro.tone(mode, fcode, qcode, f0, 14, 2e-9, nodes)
        thd, peak = thd_db(t, values[0], f0, 8)
        settled = t >= t[-1] - 8 / f0
        agnd = values[1][settled]
        print(f"output {2e3 * peak:.1f} mVpp")
        print(f"thd_f0_db = {thd:.2f}")
        print(f"agnd_dev_mv = {1e3 * np.max(np.abs(agnd - np.mean(agnd))):.3f}")

        # Sample the last cycle evenly
        instants = t[-1] - np.arange(SAMPLES_PER_CYCLE) / (SAMPLES_PER_CYCLE * f0)
        level = {net: np.interp(instants, t, v) for net, v in zip(nets, values[2:])}
        level["0"] = np.zeros_like(instants)
        traces[mode] = np.array([level[net] for *_, four in devices for net in four])

    # Evaluate every device alone at its sampled terminal voltages
    load_devices(macro.sim, run_dir, os.environ["SIGNOFF_HEADER"], devices)
    for mode, bias in traces.items():
        margins, currents = saturation_margins(macro.sim, devices, bias)
        worst = {}
        print(f"margins {mode}")
        for (group, name, *_), row in zip(devices, margins):
            print(f"device {group}.{name}: {1e3 * row.min():.0f} mV")
            if group not in worst or row.min() < worst[group][0]:
                worst[group] = (row.min(), name)
        for group, (margin, name) in worst.items():
            print(f"margin {group}: {1e3 * margin:.0f} mV at {name}")
        print(f"sat_margin_mv = {1e3 * min(m for m, _ in worst.values()):.1f}")

        # The all-pass inverter's sink must keep conducting at the negative peak
        if mode == "ap":
            sink = next(k for k, (group, name, *_) in enumerate(devices) if (group, name) == SINK)
            print(f"apinv_sink_min_ua = {1e6 * currents[sink].min():.2f}")


if __name__ == "__main__":
    main()
