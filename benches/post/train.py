#!/usr/bin/env python3
# Photon train count errors

import argparse
import os
import sys

import numpy as np

import rawfile
from rawfile import PostError, run_folder


LOW = 0.4
HIGH = 0.6
MID = 0.5


def progress(message):
    print(f"train: {message}", file=sys.stderr)


def format_time(seconds):
    return f"{seconds * 1e9:.3f} ns"


def read_schedule(path):
    try:
        with open(path, encoding="latin-1") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PostError(f"{path}: cannot read ({error.strerror})") from None

    photons = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3 or fields[0].lower() != "photon":
            raise PostError(f"{path}:{number}: expected 'photon TIME EXPECTED', found {text[:60]!r}")
        try:
            when = float(fields[1])
            expected = int(fields[2])
        except ValueError:
            raise PostError(f"{path}:{number}: bad time or expected count in {text[:60]!r}") from None
        if not np.isfinite(when) or expected < 0:
            raise PostError(f"{path}:{number}: bad time or expected count in {text[:60]!r}")
        if photons and when <= photons[-1][0]:
            raise PostError(f"{path}:{number}: photon at {when:g} s does not follow the one at {photons[-1][0]:g} s")
        photons.append((when, expected))
    if not photons:
        raise PostError(f"{path}: schedule holds no photon")
    return photons


def rising_edges(time, out, supply):
    # Ignore samples taken while the supply is under half its peak. During a ramp the
    # thresholds collapse toward 0 V and noise on OUT would count as edges.
    powered = supply >= 0.5 * np.max(supply)
    below = powered & (out < LOW * supply)
    above = powered & (out > HIGH * supply)

    # Keep the samples that leave the hysteresis band
    marks = np.flatnonzero(below | above)
    if len(marks) < 2:
        return []
    state = above[marks]
    rises = np.flatnonzero(state[1:] & ~state[:-1]) + 1

    # Time each edge at the last mid-supply crossing before it settles high
    offset = out - MID * supply
    edges = []
    for rise in rises:
        first, last = marks[rise - 1], marks[rise]
        segment = offset[first:last + 1]
        ups = np.flatnonzero((segment[:-1] < 0) & (segment[1:] >= 0))
        index = first + int(ups[-1])
        before, after = offset[index], offset[index + 1]
        fraction = before / (before - after)
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return edges


def measure(folder, name="train"):
    raw = os.path.join(folder, f"{name}.raw")
    schedule = os.path.join(folder, f"{name}.schedule")

    # Read schedule and waveforms
    photons = read_schedule(schedule)
    progress(f"{len(photons)} photons in {schedule}")
    try:
        vectors = rawfile.read(raw, vector="time")
    except rawfile.RawFileError as error:
        raise PostError(str(error)) from None
    for name in ("v(out)", "v(vdd)"):
        if name not in vectors:
            raise PostError(f"{raw}: no vector {name}")
    time = vectors["time"].real
    out = vectors["v(out)"].real
    supply = vectors["v(vdd)"].real
    if len(time) < 2:
        raise PostError(f"{raw}: transient holds {len(time)} points")
    if np.any(np.diff(time) < 0):
        raise PostError(f"{raw}: time vector is not monotonic")
    if np.max(supply) <= 0:
        raise PostError(f"{raw}: v(vdd) never rises above 0 V")

    # Check the schedule against the run
    for when, _ in photons:
        if not time[0] <= when < time[-1]:
            raise PostError(
                f"photon at {when:g} s is outside the run ({time[0]:g} s to {time[-1]:g} s)")

    edges = np.array(rising_edges(time, out, supply))
    progress(f"{len(edges)} rising edges of v(out) in {len(time)} points")

    # Count edges per window
    starts = [when for when, _ in photons]
    ends = starts[1:] + [np.inf]
    windows = [(time[0], starts[0], 0, "before first photon")]
    windows += [(start, end, expected, f"photon at {format_time(start)}")
                for (start, expected), end in zip(photons, ends)]
    results = []
    for start, end, expected, label in windows:
        inside = edges[(edges >= start) & (edges < end)] if len(edges) else edges
        delay = inside[0] - start if expected == 1 and len(inside) else None
        results.append((label, expected, len(inside), delay))
    return results, len(edges)


def edge_delays(results):
    """Longest photon-to-edge delay of a counted photon, and how much it exceeds the first photon's."""
    delays = [delay for _, _, _, delay in results if delay is not None]
    if not delays:
        return None
    return max(delays), max(delays) - delays[0]


def report(results, total):
    for label, expected, seen, delay in results:
        flag = "" if seen == expected else "  error"
        timing = "" if delay is None else f", edge after {delay * 1e12:.0f} ps"
        print(f"train: {label} expected {expected} seen {seen}{timing}{flag}")
    errors = sum(abs(seen - expected) for _, expected, seen, _ in results)
    print(f"count_errors = {errors}")
    print(f"edges_total = {total}")

    # Time the counted edges against the first photon, which finds the pixel armed
    delays = edge_delays(results)
    if delays is not None:
        longest, late = delays
        print(f"edge_delay_max_ps = {longest * 1e12:.1f}")
        print(f"edge_late_ps = {late * 1e12:.1f}")


def main():
    parser = argparse.ArgumentParser(description="Count missed and extra OUT edges of a photon train.")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--name", default="train", help="stem of the raw file and the schedule (default: train)")
    options = parser.parse_args()

    try:
        folder = run_folder(options.dir)
        results, total = measure(folder, options.name)
    except PostError as error:
        print(f"train: error: {error}", file=sys.stderr)
        return 1
    report(results, total)
    return 0


if __name__ == "__main__":
    sys.exit(main())
