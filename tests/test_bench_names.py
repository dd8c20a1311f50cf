# Node names in the plain benches

import re
import shlex
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import netnames  # noqa: E402

DECKS = sorted(path.name for path in (ROOT / "benches").glob("*.spice") if path.name not in ("fixture.spice", "spad.spice"))
SOURCE = re.compile(r"^[vi]", re.IGNORECASE)


def schematic_nodes(deck):
    """Nodes of a deck's circuit on the schematic, without the deck's own sources."""
    cells = [path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))]
    kept = "\n".join(line for line in netnames.logical_lines(deck) if not SOURCE.match(line))
    return netnames.node_names(*cells, (ROOT / "benches" / "spad.spice").read_text(),
                               (ROOT / "benches" / "fixture.spice").read_text(), kept)


def control_blocks(deck):
    return "\n".join(re.findall(r"(?ims)^\.control\b(.*?)^\.endc\b", deck))


def read_names(deck):
    """Nodes that a deck's control blocks read by v() or save through a list of names."""
    control = control_blocks(deck).replace("\n+", " ")
    names = netnames.probes(control)
    for listed in re.findall(r"(?im)^\s*set\s+nodes\s*=\s*\((.*?)\)", control):
        names += listed.lower().split()
    return [name for name in names if "$" not in name]


def forced_names(deck):
    return [node for line in netnames.logical_lines(deck) if SOURCE.match(line)
            for node in netnames.connections(line)[0]]


def post_names():
    """Nodes that the post scripts of signoff/pixel.toml take by --high and --low."""
    config = tomllib.loads((ROOT / "signoff" / "pixel.toml").read_text())
    names = {}
    for bench in config.get("bench", []):
        words = shlex.split(bench.get("post", ""))
        names[bench["name"]] = [words[index + 1].lower() for index, word in enumerate(words[:-1])
                                if word in ("--high", "--low")]
    return names


def missing_in(deck_text):
    nodes = schematic_nodes(deck_text)
    return netnames.missing(read_names(deck_text) + forced_names(deck_text), nodes)


@pytest.mark.parametrize("deck", DECKS)
def test_every_name_a_bench_reads_or_forces_is_a_node(deck):
    text = (ROOT / "benches" / deck).read_text()
    print(f"bench names: {deck}, {len(read_names(text))} read and {len(forced_names(text))} forced")
    assert missing_in(text) == []


def test_every_post_script_node_is_a_node():
    for bench, names in post_names().items():
        if not names:
            continue
        print(f"bench names: post script of {bench}, {len(names)} nodes")
        text = (ROOT / "benches" / f"{bench}.spice").read_text()
        assert netnames.missing(names, schematic_nodes(text)) == [], bench


@pytest.mark.parametrize("change, absent", [
    # a source on a port inside its block forces a new node of its own
    ("Vforce xcore.xrecharge.hxb 0 0.1\n", "xcore.xrecharge.hxb"),
    (".control\nsave v(xcore.xrecharge.hlod)\n.endc\n", "xcore.xrecharge.hlod"),
    (".control\nset nodes = ( anode xcore.xlong.rmap )\nsave $nodes\n.endc\n", "xcore.xlong.rmap"),
])
def test_a_misspelled_name_is_found(change, absent):
    text = (ROOT / "benches" / "event.spice").read_text().replace(".end\n", change + ".end\n")
    assert missing_in(text) == [absent]


def test_the_core_nets_are_named_as_ngspice_names_them():
    nodes = schematic_nodes((ROOT / "benches" / "event.spice").read_text())
    assert {"xcore.hxb", "xcore.vs", "xcore.xrecharge.rch", "xcore.xlong.ramp", "xspad.state"} <= nodes
    assert not {"xcore.xrecharge.hxb", "xcore.xrecharge.vs", "xcore.xrecharge_rch"} & nodes
