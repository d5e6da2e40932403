"""Integrated output noise split by device, from ngspice's print of the noise summary."""

import math
import re

from .response import MeasureError

# A device's own total is left out, because ngspice reports it wrongly for OSDI devices;
# its parts are summed in power instead.
PART = re.compile(r"^onoise_total_n\.(\S+)\.(nsg13_hv_nmos|nsg13_hv_pmos|nr1)_(.+?)\s*=\s*(\S+)$")
TOTAL = re.compile(r"^onoise_total\s*=\s*(\S+)$")
FLICKER = ("flicker", "1/f")


def noise_split(lines):
    """Total in V and, for each device path, its share of the output noise power and the flicker part of it."""
    total = None
    parts = {}
    for line in lines:
        line = line.strip()
        found = TOTAL.match(line)
        if found:
            total = _number(found.group(1), line)
            continue
        found = PART.match(line)
        if found:
            device, _, part, value = found.groups()
            # ngspice prints some parts twice, once as zero
            parts.setdefault(device, {})[part] = max(parts.get(device, {}).get(part, 0.0), _number(value, line))
    if total is None or total <= 0:
        raise MeasureError("no positive onoise_total in the noise summary")
    if not parts:
        raise MeasureError("no device parts in the noise summary")
    power = {device: sum(v * v for v in found.values()) for device, found in parts.items()}
    summed = sum(power.values())
    if abs(summed - total * total) > 0.02 * total * total:
        raise MeasureError(f"the parts add up to {summed ** 0.5:.4g} V, not the total {total:.4g} V")
    shares = {}
    for device, found in parts.items():
        flicker = sum(v * v for k, v in found.items() if k.startswith(FLICKER))
        shares[device] = (power[device] / summed, flicker / power[device] if power[device] > 0 else 0.0)
    return total, shares


def block_shares(shares, depth):
    """Power shares summed over the first depth levels of each device path."""
    blocks = {}
    for device, (share, _) in shares.items():
        block = ".".join(device.split(".")[:depth])
        blocks[block] = blocks.get(block, 0.0) + share
    return blocks


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"unreadable value in: {line}") from None
    if not math.isfinite(value):
        raise MeasureError(f"non-finite value in: {line}")
    return abs(value)
