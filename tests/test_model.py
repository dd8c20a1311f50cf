# Array model tests

import importlib.util
import math
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from postrun import write_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from model import afterpulsing, countloss, pileup, skew  # noqa: E402
from model.deadtime import ParameterError, Pixel  # noqa: E402
from model.runlog import format_parameters, pixel_from_figures, read_figures, read_pixel  # noqa: E402

NS = 1e-9
PS = 1e-12


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


BENCH = load_bench()


def values(**changes):
    """Round parameters whose parts are worked out by hand in the tests."""
    base = dict(
        excess_bias=2.5, spad_resistance=1e3, spad_capacitance=80e-15, anode_capacitance=170e-15,
        armed_level=0.1, discriminator_trip=1.35, discriminator_delay=100 * PS,
        latch_delay=600 * PS, hold_capacitance=20e-15, hold_precharge=1.8, hold_trip=0.8,
        copy_current=10e-6, receiver_delay=800 * PS,
        timer_start_delay=200 * PS, timer_capacitance=60e-15, timer_precharge=1.8, timer_trip=1.0,
        timer_current=30e-6, timer_stop_delay=500 * PS,
        busy_delay=200 * PS, recharge_resistance=2e3, release_delay=1900 * PS, relatch_delay=1600 * PS)
    base.update(changes)
    return base


def run_model(*arguments):
    result = subprocess.run([sys.executable, "-m", "model", *arguments], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    print(result.stderr, end="")
    return result


# dead-time parts
def test_trigger_follows_the_anode_time_constant():
    pixel = Pixel(**values())
    # tau = 1 kOhm x 250 fF, and the trip is half of vex above the armed level
    assert pixel.anode_time_constant == pytest.approx(250 * PS)
    assert pixel.trigger == pytest.approx(250 * PS * math.log(2) + 100 * PS, rel=1e-9)


def test_holdoff_ramp_is_charge_over_current():
    pixel = Pixel(**values())
    assert pixel.hold_ramp == pytest.approx(20e-15 * 0.95 * 1.0 / 10e-6, rel=1e-9)
    assert pixel.holdoff == pytest.approx(600 * PS + 1.9 * NS + 800 * PS, rel=1e-9)
    doubled = Pixel(**values(copy_current=20e-6))
    assert doubled.hold_ramp == pytest.approx(pixel.hold_ramp / 2, rel=1e-9)


def test_recharge_is_the_timer_ramp_and_its_logic():
    pixel = Pixel(**values())
    assert pixel.timer_ramp == pytest.approx(60e-15 * 0.95 * 0.8 / 30e-6, rel=1e-9)
    assert pixel.recharge == pytest.approx(200 * PS + 1.52 * NS + 500 * PS, rel=1e-9)


def test_rearm_takes_the_later_of_busy_and_restore():
    # restore = 2 kOhm x 250 fF x ln 10 = 1.151 ns, inside a 2.22 ns RCH
    pixel = Pixel(**values())
    assert pixel.restore == pytest.approx(500 * PS * math.log(10), rel=1e-9)
    assert pixel.rearm == pytest.approx(200 * PS)

    # a slow recharge path outlasts RCH, then busy ends first
    slow = Pixel(**values(recharge_resistance=8e3))
    assert slow.restore - slow.recharge > slow.busy_delay
    assert slow.rearm == pytest.approx(slow.restore - slow.recharge, rel=1e-9)


def test_dead_time_is_the_sum_of_its_parts():
    pixel = Pixel(**values())
    parts = pixel.parts()
    assert list(parts) == ["trigger", "holdoff", "recharge", "rearm"]
    assert pixel.dead_time == pytest.approx(sum(parts.values()), rel=1e-12)
    assert pixel.dead_time == pytest.approx(
        (250 * math.log(2) + 100 + 3300 + 2220 + 200) * PS, rel=1e-9)


def test_count_intervals_split_the_recharge():
    pixel = Pixel(**values())
    assert pixel.blind == pytest.approx(pixel.trigger + pixel.holdoff)
    assert pixel.window == pytest.approx(1.9 * NS)
    assert pixel.restarted_holdoff == pytest.approx(1.6 * NS + 1.9 * NS + 0.8 * NS, rel=1e-9)

    # OUT released after RCH ends leaves the whole RCH a window
    late = Pixel(**values(release_delay=5 * NS))
    assert late.window == pytest.approx(late.recharge)


def test_long_holdoff_adds_to_both_holdoffs():
    pixel = Pixel(**values())
    longer = pixel.at_code(40 * NS)
    assert longer.holdoff - pixel.holdoff == pytest.approx(40 * NS)
    assert longer.restarted_holdoff - pixel.restarted_holdoff == pytest.approx(40 * NS)
    assert longer.dead_time - pixel.dead_time == pytest.approx(40 * NS)
    assert longer.blind - pixel.blind == pytest.approx(40 * NS)
    assert longer.window == pixel.window

    # more blind time loses more photons at any rate
    rates = np.array([1e6, 30e6, 100e6])
    assert np.all(countloss.count_loss(rates, longer) > countloss.count_loss(rates, pixel))
    with pytest.raises(ParameterError, match="long_holdoff"):
        pixel.at_code(-1 * NS)


@pytest.mark.parametrize("name, value", [
    ("copy_current", 0.0), ("copy_current", -1e-6), ("hold_capacitance", float("nan")),
    ("timer_current", float("inf")), ("latch_delay", -1 * PS), ("busy_delay", "200p"),
    ("excess_bias", True), ("hold_trip", 1.9), ("timer_trip", 1.8), ("discriminator_trip", 0.05),
    ("discriminator_trip", 2.7),
])
def test_bad_parameters_fail(name, value):
    with pytest.raises(ParameterError, match=name):
        Pixel(**values(**{name: value}))


def test_missing_parameter_fails():
    parameters = values()
    del parameters["copy_current"]
    with pytest.raises(TypeError):
        Pixel(**parameters)


# count loss
def simulate(rate, blind, window, restart, from_photon, photons=200000, seed=7):
    """Count photons by the pixel's rules, one at a time."""
    arrivals = np.cumsum(np.random.default_rng(seed).exponential(1 / rate, photons))
    counts = 0
    index = 0
    while index < len(arrivals):
        # a counted photon
        counts += 1
        start = arrivals[index] + blind

        # windows until one passes with no photon
        while True:
            index = np.searchsorted(arrivals, start, side="left")
            if index < len(arrivals) and arrivals[index] < start + window:
                start = arrivals[index] + restart if from_photon else start + window + restart
                continue
            break
        index = np.searchsorted(arrivals, start + window, side="left")
    return counts / arrivals[-1]


def test_count_rate_limits():
    rates = np.array([1e6, 3e7, 1e8, 3e8])
    tau = 6 * NS
    assert countloss.count_rate(rates, tau) == pytest.approx(rates / (1 + rates * tau), rel=1e-12)
    assert countloss.count_rate(rates, 0, window=tau, from_photon=True) == pytest.approx(
        rates * np.exp(-rates * tau), rel=1e-12)
    assert countloss.non_paralyzable(rates, tau) == pytest.approx(rates / (1 + rates * tau), rel=1e-12)
    assert countloss.paralyzable(rates, tau) == pytest.approx(rates * np.exp(-rates * tau), rel=1e-12)

    # both laws agree at low rates, to first order in n tau
    assert countloss.count_rate(1e3, tau, window=tau) == pytest.approx(1e3 * (1 - 2e3 * tau), rel=1e-9)


def test_restart_at_the_window_end_has_its_closed_form():
    # with no restart, W = window exp(n window)
    rate, window = 1e8, 2 * NS
    expected = 1 / (1 / rate + window * math.exp(rate * window))
    assert countloss.count_rate(rate, 0, window=window) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("rate", [3e7, 1.2e8])
@pytest.mark.parametrize("from_photon", [False, True])
def test_count_rate_matches_a_photon_by_photon_count(rate, from_photon):
    intervals = dict(blind=4 * NS, window=2 * NS, restart=4.6 * NS)
    counted = simulate(rate, from_photon=from_photon, **intervals)
    assert countloss.count_rate(rate, from_photon=from_photon, **intervals) == pytest.approx(counted, rel=0.01)


def test_pixel_count_rate_uses_the_pixel_intervals():
    pixel = Pixel(**values())
    expected = countloss.count_rate(5e7, pixel.blind, pixel.window, pixel.restarted_holdoff)
    assert countloss.pixel_count_rate(5e7, pixel) == pytest.approx(expected, rel=1e-12)
    assert countloss.count_loss(5e7, pixel) == pytest.approx(1 - expected / 5e7, rel=1e-12)

    # a restart costs more than a plain dead time of blind + window
    plain = countloss.non_paralyzable(5e7, pixel.blind + pixel.window)
    assert countloss.pixel_count_rate(5e7, pixel) < plain


@pytest.mark.parametrize("call", [
    lambda: countloss.count_rate(0, 1 * NS),
    lambda: countloss.count_rate(-1e6, 1 * NS),
    lambda: countloss.count_rate(float("nan"), 1 * NS),
    lambda: countloss.count_rate(1e6, -1 * NS),
    lambda: countloss.count_rate(1e6, 1 * NS, window=float("nan")),
    lambda: countloss.clock_driven(1e6, 0),
    lambda: countloss.event_driven(1e6, 1e-7, pixels=0),
    lambda: countloss.event_driven(1e6, 1e-7, pixels=2.5),
])
def test_bad_count_loss_inputs_fail(call):
    with pytest.raises(ValueError):
        call()


# Burri, Challenges and Solutions to Next-Generation Single-Photon Imagers, section 2.5
READOUT = 6.4e-6      # frame readout time, section 2.5.9
FRAMES = 156250       # one-bit frames per second, section 2.5.9
DEAD = 100e-9         # dead time, Table 2.1


def test_clock_driven_readout_saturates_at_the_frame_rate():
    # Equations 2.5 and 2.7 allow at most one count per readout period.
    assert 1 / READOUT == pytest.approx(FRAMES)
    assert countloss.clock_driven(1e9, READOUT) == pytest.approx(FRAMES, rel=1e-9)
    assert countloss.clock_driven(1e2, READOUT) == pytest.approx(1e2, rel=1e-3)

    # one photon per frame on average reads 1 - 1/e of the frames
    assert countloss.clock_driven(FRAMES, READOUT) == pytest.approx(FRAMES * (1 - math.exp(-1)), rel=1e-12)


def test_event_driven_readout_is_the_non_paralyzable_law():
    # In equation 2.8, N pixels share one line with a dead time per signal.
    rate = 1e7
    assert countloss.event_driven(rate, DEAD) == pytest.approx(rate / 2, rel=1e-12)
    for pixels in (1, 8, 128):
        shared = countloss.event_driven(rate, DEAD, pixels)
        assert shared == pytest.approx(countloss.count_rate(rate, pixels * DEAD), rel=1e-12)

        # the counts missed are the detected rate times the line's blind share
        assert rate * pixels * shared * DEAD == pytest.approx(rate - shared, rel=1e-12)


# pile-up
def uniform(width=2 * NS, points=20001):
    times = np.linspace(0, width, points)
    return times, np.ones_like(times)


@pytest.mark.parametrize("mu", [0.05, 0.5, 2.0])
def test_pileup_of_a_uniform_profile(mu):
    width = 2 * NS
    times, profile = uniform(width)
    recorded_mean = width * (1 / mu - 1 / math.expm1(mu))
    assert pileup.mean_shift(times, profile, mu) == pytest.approx(recorded_mean - width / 2, rel=1e-4)
    assert pileup.peak_error(times, profile, mu) == pytest.approx(mu / -math.expm1(-mu) - 1, rel=1e-4)


def test_pileup_moves_towards_early_times_and_grows_with_rate():
    times = np.arange(0, 12 * NS, 2 * PS)
    profile = pileup.diffuse_profile(times, 100 * PS, 1 * NS)
    shifts = [pileup.mean_shift(times, profile, pileup.mean_photons(share)) for share in (0.01, 0.05, 0.2)]
    assert all(shift < 0 for shift in shifts)
    assert shifts[0] > shifts[1] > shifts[2]

    # half the pulses with a count take ln 2 photons a pulse
    assert pileup.mean_photons(0.5) == pytest.approx(math.log(2))


@pytest.mark.parametrize("call", [
    lambda: pileup.recorded([0, 1, 2], [1, 1], 0.1),
    lambda: pileup.recorded([0, 2, 1], [1, 1, 1], 0.1),
    lambda: pileup.recorded([0, 1, 2], [1, -1, 1], 0.1),
    lambda: pileup.recorded([0, 1, 2], [0, 0, 0], 0.1),
    lambda: pileup.recorded([0, 1, 2], [1, float("nan"), 1], 0.1),
    lambda: pileup.recorded([0, 1, 2], [1, 1, 1], 0),
    lambda: pileup.mean_photons(1.0),
    lambda: pileup.mean_photons(0),
])
def test_bad_pileup_inputs_fail(call):
    with pytest.raises(ValueError):
        call()


# trigger skew
def test_expected_range_of_normal_samples():
    assert skew.expected_range(2) == pytest.approx(2 / math.sqrt(math.pi), rel=1e-4)
    assert skew.expected_range(10) == pytest.approx(3.078, abs=1e-3)
    assert skew.within_die(2.0, 10) == pytest.approx(2 * skew.within_die(1.0, 10), rel=1e-12)


@pytest.mark.parametrize("delays", [{"tt": 200.0, "ss_cold": 370.0, "ff_hot": 160.0},
                                    {"ff_hot": 160.0, "ss_cold": 370.0, "tt": 200.0},
                                    {"ss_cold": 370.0, "tt": 200.0, "ff_hot": 160.0}])
def test_corner_spread_in_any_order(delays):
    assert skew.die_to_die(delays) == (pytest.approx(210.0), "ss_cold", "ff_hot")


@pytest.mark.parametrize("call", [
    lambda: skew.expected_range(1),
    lambda: skew.within_die(-1.0, 10),
    lambda: skew.within_die(float("nan"), 10),
    lambda: skew.die_to_die({"tt": 200.0}),
    lambda: skew.die_to_die({"tt": 200.0, "ss_cold": float("nan")}),
])
def test_bad_skew_inputs_fail(call):
    with pytest.raises(ValueError):
        call()


# run logs
def test_parameters_survive_the_run_log(tmp_path):
    pixel = Pixel(**values())
    log = tmp_path / "command.log"
    log.write_text("model: tt: progress line\n" + "\n".join(format_parameters(pixel)) + "\n")
    again = read_pixel(log)
    for name, value in asdict(pixel).items():
        assert getattr(again, name) == pytest.approx(value, rel=1e-5)


def test_run_log_of_the_bench():
    pixel = read_pixel(CASES / "model_runlog.log")
    assert 5 * NS < pixel.dead_time < 8 * NS
    assert pixel.hold_capacitance == pytest.approx(21.3e-15, rel=0.05)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("copy_current_ua")], "copy_current_ua"),
    (lambda lines: [line.replace("= 10", "= ten") if line.startswith("copy_current_ua") else line
                    for line in lines], "not a number"),
    (lambda lines: lines + ["copy_current_ua = 11"], "given twice"),
    (lambda lines: lines + ["copy_current_ua = nan"], "not finite"),
    (lambda lines: [line.replace("= 10", "= -10") if line.startswith("copy_current_ua") else line
                    for line in lines], "copy_current"),
])
def test_garbled_run_logs_fail(tmp_path, change, message):
    lines = format_parameters(Pixel(**values()))
    log = tmp_path / "command.log"
    log.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(ParameterError, match=message):
        read_pixel(log)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        read_pixel(tmp_path / "absent.log")
    with pytest.raises(ParameterError):
        pixel_from_figures(read_figures([]))


# command line
def test_curve_prints_the_count_rate():
    result = run_model("curve", str(CASES / "model_runlog.log"))
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "photon_rate_hz,count_rate_hz"
    table = np.array([[float(cell) for cell in line.split(",")] for line in lines[1:]])
    assert len(table) > 20
    assert np.all(table[:, 1] <= table[:, 0])
    assert table[0, 1] == pytest.approx(table[0, 0], rel=0.01)
    pixel = read_pixel(CASES / "model_runlog.log")
    assert table[10, 1] == pytest.approx(countloss.pixel_count_rate(table[10, 0], pixel), rel=1e-5)


def test_report_prints_the_tables():
    result = run_model("report", str(CASES / "model_values.csv"))
    assert result.returncode == 0
    assert "corner spread 210.0 ps (ff_hot 160.0 ps to ss_cold 370.0 ps)" in result.stdout
    assert "within-die sigma 2.00 ps" in result.stdout
    assert f"1024,{2.0 * skew.expected_range(1024):.2f}" in result.stdout
    assert "Pile-up" in result.stdout


def test_report_adds_the_pixel_count_loss():
    result = run_model("report", str(CASES / "model_values.csv"), "--runlog", str(CASES / "model_runlog.log"))
    assert result.returncode == 0
    pixel = read_pixel(CASES / "model_runlog.log")
    counted = float(countloss.pixel_count_rate(50e6, pixel))
    assert f"50,{counted / 1e6:.3f},{100 * (1 - counted / 50e6):.2f}" in result.stdout


def test_report_gives_each_hold_off_code():
    result = run_model("report", str(CASES / "model_values_codes.csv"), "--runlog",
                       str(CASES / "model_runlog.log"))
    assert result.returncode == 0
    assert "3,100.00,101.00,102.00,103.00,104.00" in result.stdout

    # the long hold-off adds the difference of the typical dead times
    pixel = read_pixel(CASES / "model_runlog.log")
    coded = pixel.at_code((50.0 - 6.5) * NS)
    losses = 100 * countloss.count_loss(np.array([1e6, 10e6, 30e6, 50e6, 100e6]), coded)
    line = f"2,{coded.dead_time / NS:.2f}," + ",".join(f"{loss:.2f}" for loss in losses)
    assert line in result.stdout.splitlines()

    # afterpulsing at 100 ns with a 10 ns lifetime, scaled to 2.5 V
    expected = 100 * 0.08e-2 * 2.5 / 4.4 * math.exp(-(100 - 8) / 10)
    assert f"3,100.00,{100 * afterpulsing.probability(100 * NS, 5 * NS, 2.5):.3g},{expected:.3g}," in result.stdout


def test_report_rejects_a_code_row_missing_a_corner(tmp_path):
    path = tmp_path / "values.csv"
    text = (CASES / "model_values_codes.csv").read_text()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("holdoff_code2,ff_hot")))
    result = run_model("report", str(path))
    assert result.returncode == 1
    assert "holdoff_code2 lacks ff_hot" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("row,where,value\ndead_time,tt,6.5\n", "trigger_delay lacks tt, ss_cold"),
    ("row,where,value\ndead_time,tt,six\n", "has no number"),
    ("name,value\ndead_time,6.5\n", "columns"),
])
def test_report_rejects_garbled_values(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    result = run_model("report", str(path))
    assert result.returncode == 1
    assert message in result.stderr


def test_commands_fail_on_missing_files(tmp_path):
    assert run_model("curve", str(tmp_path / "absent.log")).returncode == 1
    assert run_model("report", str(tmp_path / "absent.csv")).returncode == 1


# the bench's fixture on an extracted core
def test_initial_conditions_take_the_extracted_names():
    fixture = ".ic v(xcore.xlong.code1)={vdd} v(xcore.xrecharge.held)={vq}\nXcore a b quench_core"
    flat = BENCH.flatten_initial_conditions(fixture, "_")
    assert flat.splitlines()[0] == ".ic v(xcore.xlong_code1)={vdd} v(xcore.xrecharge_held)={vq}"
    assert flat.splitlines()[1] == "Xcore a b quench_core"
    assert BENCH.flatten_initial_conditions(fixture, ".") == fixture


# the bench's reading of ngspice output
def test_bench_reads_measures():
    text = (CASES / "model_rest.log").read_text()
    BENCH.check_log(text, "rest")
    measures = BENCH.read_measures(text)
    assert measures == {"armed": pytest.approx(0.1042163), "hold_precharge": pytest.approx(1.799987),
                        "timer_precharge": pytest.approx(1.799987)}


def test_bench_rejects_an_aborted_run():
    with pytest.raises(BENCH.BenchError, match="Timestep too small"):
        BENCH.check_log((CASES / "model_aborted.log").read_text(), "holdoff_fast")


def test_crossing_finds_each_edge():
    time = np.linspace(0, 10, 1001)
    wave = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert BENCH.crossing(time, wave, 0.5, True) == pytest.approx(2.0, abs=0.01)
    assert BENCH.crossing(time, wave, 0.5, False) == pytest.approx(6.0, abs=0.01)
    twice = np.where(((time > 2) & (time < 3)) | ((time > 7) & (time < 8)), 1.0, 0.0)
    assert BENCH.crossing(time, twice, 0.5, True, after=4) == pytest.approx(7.0, abs=0.01)
    assert BENCH.crossing(time, twice, 0.5, False, last=True) == pytest.approx(8.0, abs=0.01)
    with pytest.raises(BENCH.BenchError, match="no fall"):
        BENCH.crossing(time, np.clip(time - 5, 0, 1), 0.5, False)
    with pytest.raises(BENCH.BenchError):
        BENCH.crossing(time, wave[:-1], 0.5, True)


def test_mean_current_is_the_harmonic_mean():
    levels = np.linspace(0.5, 2.0, 301)
    assert BENCH.mean_current(levels, np.full_like(levels, 3e-6), 0.6, 1.8) == pytest.approx(3e-6)
    # I = V / R moves a capacitor from 1 V to 2 V in R C ln 2
    assert BENCH.mean_current(levels, levels / 1e3, 1.0, 2.0) == pytest.approx(1.0 / 1e3 / math.log(2), rel=1e-4)
    with pytest.raises(BENCH.BenchError, match="current falls"):
        BENCH.mean_current(levels, levels - 1.0, 0.6, 1.8)



class FakeCorner:
    name = "tt"
    vex = 2.5
    vdd = 1.8
    half = 0.9

    def __init__(self, folder):
        self.folder = folder

    def net(self, block, name):
        return f"xcore.x{block}_{name}"

    def deck(self, *arguments, **options):
        return ""

    def run(self, name, text):
        return ""

    def plots(self, name, vector):
        return BENCH.Vectors(BENCH.rawfile.read(str(self.folder / f"{name}.raw"), vector=vector))


def write_event(folder, restored, busy, rch="v(xcore.xrecharge_rch)"):
    """An optical event with its edges at known times, in ns after t = 0."""
    time = np.arange(0, 30, 0.01) * NS

    def pulse(start, stop, low=0.1, high=1.8):
        return np.interp(time, np.array([0, start, start + 0.02, stop, stop + 0.02, 40]) * NS,
                         [low, low, high, high, low, low])

    anode = np.interp(time, np.array([0, 10, 10.2, 14, restored, 40]) * NS, [0.1, 0.1, 2.6, 2.6, 0.3, 0.1])
    write_raw(folder / "reference.raw", {
        "time": time, "v(out)": pulse(10.19, 15.8), "v(anode)": anode, "v(busy)": pulse(10.3, busy),
        "v(xspad.state)": pulse(9.99, 10.5, low=0, high=1), rch: pulse(13.99, 16.39)})


# BUSY crosses half supply 10.6 ps into its fall; the anode crosses 0.35 V 2.9348 ns into its own
@pytest.mark.parametrize("restored, busy, dead", [(15.0, 16.6, 6.6106), (17.0, 16.6, 6.9348)])
def test_reference_event_parts(tmp_path, restored, busy, dead):
    write_event(tmp_path, restored, busy)
    parts = BENCH.measure_reference(FakeCorner(tmp_path))
    assert parts["trigger"] == pytest.approx(0.2 * NS, abs=2 * PS)
    assert parts["holdoff"] == pytest.approx(3.8 * NS, abs=2 * PS)
    assert parts["recharge"] == pytest.approx(2.4 * NS, abs=2 * PS)
    assert parts["dead_time"] == pytest.approx(dead * NS, abs=5 * PS)
    assert parts["dead_time"] == pytest.approx(
        parts["trigger"] + parts["holdoff"] + parts["recharge"] + parts["rearm"], rel=1e-9)


def test_reference_without_rch_fails(tmp_path):
    write_event(tmp_path, 15.0, 16.6, rch="v(xcore.xrecharge_other)")
    with pytest.raises(BENCH.BenchError, match="no vector v\\(xcore.xrecharge_rch\\)"):
        BENCH.measure_reference(FakeCorner(tmp_path))


def test_reference_with_a_swapped_busy_edge_fails(tmp_path):
    # BUSY that never falls after the onset leaves the dead time unmeasured
    write_event(tmp_path, 15.0, 35.0)
    with pytest.raises(BENCH.BenchError, match="no fall"):
        BENCH.measure_reference(FakeCorner(tmp_path))


def test_bench_exits_with_an_error_without_signoff(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, env={"PATH": "/usr/bin:/bin", "OPENBLAS_NUM_THREADS": "1"})
    assert result.returncode == 1
    assert "dead_time_error_pct" not in result.stdout
    assert "environment lacks" in result.stderr


def test_bench_needs_its_environment(tmp_path):
    with pytest.raises(BENCH.BenchError, match="SIGNOFF_HEADER"):
        BENCH.Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"})


# afterpulsing estimate
def test_afterpulsing_at_the_published_point():
    assert afterpulsing.probability(8 * NS, 10 * NS, 4.4) == pytest.approx(0.08e-2)


def test_afterpulsing_decays_with_the_dead_time_and_follows_the_bias():
    # one lifetime longer gives 1/e, half the bias half the probability
    longer = afterpulsing.probability(18 * NS, 10 * NS, 4.4)
    assert longer == pytest.approx(0.08e-2 / math.e)
    assert afterpulsing.probability(8 * NS, 10 * NS, 2.2) == pytest.approx(0.04e-2)

    # in either order of dead time the shorter one afterpulses more
    short, long = afterpulsing.probability(np.array([20 * NS, 100 * NS]), 5 * NS, 2.5)
    assert short > long
    long, short = afterpulsing.probability(np.array([100 * NS, 20 * NS]), 5 * NS, 2.5)
    assert short > long


def test_afterpulses_add_a_geometric_series():
    assert afterpulsing.count_excess(0.5) == pytest.approx(1.0)
    assert afterpulsing.count_excess(0.0) == 0.0


@pytest.mark.parametrize("call", [
    lambda: afterpulsing.probability(0.0, 10 * NS, 2.5),
    lambda: afterpulsing.probability(20 * NS, -1.0, 2.5),
    lambda: afterpulsing.probability(20 * NS, 10 * NS, float("nan")),
    lambda: afterpulsing.probability(20 * NS, 10 * NS, 2.5, reference_probability=1.5),
    lambda: afterpulsing.count_excess(1.0),
    lambda: afterpulsing.count_excess(-0.1),
])
def test_bad_afterpulsing_inputs_fail(call):
    with pytest.raises(ValueError):
        call()


# node names of the decks
EXTRACTION = """\
.subckt quench_core ANODE OUT BUSY HO1 HO0 VBN VBQ VBP VQ VDD VSS
X1 hxb xrecharge_hx VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 hxb xrecharge_hx VQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 xrecharge_hxc hxb VQ VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X4 xrecharge_kramp xrecharge_hxc VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X5 xrecharge_hold xrecharge_held VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X6 OUT xdiscriminator_detn VQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 ANODE VSS 0.1f
C2 BUSY det 0.1f
C3 xrecharge_rch xrecharge_kx 0.1f
.ends quench_core
.subckt bias_mirror IBIAS VBN VBQ VBP VQ VDD VSS
R1 IBIAS VBN 1k
.ends bias_mirror
.subckt test_injector ANODE FIRE BUSY VQ VDD VSS
C1 ANODE plate 150f
.ends test_injector
"""

SCHEMATIC = ["cascode_quench", "recharge", "long_holdoff", "discriminator", "quench_core", "bias_mirror",
             "test_injector"]


def bench_corner(folder, netlist):
    (folder / "header.spice").write_text("* models\n")
    (folder / "cells.spice").write_text(netlist)
    return BENCH.Corner({
        "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_VEX": "2.5",
        "SIGNOFF_VBD": "20", "SIGNOFF_CORNER": "tt"})


def test_bench_names_the_nets_of_an_extraction(tmp_path):
    corner = bench_corner(tmp_path, EXTRACTION)
    assert corner.separator == "_"
    assert corner.net("recharge", "kramp") == "xcore.xrecharge_kramp"
    body = "vforce_hxb xcore.hxb 0 0.1\nvforce_kramp xcore.xrecharge_kramp 0 1.8"
    deck = corner.deck("Forced KRAMP", body, "save v(xcore.xrecharge_kx) v(out)\ntran 20p 1n")
    assert "vforce_hxb xcore.hxb 0 0.1" in deck


@pytest.mark.parametrize("body, control, absent", [
    # HXB is a port of the recharge block, so an extraction has no net of that name inside it
    ("vforce_hxb xcore.xrecharge_hxb 0 0.1", "tran 20p 1n", "xcore.xrecharge_hxb"),
    ("Vphoton photon 0 0", "save v(xcore.xrecharge_hlod)\ntran 20p 1n", "xcore.xrecharge_hlod"),
    ("vforce_rch xcore.xrecharge.rch 0 0.1", "tran 20p 1n", "xcore.xrecharge.rch"),
    ("Vphoton photon 0 0", "tran 20p 1n\nmeas tran x find v(xcore.xrecharge.kramp) at=1n", "xcore.xrecharge.kramp"),
])
def test_bench_refuses_a_name_missing_from_an_extraction(tmp_path, body, control, absent):
    corner = bench_corner(tmp_path, EXTRACTION)
    with pytest.raises(BENCH.BenchError, match=f"no node {re.escape(absent)} in the netlist"):
        corner.deck("Planted name", body, control)


def test_bench_names_the_nets_of_the_schematic(tmp_path):
    netlist = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in SCHEMATIC)
    corner = bench_corner(tmp_path, netlist)
    assert corner.separator == "."
    forced = [corner.net("recharge", name) for name in ("held", "hold", "kramp", "rch")]
    forced += [corner.net("discriminator", "detn"), "xcore.hxb", "anode"]
    read = [corner.net("recharge", name) for name in ("hx", "kx")] + ["xcore.det", "out", "busy", "xspad.state"]
    body = "\n".join(f"vforce{index} {node} 0 0.1" for index, node in enumerate(forced))
    corner.deck("Every bench name", body, "save " + " ".join(f"v({node})" for node in read))

    # The schematic keeps the block's level, and HXB is still the core's net
    with pytest.raises(BENCH.BenchError, match="no node xcore.xrecharge.hxb"):
        corner.deck("Port inside its block", "vforce_hxb xcore.xrecharge.hxb 0 0.1", "tran 20p 1n")


def test_bench_without_the_spad_has_no_photon_node(tmp_path):
    corner = bench_corner(tmp_path, EXTRACTION)
    corner.deck("With the SPAD", "Vphoton photon 0 0", "tran 20p 1n")
    with pytest.raises(BENCH.BenchError, match="no node photon"):
        corner.deck("Without the SPAD", "Vphoton photon 0 0", "tran 20p 1n", spad=False)


def test_bench_fails_on_a_missing_vector_warning():
    with pytest.raises(BENCH.BenchError, match="is not available"):
        BENCH.check_log("Warning from checkvalid: vector xcore.hxb is not available or has zero length.", "timer")


def test_time_points_add_up_over_the_analyses():
    text = "No. of Data Rows : 220\nmeas = 1\n No. of Data Rows : 1013\n"
    assert BENCH.time_points(text) == 1233
    assert BENCH.time_points("Note: no analysis\n") == 0
    with pytest.raises(BENCH.BenchError, match="garbled data row count"):
        BENCH.time_points("No. of Data Rows : 2.2e3\n")
