"""Saturation margins of the watched devices in the core"""

import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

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
CONVEYOR_GROUPS = ("mirror", "control", "xstage", "zcopy")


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


def worst_by_group(devices, margins):
    """The least margin of each group over the sampled instants, with the device that has it."""
    worst = {}
    for (group, name, *_), row in zip(devices, margins):
        if group not in worst or row.min() < worst[group][0]:
            worst[group] = (row.min(), name)
    return worst


def conveyor_margin(worst):
    """The least margin of the conveyors' X stage, Z copy, class-AB control and mirror."""
    groups = [(margin, f"{group}.{name}") for group, (margin, name) in worst.items()
              if group.split(".")[-1] in CONVEYOR_GROUPS]
    return min(groups)


def terminal_nets(devices):
    """Every bench net that a watched device's terminal sits on."""
    return sorted({net for *_, four in devices for net in four if net != "0"})


def sample_terminals(t, values, nets, devices, tone_hz, count=48):
    """Terminal voltages of every watched device at evenly spaced instants of the last cycle."""
    instants = t[-1] - np.arange(count) / (count * tone_hz)
    level = {net: np.interp(instants, t, v) for net, v in zip(nets, values)}
    level["0"] = np.zeros_like(instants)
    return np.array([level[net] for *_, four in devices for net in four])


def play_tone(macro, mode, fcode, qcode, tone_hz, nodes, devices, nets, cycles=14, step=2e-9):
    """A full-scale tone that keeps the given nodes and every watched device's terminal voltages."""
    t, values = macro.tone(mode, fcode, qcode, tone_hz, cycles, step, tuple(nodes) + tuple(f"v({net})" for net in nets))
    return t, values[:len(nodes)], sample_terminals(t, values[len(nodes):], nets, devices, tone_hz)


def print_conveyor_margin(mode, worst):
    """Print the conveyors' least margin of one tone with its device, and as a figure."""
    margin, name = conveyor_margin(worst)
    print(f"conveyor margin {mode}: {1e3 * margin:.0f} mV at {name}")
    print(f"dvcc_margin_mv = {1e3 * margin:.1f}")


def report_conveyor_margins(sim, run_dir, header, devices, traces):
    """Load the watched devices alone and print the conveyors' least margin during each tone."""
    load_devices(sim, run_dir, header, devices)
    for mode, bias in traces.items():
        margins, _ = saturation_margins(sim, devices, bias)
        print_conveyor_margin(mode, worst_by_group(devices, margins))
