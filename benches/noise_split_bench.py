#!/usr/bin/env python3
"""Output noise of the trimmed macro in high-pass, split by device"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.noise_split import block_shares, noise_split  # noqa: E402
from trim.macro import MODE_PINS, signoff_macro, trim_then_hold  # noqa: E402

SHOWN = 16


def main():
    macro = signoff_macro()
    log = Path(os.environ["SIGNOFF_DIR"]) / "ngspice.log"

    # Trim as production does, then integrate in high-pass, the noisiest mode, with a summary
    fcode, qcode = trim_then_hold(macro)
    macro.set(fcode=fcode, qcode=qcode, **MODE_PINS["hp"])
    macro.sim.command("noise v(vout) vsrc dec 20 1k 1meg 1")

    # Print the integrated summary into the log and split it
    macro.sim.log.flush()
    start = len(log.read_text().splitlines())
    macro.sim.command("print all")
    macro.sim.log.flush()
    total, shares = noise_split(log.read_text().splitlines()[start:])
    print(f"vn_uvrms = {total * 1e6:.2f}")
    for device, (share, flicker) in sorted(shares.items(), key=lambda item: -item[1][0])[:SHOWN]:
        name = device.removeprefix("xdut.xcore.")
        print(f"device {name}: {100 * share:.2f} % of the power, {100 * flicker:.0f} % of it flicker")
    blocks = block_shares(shares, 3)
    for block, share in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"block {block.removeprefix('xdut.xcore.')}: {100 * share:.1f} %")
    for name in ("xdvcc1", "xdvcc2"):
        print(f"{name.removeprefix('x')}_share_pct = {100 * blocks.get(f'xdut.xcore.{name}', 0.0):.1f}")


if __name__ == "__main__":
    main()
