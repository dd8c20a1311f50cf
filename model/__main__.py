# Array model tables and curves

import argparse
import csv
import math
import sys

import numpy as np

from . import afterpulsing, countloss, pileup, skew
from .deadtime import ParameterError
from .runlog import read_pixel

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
ARRAYS = (64, 1024, 16384)
RATES = (1e6, 10e6, 30e6, 50e6, 100e6)
SHARES = (0.01, 0.05, 0.1, 0.2)
CODES = (1, 2, 3)
EXCESS_BIAS = 2.5


def read_values(path):
    """{row: {where: value}} of a sign-off values.csv."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ParameterError(f"{path}: cannot read ({error.strerror})") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ParameterError(f"{path}: expected the columns row, where and value")
    values = {}
    for number, row in enumerate(rows, 2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise ParameterError(f"{path}:{number}: {row['row']} has no number ({row['value']!r})") from None
        if not math.isfinite(value):
            raise ParameterError(f"{path}:{number}: {row['row']} is not finite")
        values.setdefault(row["row"], {})[row["where"]] = value
    return values


def corner_values(values, row, path):
    found = values.get(row, {})
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ParameterError(f"{path}: row {row} lacks {', '.join(missing)}")
    return {corner: found[corner] for corner in CORNERS}


def sigma_value(values, row, path):
    found = [value for where, value in values.get(row, {}).items() if "sigma" in where]
    if len(found) != 1:
        raise ParameterError(f"{path}: row {row} needs exactly one sigma, found {len(found)}")
    return found[0]


def report(path, runlog=None):
    values = read_values(path)
    delays = corner_values(values, "trigger_delay", path)
    dead = corner_values(values, "dead_time", path)
    sigma = sigma_value(values, "trigger_delay_mismatch", path)

    # trigger skew
    spread, slowest, fastest = skew.die_to_die(delays)
    print(f"Trigger skew (model, from {path})")
    print(f"within-die sigma {sigma:.2f} ps; corner spread {spread:.1f} ps ({fastest} {delays[fastest]:.1f} ps "
          f"to {slowest} {delays[slowest]:.1f} ps)")
    print("pixels,expected_range_ps")
    for pixels in ARRAYS:
        print(f"{pixels},{skew.within_die(sigma, pixels):.2f}")

    # count loss between the two textbook bounds
    print()
    print("Count loss (model), percent of photons, with the worst dead time of each corner")
    print("corner,dead_time_ns," + ",".join(f"non_paralyzable_{rate / 1e6:g}mhz,paralyzable_{rate / 1e6:g}mhz"
                                           for rate in RATES))
    for corner in CORNERS:
        tau = dead[corner] * 1e-9
        cells = []
        for rate in RATES:
            low = 100 * (1 - countloss.non_paralyzable(rate, tau) / rate)
            high = 100 * (1 - countloss.paralyzable(rate, tau) / rate)
            cells.append(f"{low:.2f},{high:.2f}")
        print(f"{corner},{dead[corner]:.3f}," + ",".join(cells))

    # the pixel's own count loss, restarts included
    if runlog is not None:
        pixel = read_pixel(runlog)
        print()
        print(f"Count loss (model) of the pixel's own intervals, from {runlog}")
        print("photon_rate_mhz,count_rate_mhz,count_loss_pct")
        for rate in RATES:
            counted = float(countloss.pixel_count_rate(rate, pixel))
            print(f"{rate / 1e6:g},{counted / 1e6:.3f},{100 * (1 - counted / rate):.2f}")

    # hold-off codes
    print()
    if all(f"holdoff_code{code}" in values for code in CODES):
        codes(values, path, dead, runlog)
    else:
        print(f"Hold-off codes: {path} has no holdoff_code rows, so no table is printed")

    # pile-up
    print()
    times = np.arange(0, 12e-9, 2e-12)
    profile = pileup.diffuse_profile(times, 100e-12, 1e-9)
    print("Pile-up (model), 100 ps sigma response with a 1 ns decay")
    print("pulses_with_a_count_pct,mean_photons,mean_shift_ps,peak_error_pct")
    for share in SHARES:
        mu = pileup.mean_photons(share)
        shift = pileup.mean_shift(times, profile, mu) * 1e12
        peak = pileup.peak_error(times, profile, mu) * 100
        print(f"{share * 100:g},{mu:.4f},{shift:.2f},{peak:.2f}")


def codes(values, path, dead, runlog=None):
    """Dead time, count loss and afterpulsing of each hold-off code."""
    times = {0: dead}
    for code in CODES:
        times[code] = corner_values(values, f"holdoff_code{code}", path)
    print(f"Hold-off codes (transistors, from {path}), dead time in ns")
    print("code," + ",".join(CORNERS))
    for code, found in times.items():
        print(f"{code}," + ",".join(f"{found[corner]:.2f}" for corner in CORNERS))

    # count loss, the long hold-off added to the pixel's own intervals at tt
    if runlog is not None:
        pixel = read_pixel(runlog)
        print()
        print(f"Count loss (model) of each code at tt, percent of photons, from {runlog}")
        print("code,dead_time_ns," + ",".join(f"loss_{rate / 1e6:g}mhz" for rate in RATES))
        for code, found in times.items():
            extra = max(0.0, (found["tt"] - dead["tt"]) * 1e-9)
            coded = pixel.at_code(extra)
            losses = countloss.count_loss(np.array(RATES), coded) * 100
            print(f"{code},{coded.dead_time * 1e9:.2f}," + ",".join(f"{loss:.2f}" for loss in losses))

    # afterpulsing, an estimate from a trap-release model
    print()
    print("Afterpulsing (model estimate) at tt, percent of counts, for each assumed trap lifetime")
    print("code,dead_time_ns," + ",".join(f"lifetime_{lifetime * 1e9:g}ns" for lifetime in afterpulsing.LIFETIMES))
    for code, found in times.items():
        tau = found["tt"] * 1e-9
        cells = [100 * float(afterpulsing.probability(tau, lifetime, EXCESS_BIAS))
                 for lifetime in afterpulsing.LIFETIMES]
        print(f"{code},{found['tt']:.2f}," + ",".join(f"{cell:.3g}" for cell in cells))


def curve(path, points=61):
    pixel = read_pixel(path)
    rates = np.logspace(5, 10, points)
    counts = countloss.pixel_count_rate(rates, pixel)
    print("photon_rate_hz,count_rate_hz")
    for rate, count in zip(rates, counts):
        print(f"{rate:.6g},{count:.6g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Array model of the pixel.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("report", help="skew, count-loss and pile-up tables from a values.csv")
    command.add_argument("values")
    command.add_argument("--runlog", help="the model bench's log, for the pixel's own count loss")
    command = commands.add_parser("curve", help="count rate against photon rate from the model bench's log")
    command.add_argument("runlog")
    options = parser.parse_args(arguments)
    try:
        if options.command == "report":
            report(options.values, options.runlog)
        else:
            curve(options.runlog)
    except (ParameterError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
