#!/usr/bin/env python3
"""Latch-up and wide-line spacing checks"""

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError as error:
    print(f"rules: cannot import klayout.db ({error}); run with $PYTHON_EXE", flush=True)
    sys.exit(2)

KIT = "ihp-sg13g2"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"

# Only the drawing datatypes count as metal here, as in the kit's DRC deck, which runs
# M1.e, Mn.e, Mn.f and TM2.bR on x/0 alone and checks pins (x/2) only for enclosure by x/0.
LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSDblock": "nSD.block",
    "NWell": "NWell.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}

LATCHUP_REACH = 20.0

# Spacing beside wide lines: rule, layer, width (um, exclusive), space (um), run (um, exclusive)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 0.22, 1.0)]
WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 0.24, 1.0) for n in range(2, 6)]
WIDE_RULES += [(f"M{n}.f", f"Metal{n}", 10.0, 0.60, 10.0) for n in range(1, 6)]
WIDE_RULES += [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)]

# Vertices of the latch-up reach circle
CIRCLE_POINTS = 128


class CheckError(Exception):
    pass


def say(text):
    print(text, flush=True)


def read_layer_map(path):
    """Map each name in LAYER_NAMES to (layer, datatype) from the kit's .lyp."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"layer map {path} cannot be read ({error})")

    sources = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip()

    layers = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise CheckError(f"layer map {path} has no {name}")
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", sources[name])
        if not match:
            raise CheckError(f"layer map {path} gives {name} as '{sources[name]}'")
        layers[key] = (int(match.group(1)), int(match.group(2)))
    return layers


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"{path} cannot be read as GDS ({error})")
    if not layout.top_cells():
        raise CheckError(f"{path} has no top cell")
    return layout


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def place(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


def circle(radius):
    # Truncate toward zero to keep every vertex on or inside the circle
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check_latchup(layout, cell, layers):
    """LU.b: the parts of N+ active outside NWell farther than 20 um from any substrate tie."""
    dbu = layout.dbu
    activ = flat_region(layout, cell, layers["Activ"])
    psd = flat_region(layout, cell, layers["pSD"])
    nsd_block = flat_region(layout, cell, layers["nSDblock"])
    nwell = flat_region(layout, cell, layers["NWell"])
    cont = flat_region(layout, cell, layers["Cont"])

    # Derive N+ as the kit's deck does (Activ with neither pSD nor nSD block). Unlike the
    # deck, a p+ tap counts as a tie only where a contact lands on it.
    nplus = activ - psd - nsd_block - nwell
    ties = ((activ & psd) - nwell).overlapping(cont)

    # Distance is Euclidean: each tie is grown by a 20 um circle (Minkowski sum) and the
    # grown ties are taken away from N+. The circle is an inscribed 128-gon that is exact
    # along the axes and at most 6 nm short on the diagonals, so the check errs strict.
    reach = ties.minkowski_sum(circle(round(LATCHUP_REACH / dbu))) if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()

    # List what is out of reach
    hits = []
    for polygon in far.each():
        box = polygon.bbox()
        hits.append(f"{place(box, dbu)}, box {box.to_dtype(dbu)}, {polygon.area() * dbu * dbu:.3f} um2")
    summary = f"{nplus.count()} N+ areas, {ties.count()} ties"
    return hits, summary


def tag_polygons(region):
    # Give every merged polygon its own property, so that checks can skip pairs within one shape
    tagged = db.Region()
    for number, polygon in enumerate(region.each()):
        tagged.insert(db.PolygonWithProperties(polygon, {"shape": number}))
    return tagged


def check_wide_spacing(layout, metal, width, space, run):
    """Spacing between a wide part of one shape and any other shape, over a long enough run."""
    dbu = layout.dbu
    to_dbu = lambda value: round(value / dbu)

    # Find wide parts by an opening: shrink by half the width limit, then grow back. A part
    # exactly at the limit vanishes, so only parts wider than the limit are kept.
    half = to_dbu(width / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return [], "no wide part"

    # Facing edges closer than the space, with a projected overlap above the run. Pairs
    # within one merged shape (notches) are skipped here and left to the kit's own deck.
    pairs = wide.separation_check(
        metal, to_dbu(space), False, db.Region.Projection, None, to_dbu(run) + 1, None, True,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.DifferentPropertiesConstraint)

    # Drop the mirror copy of a pair that two wide shapes both report
    hits = {}
    for pair in pairs.each():
        edges = sorted([str(pair.first), str(pair.second)])
        key = tuple(edges)
        if key in hits:
            continue
        box = pair.bbox()
        overlap = min(pair.first.length(), pair.second.length()) * dbu
        hits[key] = (f"space {pair.distance() * dbu:.3f} um over {overlap:.3f} um at "
                     f"{place(box, dbu)}, box {box.to_dtype(dbu)}")
    return list(hits.values()), f"{wide.count()} wide parts"


def check_file(path, layers):
    say(f"rules: reading {path}")
    layout = read_layout(path)
    total = 0

    for cell in layout.top_cells():
        say(f"rules: top cell {cell.name}")

        # Check latch-up
        say("rules: checking LU.b")
        hits, summary = check_latchup(layout, cell, layers)
        total += report("LU.b", "Activ {}/{} N+ outside NWell".format(*layers["Activ"]), hits, summary)

        # Check wide-line spacing
        metals = {}
        for rule, name, width, space, run in WIDE_RULES:
            if name not in metals:
                metals[name] = tag_polygons(flat_region(layout, cell, layers[name]))
            say(f"rules: checking {rule}")
            hits, summary = check_wide_spacing(layout, metals[name], width, space, run)
            total += report(rule, "{} {}/{}".format(name, *layers[name]), hits, summary)

    return total


def report(rule, layer, hits, summary):
    state = f"{len(hits)} hits" if hits else "pass"
    say(f"  {rule:7s} {layer:32s} {state} ({summary})")
    for hit in hits:
        say(f"    hit {rule} {layer}: {hit}")
    return len(hits)


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on SG13G2 GDS")
    parser.add_argument("gds", nargs="+", help="GDS files to check")
    parser.add_argument("--layers", help="layer properties file (default: the kit's sg13g2.lyp)")
    args = parser.parse_args()

    # Load layer numbers
    layer_file = args.layers or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, LAYER_FILE)
    try:
        layers = read_layer_map(layer_file)
    except CheckError as error:
        say(f"rules: error: {error}")
        return 2
    say(f"rules: layers from {layer_file}: " +
        ", ".join(f"{key} {layer}/{datatype}" for key, (layer, datatype) in layers.items()))

    # Check each file
    failed, errors = [], []
    for path in args.gds:
        try:
            count = check_file(path, layers)
        except CheckError as error:
            say(f"rules: error: {error}")
            say(f"result {path}: ERROR")
            errors.append(path)
            continue
        except Exception as error:
            say(f"rules: error: check of {path} stopped ({type(error).__name__}: {error})")
            say(f"result {path}: ERROR")
            errors.append(path)
            continue
        say(f"result {path}: " + (f"FAIL {count} hits" if count else "PASS"))
        if count:
            failed.append(path)

    say(f"rules: {len(args.gds)} files, {len(failed)} with hits, {len(errors)} not checked")
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
