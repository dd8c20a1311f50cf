#!/usr/bin/env python3
# Peak device stress

import argparse
import os
import re
import sys

import numpy as np

import rawfile
from rawfile import PostError, run_folder


DEVICE = re.compile(r"^\s*\d+\s*:\s*(m\S*)(.*)$", re.IGNORECASE)
NUMBERED = re.compile(r"^\s*\d+\s*:")
TERMINALS = ("d", "g", "s", "b")


def progress(message):
    print(f"stress: {message}", file=sys.stderr)


def read_devices(path):
    try:
        with open(path, encoding="latin-1") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PostError(f"{path}: cannot read ({error.strerror})") from None
    if not any(line.strip() for line in lines):
        raise PostError(f"{path}: listing is empty")
    if not any(NUMBERED.match(line) for line in lines):
        raise PostError(f"{path}: no numbered lines, not the output of 'listing e'")

    devices = []
    for number, line in enumerate(lines, 1):
        match = DEVICE.match(line)
        if not match:
            continue
        fields = match.group(2).split()
        if len(fields) < 5:
            raise PostError(f"{path}:{number}: MOS line has fewer than four nodes and a model")
        name = match.group(1).lower()
        nodes = dict(zip(TERMINALS, (field.lower() for field in fields[:4])))
        devices.append((name, nodes))
    if not devices:
        raise PostError(f"{path}: no MOS device found, was the listing written with 'listing e'?")
    return devices


def short_name(name):
    # Strip the expansion prefix and the kit's inner device name
    if name.startswith("m."):
        name = name[2:]
    path, _, inner = name.rpartition(".")
    if path and "sky130" in inner:
        name = path
    return name


def node_voltage(vectors, node, path):
    if node == "0":
        return np.zeros_like(vectors["time"])
    for key in (f"v({node})", node, f"v({flat_name(node)})"):
        if key in vectors:
            return vectors[key]
    raise PostError(f"{path}: no vector v({node})")


def format_time(seconds):
    return f"{seconds * 1e9:.3f} ns"


def sanitize(node):
    return re.sub(r"[^a-z0-9_]", "_", node.lower())


def flat_name(node):
    # Name a net inside a top-level instance as the extraction of a drawn cell does (x1.x2.n becomes x1.x2_n)
    top, _, rest = node.partition(".")
    return f"{top}.{rest.replace('.', '_')}" if rest else node


def extremes(vectors, nodes, kind, window, time, path):
    pick = np.argmin if kind == "low" else np.argmax
    rows = []
    figures = set()
    for node in nodes:
        node = node.lower()
        figure = f"{kind}_{sanitize(node)}_v"
        if figure in figures:
            raise PostError(f"--{kind} {node} gives the figure {figure} twice")
        figures.add(figure)
        trace = node_voltage(vectors, node, path).real[window]
        index = int(pick(trace))
        rows.append((kind, node, figure, float(trace[index]), float(time[index])))
    return rows


def window_step(vectors, node, time, window, path):
    # Find the largest time step whose both ends lie inside the marked windows
    marker = node_voltage(vectors, node.lower(), path).real[window]
    inside = (marker[:-1] > 0.5) & (marker[1:] > 0.5)
    if not np.any(inside):
        raise PostError(f"{path}: no time step lies inside the windows that v({node}) marks")
    steps = np.where(inside, np.diff(time), 0.0)
    index = int(np.argmax(steps))
    return float(steps[index]), float(time[index]), int(np.count_nonzero(inside))


def measure(folder, low_nodes, start, high_nodes=(), marker=None):
    listing = os.path.join(folder, "stress.lst")
    raw = os.path.join(folder, "stress.raw")

    # Read devices and waveforms
    devices = read_devices(listing)
    progress(f"{len(devices)} MOS devices in {listing}")
    try:
        vectors = rawfile.read(raw, vector="time")
    except rawfile.RawFileError as error:
        raise PostError(str(error)) from None
    time = vectors["time"].real
    if len(time) < 2:
        raise PostError(f"{raw}: transient holds {len(time)} points")
    if np.any(np.diff(time) < 0):
        raise PostError(f"{raw}: time vector is not monotonic")

    # Apply the settling start
    window = time >= start
    if not np.any(window):
        raise PostError(f"--from {start:g} s is after the end of the run at {time[-1]:g} s")
    time = time[window]
    progress(f"{len(time)} points from {format_time(time[0])} to {format_time(time[-1])}")

    # Scan every device for its peaks
    worst = {}
    for name, nodes in devices:
        volts = {terminal: node_voltage(vectors, node, raw).real[window] for terminal, node in nodes.items()}
        stresses = {
            "vgs": np.abs(volts["g"] - volts["s"]),
            "vgd": np.abs(volts["g"] - volts["d"]),
            "vds": np.abs(volts["d"] - volts["s"]),
        }
        for kind, trace in stresses.items():
            index = int(np.argmax(trace))
            if kind not in worst or trace[index] > worst[kind][0]:
                worst[kind] = (float(trace[index]), name, nodes, float(time[index]))

    # Find the lowest and highest level of each requested node
    levels = extremes(vectors, low_nodes, "low", window, time, raw)
    levels += extremes(vectors, high_nodes, "high", window, time, raw)

    # Check the step inside the windows around the events
    step = None
    if marker is not None:
        step = (marker.lower(), *window_step(vectors, marker, time, window, raw))
    return worst, levels, step


def report(worst, levels, step=None):
    for kind in ("vgs", "vgd", "vds"):
        value, name, nodes, when = worst[kind]
        terminals = ", ".join(f"{terminal} {nodes[terminal]}" for terminal in TERMINALS)
        print(f"stress: worst {kind} {value:.4f} V in {short_name(name)} ({terminals}) at {format_time(when)}")
    for kind, node, _, value, when in levels:
        word = "lowest" if kind == "low" else "highest"
        print(f"stress: {word} {node} {value:.4f} V at {format_time(when)}")
    for kind in ("vgs", "vgd", "vds"):
        print(f"{kind}_max_v = {worst[kind][0]:.4f}")
    for _, _, figure, value, _ in levels:
        print(f"{figure} = {value:.4f}")
    if step is not None:
        node, largest, when, count = step
        print(f"stress: {count} steps inside the windows of {node}, the largest {largest * 1e12:.4f} ps at {format_time(when)}")
        print(f"window_step_max_ps = {largest * 1e12:.4f}")


def main():
    parser = argparse.ArgumentParser(description="Peak |Vgs|, |Vgd| and |Vds| of every MOS device in a transient.")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--low", action="append", default=[], metavar="NODE", help="also report the lowest voltage of NODE")
    parser.add_argument("--high", action="append", default=[], metavar="NODE", help="also report the highest voltage of NODE")
    parser.add_argument("--window", metavar="NODE", help="also report the largest time step where NODE is high")
    parser.add_argument("--from", dest="start", type=float, default=0.0, metavar="SECONDS", help="ignore the run before this time")
    options = parser.parse_args()

    try:
        folder = run_folder(options.dir)
        worst, levels, step = measure(folder, options.low, options.start, options.high, options.window)
    except PostError as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 1
    report(worst, levels, step)
    return 0


if __name__ == "__main__":
    sys.exit(main())
