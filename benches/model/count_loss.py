#!/usr/bin/env python3
# Count loss on transistors against the model

import argparse
import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "post"))

from model import countloss  # noqa: E402
from model.deadtime import ParameterError  # noqa: E402
from model.runlog import read_pixel  # noqa: E402
from train import rising_edges  # noqa: E402

RATES = (30e6, 120e6)
PHOTONS = 300
SEEDS = (11, 12)
FIRST = 20e-9
PULSE = 0.24e-9


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


BENCH = load_bench()


def progress(message):
    print(f"count-loss: {message}", flush=True)


def corner_from(folder):
    """The model bench's corner, rebuilt from the header that signoff wrote for it."""
    header = folder / "header.spice"
    try:
        text = header.read_text()
    except OSError as error:
        raise BENCH.BenchError(f"{header}: cannot read ({error.strerror})") from None
    parameters = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE))
    missing = [name for name in ("vdd", "vex", "vbd") if name not in parameters]
    if missing:
        raise BENCH.BenchError(f"{header}: no .param {', '.join(missing)}")
    return BENCH.Corner({
        "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": text.splitlines()[0].lstrip("* "),
        "SIGNOFF_VDD": parameters["vdd"], "SIGNOFF_VEX": parameters["vex"], "SIGNOFF_VBD": parameters["vbd"]})


def arrivals(rate, seed):
    gaps = np.random.default_rng(seed).exponential(1 / rate, PHOTONS - 1)
    return FIRST + np.concatenate(([0.0], np.cumsum(gaps)))


def photon_source(times):
    """PWL of 0.2 ns photon pulses; pulses that overlap are joined into one."""
    pulses = []
    for time in times:
        if pulses and time <= pulses[-1][1] + 0.05e-9:
            pulses[-1][1] = time + PULSE
        else:
            pulses.append([time, time + PULSE])
    points = ["0 0"]
    for start, stop in pulses:
        points.append(f"{start:.6g} 0 {start + 20e-12:.6g} 1 {stop - 20e-12:.6g} 1 {stop:.6g} 0")
    return "Vphoton photon 0 pwl(" + " ".join(points) + ")"


def count(corner, rate, seed):
    times = arrivals(rate, seed)
    name = f"count_loss_{rate / 1e6:.0f}mhz"
    stop = times[-1] + 20e-9
    control = "\n".join([
        "save v(out) v(vdd)",
        f"tran 50p {stop:.6g}",
        f"write {name}.raw",
    ])
    progress(f"{len(times)} photons at {rate / 1e6:.0f} MHz, {stop * 1e6:.2f} us of the whole pixel")
    corner.run(name, corner.deck(f"Random photons at {rate / 1e6:.0f} MHz", photon_source(times), control),
               limit=7200)
    wave = corner.plots(name, "time")
    edges = np.array(rising_edges(wave["time"].real, wave["v(out)"].real, wave["v(vdd)"].real))

    # Count from the first photon up to the last, whose own pulse is left out
    inside = (edges >= times[0]) & (edges < times[-1])
    span = times[-1] - times[0]
    return (len(times) - 1) / span, int(np.count_nonzero(inside)), span


def main():
    parser = argparse.ArgumentParser(description="Count OUT pulses under random photons and compare with the model.")
    parser.add_argument("folder", help="run folder of the model bench at tt")
    parser.add_argument("table", help="CSV file for the points")
    options = parser.parse_args()

    folder = Path(options.folder).resolve()
    try:
        corner = corner_from(folder)
        pixel = read_pixel(folder / "command.log")
        rows = []
        misses = 0
        for rate, seed in zip(RATES, SEEDS):
            photon_rate, counts, span = count(corner, rate, seed)
            measured = counts / span
            modelled = float(countloss.pixel_count_rate(photon_rate, pixel))
            # Poisson bound on the spread of the count, larger than a dead time allows
            spread = math.sqrt(counts) / span
            deviation = (measured - modelled) / spread
            verdict = "agrees" if abs(deviation) <= 2 else "MISS"
            if abs(deviation) > 2:
                misses += 1
            progress(f"{photon_rate / 1e6:.2f} MHz of photons: {counts} counts, {measured / 1e6:.2f} MHz "
                     f"on transistors, {modelled / 1e6:.2f} MHz from the model, "
                     f"{deviation:+.2f} sigma, {verdict}")
            rows.append((rate, photon_rate, measured, PHOTONS, counts, modelled, spread))
    except (BENCH.BenchError, ParameterError) as error:
        print(f"count-loss: error: {error}", file=sys.stderr)
        return 1

    lines = ["# make count-loss",
             "photon_rate_hz,count_rate_hz,photons,counts,model_count_rate_hz,sigma_hz,nominal_rate_hz"]
    lines += [f"{photon:.6g},{measured:.6g},{photons},{counts},{modelled:.6g},{spread:.3g},{nominal:.6g}"
              for nominal, photon, measured, photons, counts, modelled, spread in rows]
    Path(options.table).write_text("\n".join(lines) + "\n")
    progress(f"wrote {options.table}; {misses} of {len(rows)} rates outside two sigma")
    return 0


if __name__ == "__main__":
    sys.exit(main())
