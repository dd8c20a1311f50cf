#!/usr/bin/env python3
# Array model bench

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import netnames  # noqa: E402
import rawfile  # noqa: E402
from model import countloss, pileup  # noqa: E402
from model.deadtime import RAMP_START, RESTORED, ParameterError, Pixel  # noqa: E402
from model.runlog import format_parameters  # noqa: E402

# bench SPAD model, benches/spad.spice
SPAD_RESISTANCE = 1e3
SPAD_CAPACITANCE = 80e-15

# forced ramps for the charge runs
RAMP_SLOPE = 0.5e9
AVALANCHE_EDGE = 250e-12

# budget of one corner, printed beside its cost
BUDGET_SECONDS = 180
BUDGET_POINTS = 20000

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

# ngspice lines that void a run
FAILURE = re.compile(r"\berror\b|aborted|timestep too small|no such vector|singular matrix|is not available",
                     re.IGNORECASE)
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")
ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\S*)", re.MULTILINE)


class BenchError(Exception):
    pass


class Vectors(dict):
    def __missing__(self, name):
        raise BenchError(f"no vector {name} in the run")


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# ngspice output
def check_log(text, name):
    """Raise on any line of the ngspice output that voids the run."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{name}: ngspice reports '{line.strip()[:100]}'")


def read_measures(text):
    """{name: value} of the 'name = value' lines that ngspice printed."""
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled measure line '{line.strip()[:80]}'") from None
    return values


def time_points(text):
    """Time points of every analysis that an ngspice log reports."""
    total = 0
    for count in ROWS.findall(text):
        if not count.isdigit():
            raise BenchError(f"garbled data row count '{count[:20]}'")
        total += int(count)
    return total


# waveforms
def crossing(time, values, level, rising, after=None, last=False):
    """Time at which values cross level in the given direction, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or len(time) < 2:
        raise BenchError("crossing needs two equal vectors of at least two points")
    below = values[:-1] < level
    above = values[1:] >= level
    edges = (below & above) if rising else (~below & ~above)
    if after is not None:
        edges &= time[1:] > after
    found = np.flatnonzero(edges)
    if not len(found):
        sense = "rise" if rising else "fall"
        raise BenchError(f"no {sense} through {level:.4g}" + ("" if after is None else f" after {after:.4g} s"))
    index = found[-1] if last else found[0]
    start, stop = values[index], values[index + 1]
    fraction = 0.0 if stop == start else (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_current(voltage_sweep, current_sweep, low, high):
    """Current that moves a capacitor over low..high in the same time: (high - low) / integral(dV / I)."""
    order = np.argsort(voltage_sweep)
    levels = np.linspace(low, high, 1001)
    current = np.interp(levels, np.asarray(voltage_sweep)[order], np.asarray(current_sweep)[order])
    if np.any(current <= 0):
        raise BenchError(f"the current falls to {np.min(current):.3g} A between {low:.3f} V and {high:.3f} V")
    return (high - low) / np.trapezoid(1 / current, levels)


INITIAL_NODE = re.compile(r"\b(xcore\.x[A-Za-z0-9]+)\.(?=[A-Za-z0-9_]+\))")


def flatten_initial_conditions(fixture, separator):
    """Give the core's nets in the fixture's .ic lines the netlist's separator.

    An extracted core flattens xcore.xlong.code1 into xcore.xlong_code1, and
    ngspice stops on an .ic line whose node it does not hold.
    """
    lines = []
    for line in fixture.splitlines():
        if line.lower().startswith(".ic"):
            line = INITIAL_NODE.sub(lambda match: match.group(1) + separator, line)
        lines.append(line)
    return "\n".join(lines)


class Corner:
    def __init__(self, environment):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VEX",
                 "SIGNOFF_VBD", "SIGNOFF_CORNER")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise BenchError(f"environment lacks {', '.join(missing)}")
        self.name = environment["SIGNOFF_CORNER"]
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.vex = float(environment["SIGNOFF_VEX"])
        except ValueError:
            raise BenchError("SIGNOFF_VDD or SIGNOFF_VEX is not a number") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.half = self.vdd / 2
        self.points = 0

        # Nets of the drawn core are flattened into names such as xrecharge_hold
        self.text = self.netlist.read_text(encoding="latin-1")
        self.spad = (ROOT / "benches" / "spad.spice").read_text()
        self.fixture = self.read_fixture()
        self.nodes = self.circuit_nodes(self.fixture, "the netlist under test")
        self.separator = "_" if "xcore.xrecharge_hold" in self.nodes else "."
        self.fixture = flatten_initial_conditions(self.fixture, self.separator)
        progress(f"{self.name}: {len(self.nodes)} nodes in the netlist under test")
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    def net(self, block, name):
        return f"xcore.x{block}{self.separator}{name}"

    def read_fixture(self):
        lines = []
        for line in (ROOT / "benches" / "fixture.spice").read_text().splitlines():
            # The configuration's netlist brings every listed block
            if line.lower().startswith(".include"):
                continue
            lines.append(line)
        return "\n".join(lines)

    def circuit_nodes(self, fixture, title):
        try:
            return netnames.node_names(self.text, self.spad, fixture)
        except netnames.NetlistError as error:
            raise BenchError(f"{title}: {error}") from None

    def check_names(self, title, fixture, sources, control):
        """Raise unless every node that a deck forces or reads is a node of its circuit.

        ngspice gives a source on a name that the netlist lacks a new node of
        its own, without a warning, so a stale name would force nothing.
        """
        nodes = self.circuit_nodes(fixture, title)
        try:
            forced = [node for line in netnames.logical_lines(sources) for node in netnames.connections(line)[0]]
        except netnames.NetlistError as error:
            raise BenchError(f"{title}: {error}") from None
        absent = netnames.missing(forced + netnames.probes(control), nodes)
        if absent:
            raise BenchError(f"{title}: no node {', '.join(absent)} in the netlist under test")

    def deck(self, title, body, control, spad=True):
        fixture = self.fixture
        if not spad:
            fixture = "\n".join(line for line in fixture.splitlines() if not line.lower().startswith("xspad "))
        sources = "\n".join([
            "Vvdd vddsrc 0 {vdd}",
            "Vhv hvsrc 0 {vbd + vex + 0.1}",
            "Vib ibset 0 1",
            "Vfire firesrc 0 0",
            "Vho1 ho1src 0 0",
            "Vho0 ho0src 0 0",
            body,
        ])
        self.check_names(title, fixture, sources, control)
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'benches' / 'spad.spice'}",
            fixture,
            sources,
            ".control",
            "set num_threads=1",
            "set filetype=ascii",
            control,
            ".endc",
            ".end",
            "",
        ])

    def run(self, name, text, limit=900):
        deck = self.folder / f"{name}.spice"
        deck.write_text(text)
        progress(f"{self.name}: running {deck.name}")
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=limit)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{name}: ngspice did not run ({error})") from None
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exit status {result.returncode}")
        check_log(log, name)
        self.points += time_points(log)
        return log

    def plots(self, name, vector):
        """The plot of name.raw that holds vector."""
        try:
            return Vectors(rawfile.read(str(self.folder / f"{name}.raw"), vector=vector))
        except rawfile.RawFileError as error:
            raise BenchError(str(error)) from None


def forced_ramp(start, stop, slope, begin=1e-9):
    finish = begin + abs(stop - start) / slope
    return f"pwl(0 {start:.6g} {begin:.6g} {start:.6g} {finish:.6g} {stop:.6g})", finish


def measure_rest(corner):
    hold = corner.net("recharge", "hold")
    kramp = corner.net("recharge", "kramp")
    control = "\n".join([
        "tran 20p 5n",
        "meas tran armed find v(anode) at=5n",
        f"meas tran hold_precharge find v({hold}) at=5n",
        f"meas tran timer_precharge find v({kramp}) at=5n",
    ])
    measures = read_measures(corner.run("rest", corner.deck("Pixel at rest", "Vphoton photon 0 0", control)))
    for name in ("armed", "hold_precharge", "timer_precharge"):
        if name not in measures:
            raise BenchError(f"rest: no measure {name}")
    return measures


def ramp_pair(corner, name, node, forcing, start, stop, output=None, rising=True, spad=True, fast=RAMP_SLOPE):
    """Capacitance and DC current of a node from two forced ramps, and where output crosses half.

    A DC sweep of the core loses the latches' state, so both come from transient
    ramps. At each level the source delivers J = I + C dV/dt, and two slopes
    separate I from C.
    """
    force = f"vforce_{name}"
    runs = []
    for speed, slope in (("fast", fast), ("slow", RAMP_SLOPE / 10)):
        ramp, finish = forced_ramp(start, stop, slope)
        step = min(20e-12, abs(stop - start) / slope / 200)
        body = "\n".join(forcing + [f"{force} {node} 0 {ramp}"] + (["Vphoton photon 0 0"] if spad else []))
        control = "\n".join([
            f"save v({node}) i({force})" + (f" v({output})" if output else ""),
            f"tran {step:.3g} {finish + 0.2e-9:.6g}",
            f"write {name}_{speed}.raw",
        ])
        corner.run(f"{name}_{speed}", corner.deck(f"Forced ramp of {node}, {speed}", body, control, spad=spad))
        wave = corner.plots(f"{name}_{speed}", "time")
        time = wave["time"].real
        level = wave[f"v({node})"].real
        moving = (time > 1e-9 + 0.02e-9) & (time < finish - 0.02e-9)
        if np.count_nonzero(moving) < 10:
            raise BenchError(f"{name}_{speed}: too few points on the ramp")
        order = np.argsort(level[moving])
        runs.append((level[moving][order], -wave[f"i({force})"].real[moving][order],
                     np.sign(stop - start) * slope, time, level, wave.get(f"v({output})")))

    low, high = sorted((start, stop))
    levels = np.linspace(low, high, 2001)[1:-1]
    fast = np.interp(levels, runs[0][0], runs[0][1])
    slow = np.interp(levels, runs[1][0], runs[1][1])
    capacitance = (fast - slow) / (runs[0][2] - runs[1][2])
    current = slow - capacitance * runs[1][2]

    # trip on the slow ramp
    if output is None:
        return levels, capacitance, current, None
    time, level, out = runs[1][3], runs[1][4], runs[1][5].real
    edge = crossing(time, out, corner.half, rising, after=1e-9)
    trip = float(np.interp(edge, time, level))
    return levels, capacitance, current, trip


def between(levels, values, low, high):
    inside = (levels >= low) & (levels <= high)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"too few levels between {low:.3f} V and {high:.3f} V")
    return levels[inside], values[inside]


def ramp_node(corner, name, node, forcing, precharge, output):
    """Trip, mean discharge current and mean capacitance of a timing ramp."""
    levels, capacitance, current, trip = ramp_pair(corner, name, node, forcing, precharge, 0.0, output)
    start = precharge - RAMP_START * (precharge - trip)
    span, charge_per_volt = between(levels, capacitance, trip, start)
    mean_capacitance = np.trapezoid(charge_per_volt, span) / (span[-1] - span[0])
    span, drawn = between(levels, current, trip, start)
    return trip, mean_current(span, drawn, span[0], span[-1]), mean_capacitance


def measure_quench(corner, armed):
    """Discriminator trip referred to the anode, anode capacitance and recharge resistance."""
    rch = corner.net("recharge", "rch")
    top = armed + corner.vex

    # trip and anode capacitance with RCH held low
    # The fast ramp has the avalanche's own slope, about vex over 250 ps, at
    # which VS lags the anode and less of its capacitance is charged.
    levels, capacitance, _, trip = ramp_pair(
        corner, "anode", "anode", [f"vforce_rch {rch} 0 0.1"], armed, armed + 1.0, "out", spad=False,
        fast=corner.vex / AVALANCHE_EDGE)
    span, charge_per_volt = between(levels, capacitance, armed, trip)
    mean_capacitance = np.trapezoid(charge_per_volt, span) / (span[-1] - span[0])

    # recharge current with RCH high
    # RCH rises only after the operating point, which does not converge with
    # the recharge path on and took minutes in the transient op.
    low = armed + RESTORED * corner.vex
    levels, _, current, _ = ramp_pair(
        corner, "restore", "anode", [f"vforce_rch {rch} 0 pwl(0 0.1 0.5n 0.1 0.52n {corner.vdd:.6g})"],
        armed, top, spad=False)
    span, drawn = between(levels, current, low, top)
    resistance = (top - low) / mean_current(span, drawn, low, top) / math.log(1 / RESTORED)
    return trip, mean_capacitance, resistance


def measure_trigger(corner, armed, trip, time_constant):
    """Discriminator delay from the anode at its trip to OUT, on the avalanche's edge."""
    begin = 1e-9
    points = [(0.0, armed), (begin, armed)]
    for step in range(1, 41):
        offset = step * 6 * time_constant / 40
        points.append((begin + offset, armed + corner.vex * -math.expm1(-offset / time_constant)))
    wave = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    body = f"vforce_anode anode 0 pwl({wave})\nVphoton photon 0 0"
    control = "\n".join([
        "save v(anode) v(out)",
        f"tran 2p {begin + 2e-9:.6g}",
        "write trigger.raw",
    ])
    corner.run("trigger", corner.deck("Discriminator on the avalanche edge", body, control))
    wave = corner.plots("trigger", "time")
    time = wave["time"].real
    reached = crossing(time, wave["v(anode)"].real, trip, True)
    fired = crossing(time, wave["v(out)"].real, corner.half, True, after=begin)
    return fired - reached


def measure_cycle(corner, rest, hold_trip, timer_trip):
    """Logic delays of the hold-off, timer and busy latch, driven from the discriminator."""
    det = "xcore.det"
    hold = corner.net("recharge", "hold")
    kramp = corner.net("recharge", "kramp")
    rch = corner.net("recharge", "rch")
    high = corner.vdd

    # a short pulse for a normal cycle, then DET held high for a restart
    # DETN is driven rather than DET, so that DET and OUT keep their own
    # inverters' edges, which the latch's delay depends on.
    detn = corner.net("discriminator", "detn")
    pulse = (f"pwl(0 {high:.6g} 1n {high:.6g} 1.1n 0.1 2.5n 0.1 2.6n {high:.6g} "
             f"25n {high:.6g} 25.1n 0.1)")
    body = f"vforce_detn {detn} 0 {pulse}\nVphoton photon 0 0"
    control = "\n".join([
        f"save v({det}) v({hold}) v({kramp}) v({rch}) v(busy)",
        "tran 20p 45n",
        "write cycle.raw",
    ])
    corner.run("cycle", corner.deck("Hold-off, timer and latch from DET", body, control))
    wave = corner.plots("cycle", "time")
    time = wave["time"].real
    det_level = wave[f"v({det})"].real
    hold_level = wave[f"v({hold})"].real
    kramp_level = wave[f"v({kramp})"].real
    rch_level = wave[f"v({rch})"].real

    hold_start = rest["hold_precharge"] - RAMP_START * (rest["hold_precharge"] - hold_trip)
    timer_start = rest["timer_precharge"] - RAMP_START * (rest["timer_precharge"] - timer_trip)

    # normal cycle
    set_edge = crossing(time, det_level, corner.half, True)
    ramp_start = crossing(time, hold_level, hold_start, False, after=set_edge)
    ramp_end = crossing(time, hold_level, hold_trip, False, after=ramp_start)
    rch_rise = crossing(time, rch_level, corner.half, True, after=set_edge)
    timer_begin = crossing(time, kramp_level, timer_start, False, after=rch_rise)
    timer_end = crossing(time, kramp_level, timer_trip, False, after=timer_begin)
    rch_fall = crossing(time, rch_level, corner.half, False, after=rch_rise)
    busy_fall = crossing(time, wave["v(busy)"].real, corner.half, False, after=rch_fall)
    if busy_fall > 24e-9:
        raise BenchError("cycle: the normal cycle did not end before the restart pulse")

    # restart, DET still high when RCH falls
    held = crossing(time, det_level, corner.half, True, after=24e-9)
    first_fall = crossing(time, rch_level, corner.half, False, after=held)
    restart = crossing(time, hold_level, hold_start, False, after=first_fall)

    return {
        "latch_delay": ramp_start - set_edge,
        "receiver_delay": rch_rise - ramp_end,
        "timer_start_delay": timer_begin - rch_rise,
        "timer_stop_delay": rch_fall - timer_end,
        "busy_delay": busy_fall - rch_fall,
        "relatch_delay": restart - first_fall,
    }


def measure_release(corner, blind, recharge):
    """OUT released after RCH rises, with RCH forced at the model's times after a photon."""
    rch = corner.net("recharge", "rch")
    photon = 1e-9
    rise = photon + blind
    fall = rise + recharge
    body = "\n".join([
        f"Vphoton photon 0 pwl(0 0 {photon:.6g} 0 {photon + 20e-12:.6g} 1 {photon + 220e-12:.6g} 1 "
        f"{photon + 240e-12:.6g} 0)",
        f"vforce_rch {rch} 0 pwl(0 0.1 {rise:.6g} 0.1 {rise + 20e-12:.6g} {corner.vdd:.6g} "
        f"{fall:.6g} {corner.vdd:.6g} {fall + 20e-12:.6g} 0.1)",
    ])
    control = "\n".join([
        "save v(out) v(anode)",
        f"tran 20p {fall + 3e-9:.6g}",
        "write release.raw",
    ])
    corner.run("release", corner.deck("OUT release under a forced RCH", body, control))
    wave = corner.plots("release", "time")
    released = crossing(wave["time"].real, wave["v(out)"].real, corner.half, False, after=rise)

    # time from the middle of the forced edge
    return released - rise - 10e-12


def measure_reference(corner):
    """One optical event of the whole pixel, timed as benches/event.spice times it."""
    rch = corner.net("recharge", "rch")
    body = "Vphoton photon 0 pwl(0 0 10n 0 10.02n 1 10.22n 1 10.24n 0)"
    control = "\n".join([
        f"save v(out) v(anode) v(busy) v(xspad.state) v({rch})",
        "tran 50p 45n",
        "write reference.raw",
    ])
    corner.run("reference", corner.deck("Optical event", body, control))
    wave = corner.plots("reference", "time")
    time = wave["time"].real
    anode = wave["v(anode)"].real
    level = anode[0] + RESTORED * corner.vex
    onset = crossing(time, wave["v(xspad.state)"].real, 0.5, True)
    out = crossing(time, wave["v(out)"].real, corner.half, True, after=onset)
    rch_rise = crossing(time, wave[f"v({rch})"].real, corner.half, True, after=onset)
    rch_fall = crossing(time, wave[f"v({rch})"].real, corner.half, False, after=rch_rise)
    busy = crossing(time, wave["v(busy)"].real, corner.half, False, after=onset)
    restored = crossing(time, anode, level, False, after=onset, last=True)
    end = max(busy, restored)
    return {
        "trigger": out - onset,
        "holdoff": rch_rise - out,
        "recharge": rch_fall - rch_rise,
        "rearm": end - rch_fall,
        "dead_time": end - onset,
    }


def build_pixel(corner):
    rest = measure_rest(corner)
    armed = rest["armed"]
    progress(f"{corner.name}: armed at {armed:.4f} V, HOLD at {rest['hold_precharge']:.4f} V, "
             f"KRAMP at {rest['timer_precharge']:.4f} V")

    held = corner.net("recharge", "held")
    hold = corner.net("recharge", "hold")
    # The latch is set just before the ramp, because the copy's channel
    # charge pulls VBN down by a few mV for much longer than the hold-off.
    set_latch = f"vforce_held {held} 0 pwl(0 0.1 0.3n 0.1 0.32n {corner.vdd:.6g})"
    hold_trip, copy_current, hold_capacitance = ramp_node(
        corner, "holdoff", hold, [set_latch],
        rest["hold_precharge"], corner.net("recharge", "hx"))
    progress(f"{corner.name}: HOLD trips at {hold_trip:.4f} V, copy {copy_current * 1e6:.3f} uA, "
             f"{hold_capacitance * 1e15:.2f} fF")

    # HXB is a port of the recharge block, so its net takes the core's name
    # The latch is set, as it is through RCH, so that Mpl, which precharges
    # KRAMP once the latch resets, is off while the timer runs.
    hxb = "xcore.hxb"
    kramp = corner.net("recharge", "kramp")
    timer_trip, timer_current, timer_capacitance = ramp_node(
        corner, "timer", kramp,
        [f"vforce_hxb {hxb} 0 0.1", set_latch],
        rest["timer_precharge"], corner.net("recharge", "kx"))
    progress(f"{corner.name}: KRAMP trips at {timer_trip:.4f} V, timer {timer_current * 1e6:.3f} uA, "
             f"{timer_capacitance * 1e15:.2f} fF")

    trip, anode_capacitance, resistance = measure_quench(corner, armed)
    time_constant = SPAD_RESISTANCE * (SPAD_CAPACITANCE + anode_capacitance)
    progress(f"{corner.name}: discriminator trips at {trip:.4f} V on the anode, anode {anode_capacitance * 1e15:.1f} fF, "
             f"recharge path {resistance / 1e3:.2f} kOhm")
    discriminator_delay = measure_trigger(corner, armed, trip, time_constant)

    delays = measure_cycle(corner, rest, hold_trip, timer_trip)
    values = dict(
        excess_bias=corner.vex, spad_resistance=SPAD_RESISTANCE, spad_capacitance=SPAD_CAPACITANCE,
        anode_capacitance=anode_capacitance, armed_level=armed, discriminator_trip=trip,
        discriminator_delay=discriminator_delay, hold_capacitance=hold_capacitance,
        hold_precharge=rest["hold_precharge"], hold_trip=hold_trip, copy_current=copy_current,
        timer_capacitance=timer_capacitance, timer_precharge=rest["timer_precharge"], timer_trip=timer_trip,
        timer_current=timer_current, recharge_resistance=resistance, release_delay=0.0, **delays)
    for name, value in delays.items():
        if value < 0:
            raise BenchError(f"cycle: {name} is negative ({value * 1e12:.1f} ps)")

    # The forced RCH of the release run follows the model's own hold-off and width
    first = Pixel(**values)
    values["release_delay"] = measure_release(corner, first.blind, first.recharge)
    return Pixel(**values)


def report(pixel, reference):
    error = abs(pixel.dead_time - reference["dead_time"]) / reference["dead_time"] * 100
    print(f"dead_time_error_pct = {error:.3f}")
    print(f"model_dead_time_ns = {pixel.dead_time * 1e9:.4f}")
    print(f"reference_dead_time_ns = {reference['dead_time'] * 1e9:.4f}")
    modelled = pixel.parts()
    for name, unit, scale in (("trigger", "ps", 1e12), ("holdoff", "ns", 1e9), ("recharge", "ns", 1e9),
                              ("rearm", "ps", 1e12)):
        print(f"model_{name}_{unit} = {modelled[name] * scale:.4g}")
        print(f"reference_{name}_{unit} = {reference[name] * scale:.4g}")
    for line in format_parameters(pixel):
        print(line)

    # count loss and pile-up, from the model alone
    for rate in (10e6, 50e6, 100e6):
        loss = countloss.count_loss(rate, pixel) * 100
        print(f"model_only_count_loss_pct_{rate / 1e6:.0f}mhz = {loss:.3f}")
    times = np.arange(0, 12e-9, 2e-12)
    profile = pileup.diffuse_profile(times, 100e-12, 1e-9)
    for share in (0.01, 0.05, 0.2):
        mu = pileup.mean_photons(share)
        shift = pileup.mean_shift(times, profile, mu) * 1e12
        peak = pileup.peak_error(times, profile, mu) * 100
        print(f"model_only_pileup_mean_shift_ps_{share * 100:.0f}pct = {shift:.3f}")
        print(f"model_only_pileup_peak_error_pct_{share * 100:.0f}pct = {peak:.3f}")
    return error


def main():
    try:
        corner = Corner(os.environ)
        progress(f"{corner.name}: block runs for the model's parameters")
        pixel = build_pixel(corner)
        progress(f"{corner.name}: model dead time {pixel.dead_time * 1e9:.4f} ns; running the optical event")
        reference = measure_reference(corner)
        progress(f"{corner.name}: reference dead time {reference['dead_time'] * 1e9:.4f} ns")
        report(pixel, reference)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        progress(f"{corner.name}: {corner.points} time points (budget {BUDGET_POINTS}) and "
                 f"{usage.ru_utime + usage.ru_stime:.1f} s of CPU in ngspice (budget {BUDGET_SECONDS} s)")
    except (BenchError, ParameterError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
