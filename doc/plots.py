#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import rawfile  # noqa: E402

sys.path.insert(0, str(ROOT))
import model  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Traces of the event plot, each with its names in the schematic and the extraction
TRACES = [
    ("ANODE", ["v(anode)"]),
    ("OUT", ["v(out)"]),
    ("BUSY", ["v(busy)"]),
    ("RCH", ["v(xcore.xrecharge.rch)", "v(xcore.xrecharge_rch)"]),
]
ONSET = "v(xspad.state)"


class PlotError(Exception):
    pass


# Sign-off figures

def read_values(path):
    """Return {(row, where): (value, unit)} from a sign-off run's values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines:
        raise PlotError(f"{path}: file is empty")
    if lines[0] != VALUES_HEADER:
        raise PlotError(f"{path}: header is {','.join(lines[0])!r}, expected {','.join(VALUES_HEADER)!r}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, _ = fields
        if not row or not where:
            raise PlotError(f"{path}:{number}: row or place is empty")
        try:
            number_value = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: value {value[:30]!r} is not a number") from None
        if not math.isfinite(number_value):
            raise PlotError(f"{path}:{number}: value {value!r} is not finite")
        if (row, where) in values:
            raise PlotError(f"{path}:{number}: {row} at {where} is given twice")
        values[(row, where)] = (number_value, unit)
    return values


def read_limits(path, rows):
    """Return the corner names in order and {row: (max, unit)} from a limits file."""
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: not TOML ({error})") from None

    corners = [corner.get("name") for corner in limits.get("corner", [])]
    if not corners or not all(corners):
        raise PlotError(f"{path}: no named corners")

    specs = {spec.get("name"): spec for spec in limits.get("spec", [])}
    found = {}
    for row in rows:
        if row not in specs:
            raise PlotError(f"{path}: no row {row!r}")
        if "max" not in specs[row]:
            raise PlotError(f"{path}: row {row!r} has no upper limit")
        found[row] = (float(specs[row]["max"]), specs[row].get("unit", ""))
    return corners, found


def corner_figures(values, row, corners):
    """Return the row's figures in corner order and their unit."""
    figures = []
    units = set()
    for corner in corners:
        if (row, corner) not in values:
            raise PlotError(f"no {row} figure at {corner}")
        value, unit = values[(row, corner)]
        figures.append(value)
        units.add(unit)
    if len(units) != 1:
        raise PlotError(f"{row} is given in more than one unit: {', '.join(sorted(units))}")
    return figures, units.pop()


def worst(corners, figures):
    """Return the corner with the largest figure and that figure."""
    if not figures or len(corners) != len(figures):
        raise PlotError("corners and figures do not pair up")
    index = max(range(len(figures)), key=lambda position: figures[position])
    return corners[index], figures[index]


# Event waveforms

def first_rise(time, signal, level):
    """Return the time of the first rising crossing of level, interpolated."""
    for index in range(1, len(signal)):
        before, after = signal[index - 1], signal[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise PlotError(f"the signal never rises through {level}")


def pick_trace(vectors, names):
    for name in names:
        if name in vectors:
            return vectors[name]
    raise PlotError(f"the raw file holds none of {', '.join(names)}")


def event_traces(vectors):
    """Return time from avalanche onset in ns and {label: volts} of the event plot."""
    if "time" not in vectors:
        raise PlotError("the raw file holds no time vector")
    time = vectors["time"]
    onset = first_rise(time, pick_trace(vectors, [ONSET]), 0.5)
    traces = {label: pick_trace(vectors, names) for label, names in TRACES}
    return (time - onset) * 1e9, traces


POINTS_HEADER = ["photon_rate_hz", "count_rate_hz", "photons", "counts"]


def read_points(path):
    """Return [(photon rate, count rate, counts)] from make count-loss's record."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise PlotError(f"{path}: no points")
    header = lines[0].split(",")
    if header[:len(POINTS_HEADER)] != POINTS_HEADER:
        raise PlotError(f"{path}: header {lines[0]!r} does not start with {','.join(POINTS_HEADER)}")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rate, count, photons, counts = (float(field) for field in fields[:4])
        except ValueError:
            raise PlotError(f"{path}: line {number} is not numeric: {line!r}") from None
        if not (rate > 0 and count > 0 and counts > 0 and counts <= photons):
            raise PlotError(f"{path}: line {number} is out of range: {line!r}")
        points.append((rate, count, counts))
    if not points:
        raise PlotError(f"{path}: no points")
    return points


# Drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, target, command):
    figure.savefig(target, dpi=100, metadata={"Software": command})
    size = Path(target).stat().st_size
    print(f"plots: wrote {target}, {size // 1024} kB")


def draw_event(raw, target, start=-2.0, stop=10.0):
    print(f"plots: reading {raw}")
    try:
        vectors = rawfile.read(raw, vector="time")
    except rawfile.RawFileError as error:
        raise PlotError(str(error)) from None
    time, traces = event_traces(vectors)
    shown = (time >= start) & (time <= stop)

    plt = pyplot()
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(6.4, 4.8))
    for axis, (label, trace) in zip(axes, traces.items()):
        axis.plot(time[shown], trace[shown], color="tab:blue", linewidth=1.2)
        axis.set_ylim(0, 2.8 if label == "ANODE" else 2.0)
        axis.set_ylabel(f"{label} (V)")
        axis.grid(True, linewidth=0.4, alpha=0.5)
    axes[-1].set_xlabel("time from avalanche onset (ns)")
    axes[0].set_title("Optical event at tt")
    figure.align_ylabels(axes)
    figure.tight_layout()
    save(figure, target, "make plots (doc/plots.py event)")
    plt.close(figure)


def draw_corners(values_path, limits_path, target):
    print(f"plots: reading {values_path} and {limits_path}")
    rows = [("dead_time", "Dead time"), ("trigger_delay", "Trigger delay")]
    values = read_values(values_path)
    corners, limits = read_limits(limits_path, [row for row, _ in rows])

    plt = pyplot()
    figure, axes = plt.subplots(1, len(rows), figsize=(6.4, 2.8))
    for axis, (row, title) in zip(axes, rows):
        figures, unit = corner_figures(values, row, corners)
        limit, limit_unit = limits[row]
        if limit_unit and limit_unit != unit:
            raise PlotError(f"{row} is in {unit} but its limit in {limit_unit}")
        corner, figure_worst = worst(corners, figures)
        print(f"plots: {row} worst {figure_worst:g} {unit} at {corner}, limit {limit:g} {unit}")

        axis.bar(corners, figures, color="tab:blue", width=0.6)
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1.2)
        axis.text(len(corners) - 0.5, limit, f"limit {limit:g} {unit}", color="tab:red",
                  ha="right", va="bottom", fontsize=8)
        axis.set_ylim(0, limit * 1.15)
        axis.set_ylabel(f"{title} ({unit})")
        axis.tick_params(axis="x", labelsize=8)
        axis.grid(True, axis="y", linewidth=0.4, alpha=0.5)
    figure.tight_layout()
    save(figure, target, "make plots (doc/plots.py corners)")
    plt.close(figure)


def long_holdoffs(values_path):
    """Return {code: long hold-off in s} at tt, each code's dead time less code 0's."""
    values = read_values(values_path)
    base, _ = corner_figures(values, "dead_time", ["tt"])
    extra = {}
    for code in (1, 2, 3):
        figure, unit = corner_figures(values, f"holdoff_code{code}", ["tt"])
        if unit != "ns":
            raise PlotError(f"holdoff_code{code} is in {unit!r}, expected ns")
        if figure[0] <= base[0]:
            raise PlotError(f"holdoff_code{code} at tt is not longer than code 0's dead time")
        extra[code] = (figure[0] - base[0]) * 1e-9
    return extra


def draw_count_rate(runlog, points_path, target, values_path=None):
    print(f"plots: reading {runlog} and {points_path}")
    try:
        pixel = model.read_pixel(runlog)
    except (model.ParameterError, ValueError, OSError) as error:
        raise PlotError(f"{runlog}: {error}") from None
    points = read_points(points_path)
    codes = long_holdoffs(values_path) if values_path else {}
    rates = [10 ** (5 + 0.05 * step) for step in range(101)]
    counts = model.pixel_count_rate(rates, pixel)

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    scale = 1e-6
    axis.loglog([rate * scale for rate in rates], [rate * scale for rate in rates], color="0.6",
                linestyle=":", linewidth=1.0, label="every photon counted")
    axis.loglog([rate * scale for rate in rates], [count * scale for count in counts], color="tab:blue",
                linewidth=1.4, label="model, tt, code 0")
    for (code, extra), style in zip(sorted(codes.items()), ("--", "-.", ":")):
        coded = model.pixel_count_rate(rates, pixel.at_code(extra))
        axis.loglog([rate * scale for rate in rates], [count * scale for count in coded], color="tab:blue",
                    linestyle=style, linewidth=1.0, label=f"model, tt, code {code}")
    for rate, count, number in points:
        sigma = count / math.sqrt(number)
        axis.errorbar(rate * scale, count * scale, yerr=sigma * scale, fmt="o", color="tab:red",
                      markersize=4, capsize=3)
    axis.plot([], [], "o", color="tab:red", markersize=4, label="transistors, random photons")
    axis.set_xlabel("photon rate (MHz)")
    axis.set_ylabel("count rate (MHz)")
    axis.set_xlim(0.1, 10000)
    axis.set_ylim(0.1, 1000)
    axis.grid(True, which="both", linewidth=0.3, alpha=0.5)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    save(figure, target, "make plots (doc/plots.py countrate)")
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from runs.")
    commands = parser.add_subparsers(dest="command", required=True)
    event = commands.add_parser("event", help="waveforms of the first optical event")
    event.add_argument("raw")
    event.add_argument("target")
    corners = commands.add_parser("corners", help="dead time and trigger delay over the corners")
    corners.add_argument("values")
    corners.add_argument("limits")
    corners.add_argument("target")
    rate = commands.add_parser("countrate", help="count rate against photon rate, model and transistors")
    rate.add_argument("runlog")
    rate.add_argument("points")
    rate.add_argument("target")
    rate.add_argument("--values", help="a sign-off values.csv with the hold-off codes' rows, for their curves")
    options = parser.parse_args(arguments)

    try:
        if options.command == "event":
            draw_event(options.raw, options.target)
        elif options.command == "countrate":
            draw_count_rate(options.runlog, options.points, options.target, options.values)
        else:
            draw_corners(options.values, options.limits, options.target)
    except PlotError as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
