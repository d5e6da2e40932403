"""The xschem leaves are generated from cells/src: check that they are current
and that xschem's netlist of each holds the source's devices, node for node."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
import sys
sys.path.insert(0, str(ROOT / "cells"))
import schgen  # noqa: E402

SOURCES = sorted((ROOT / "cells" / "src").glob("*.cir"))


def device_lines(path):
    """Device lines of a netlist or source, without comments, as sorted token tuples."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        body = raw.split(";")[0].strip()
        if body[:1] in ("X", "x"):
            lines.append(tuple(body.lower().split()))
    return sorted(lines)


def test_sources_exist():
    assert [s.stem for s in SOURCES] == ["agnd", "apamp", "bias", "dvcc", "opamp"]


@pytest.mark.parametrize("source", SOURCES, ids=lambda s: s.stem)
def test_schematic_is_current(source):
    committed = (ROOT / "cells" / f"{source.stem}.sch").read_text()
    assert committed == schgen.schematic(source), "run make schematics"


@pytest.mark.parametrize("source", SOURCES, ids=lambda s: s.stem)
def test_netlist_matches_source(source):
    netlist = ROOT / "build" / "netlist" / f"{source.stem}.spice"
    assert netlist.is_file(), f"{netlist} missing: run make netlist first"
    theirs = device_lines(netlist)
    ours = device_lines(source)
    assert theirs and theirs == ours
    header = re.search(r"^\.subckt .*$", netlist.read_text(), re.M).group(0).split()
    src_header = re.search(r"^\.subckt .*$", source.read_text(), re.M).group(0).split()
    assert header == src_header


def test_device_before_group_fails(tmp_path):
    bad = tmp_path / "bad.cir"
    bad.write_text(".subckt bad A\n*.PININFO A:I\nXM1 A A A A sg13_hv_nmos w=1u l=1u ; r\n.ends\n")
    with pytest.raises(schgen.SourceError):
        schgen.parse(bad)


def test_unknown_line_fails(tmp_path):
    bad = tmp_path / "bad.cir"
    bad.write_text(".subckt bad A\n*.PININFO A:I\n** g\nR1 A 0 1k\n.ends\n")
    with pytest.raises(schgen.SourceError):
        schgen.parse(bad)
