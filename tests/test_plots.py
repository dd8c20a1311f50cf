# Datasheet plot input tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"
VALUES = CASES / "values.csv"
CODES = CASES / "values_codes.csv"
EVENT = CASES / "event.raw"
LIMITS = ROOT / "signoff" / "pixel.limits.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def rewrite(tmp_path, source, old, new, name="case"):
    text = source.read_text()
    assert old in text
    path = tmp_path / f"{name}{source.suffix}"
    path.write_text(text.replace(old, new, 1))
    return path


# Sign-off figures

def test_values_known():
    print("plots: reading the values case")
    values = plots.read_values(VALUES)
    assert values[("dead_time", "ss_cold")] == (9.25, "ns")
    assert values[("trigger_delay", "ff_hot")] == (165.0, "ps")
    assert values[("dead_time_mismatch", "tt, sigma/mean of 30 samples")] == (0.0088, "")
    assert len(values) == 11


def test_corner_figures_in_corner_order():
    values = plots.read_values(VALUES)
    figures, unit = plots.corner_figures(values, "dead_time", CORNERS)
    assert figures == [6.5, 9.25, 8.75, 5.25, 5.5]
    assert unit == "ns"
    figures, unit = plots.corner_figures(values, "trigger_delay", list(reversed(CORNERS)))
    assert figures == [165.0, 160.0, 275.0, 350.0, 200.0]
    assert unit == "ps"


def test_corner_missing(tmp_path):
    path = rewrite(tmp_path, VALUES, "dead_time,ff_hot,5.5,ns,schematic\n", "")
    values = plots.read_values(path)
    with pytest.raises(plots.PlotError, match="no dead_time figure at ff_hot"):
        plots.corner_figures(values, "dead_time", CORNERS)


def test_corner_unit_differs(tmp_path):
    path = rewrite(tmp_path, VALUES, "dead_time,ss_hot,8.75,ns", "dead_time,ss_hot,8750,ps")
    values = plots.read_values(path)
    with pytest.raises(plots.PlotError, match="more than one unit"):
        plots.corner_figures(values, "dead_time", CORNERS)


def test_worst_in_both_orders():
    assert plots.worst(["ss_cold", "ff_hot"], [9.0, 5.0]) == ("ss_cold", 9.0)
    assert plots.worst(["ss_cold", "ff_hot"], [5.0, 9.0]) == ("ff_hot", 9.0)
    assert plots.worst(["a", "b", "c"], [-3.0, -1.0, -2.0]) == ("b", -1.0)


def test_worst_unpaired():
    with pytest.raises(plots.PlotError, match="do not pair up"):
        plots.worst(["tt", "ss_cold"], [1.0])
    with pytest.raises(plots.PlotError, match="do not pair up"):
        plots.worst([], [])


def test_values_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_values(tmp_path / "values.csv")


def test_values_empty_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(plots.PlotError, match="file is empty"):
        plots.read_values(path)


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "header is"),
    ("dead_time,ss_hot,8.75,ns,schematic", "dead_time,ss_hot,8.75,ns", "4 fields, expected 5"),
    ("dead_time,ss_hot,8.75,ns", "dead_time,ss_hot,8.7.5,ns", "'8.7.5' is not a number"),
    ("dead_time,ss_hot,8.75,ns", "dead_time,ss_hot,,ns", "'' is not a number"),
    ("dead_time,ss_hot,8.75,ns", "dead_time,ss_hot,nan,ns", "is not finite"),
    ("dead_time,ss_hot,8.75,ns", "dead_time,,8.75,ns", "row or place is empty"),
    ("dead_time,ss_hot,8.75,ns", "dead_time,ss_cold,8.75,ns", "dead_time at ss_cold is given twice"),
])
def test_values_garbled(tmp_path, old, new, message):
    path = rewrite(tmp_path, VALUES, old, new)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_values(path)


def test_limits_known():
    corners, limits = plots.read_limits(LIMITS, ["dead_time", "trigger_delay"])
    assert corners == CORNERS
    assert limits == {"dead_time": (10.0, "ns"), "trigger_delay": (400.0, "ps")}


def test_limits_missing_row():
    with pytest.raises(plots.PlotError, match="no row 'dead_tme'"):
        plots.read_limits(LIMITS, ["dead_tme"])


def test_limits_without_upper_limit():
    with pytest.raises(plots.PlotError, match="'selftest_pass' has no upper limit"):
        plots.read_limits(LIMITS, ["selftest_pass"])


def test_limits_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_limits(tmp_path / "pixel.limits.toml", ["dead_time"])


def test_limits_garbled(tmp_path):
    path = rewrite(tmp_path, LIMITS, 'name = "dead_time"', 'name = "dead_time', name="limits")
    with pytest.raises(plots.PlotError, match="not TOML"):
        plots.read_limits(path, ["dead_time"])


def test_limits_without_corners(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "dead_time"\nmax = 10\n')
    with pytest.raises(plots.PlotError, match="no named corners"):
        plots.read_limits(path, ["dead_time"])


# Event waveforms

def test_first_rise_known():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert plots.first_rise(time, np.array([0.0, 0.0, 1.0, 1.0]), 0.5) == pytest.approx(1.5)
    assert plots.first_rise(time, np.array([0.0, 0.2, 0.6, 1.0]), 0.5) == pytest.approx(1.75)


def test_first_rise_skips_a_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([1.0, 0.0, 0.0, 1.0, 1.0])
    assert plots.first_rise(time, signal, 0.5) == pytest.approx(2.5)


def test_first_rise_never():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(plots.PlotError, match="never rises"):
        plots.first_rise(time, np.array([1.0, 0.0, 0.0]), 0.5)


def test_event_traces_known():
    print("plots: reading the event case")
    vectors = plots.rawfile.read(EVENT, vector="time")
    time, traces = plots.event_traces(vectors)
    np.testing.assert_allclose(time, [-2.5, -1.5, -0.5, 0.5, 1.5, 2.5], atol=1e-12)
    assert list(traces) == ["ANODE", "OUT", "BUSY", "RCH"]
    np.testing.assert_array_equal(traces["ANODE"], [0.1, 0.1, 0.1, 2.6, 2.5, 0.1])
    np.testing.assert_array_equal(traces["OUT"], [0.1, 0.1, 0.1, 1.8, 1.2, 0.1])
    np.testing.assert_array_equal(traces["BUSY"], [0.1, 0.1, 0.1, 1.7, 1.7, 0.1])
    np.testing.assert_array_equal(traces["RCH"], [0.1, 0.1, 0.1, 0.1, 1.6, 0.1])


def test_event_traces_schematic_names():
    vectors = dict(plots.rawfile.read(EVENT, vector="time"))
    vectors["v(xcore.xrecharge.rch)"] = vectors.pop("v(xcore.xrecharge_rch)")
    _, traces = plots.event_traces(vectors)
    np.testing.assert_array_equal(traces["RCH"], [0.1, 0.1, 0.1, 0.1, 1.6, 0.1])


@pytest.mark.parametrize("name", ["time", "v(xspad.state)", "v(busy)", "v(xcore.xrecharge_rch)"])
def test_event_traces_missing(name):
    vectors = dict(plots.rawfile.read(EVENT, vector="time"))
    del vectors[name]
    with pytest.raises(plots.PlotError, match="holds no"):
        plots.event_traces(vectors)


# Command line

def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), *arguments],
                          capture_output=True, text=True, timeout=60)


def test_command_missing_values(tmp_path):
    print("plots: running the corner plot without values")
    result = run("corners", str(tmp_path / "values.csv"), str(LIMITS), str(tmp_path / "corners.png"))
    assert result.returncode == 1
    assert "plots: error:" in result.stderr and "cannot read" in result.stderr
    assert not (tmp_path / "corners.png").exists()


def test_command_garbled_raw(tmp_path):
    print("plots: running the event plot on a truncated raw file")
    path = tmp_path / "event.raw"
    path.write_text(EVENT.read_text().rsplit(" 5\t", 1)[0])
    result = run("event", str(path), str(tmp_path / "event.png"))
    assert result.returncode == 1
    assert "truncated" in result.stderr
    assert not (tmp_path / "event.png").exists()


# Count-loss points

POINTS = CASES / "count_loss_points.csv"


def test_points_known():
    print("plots: reading the count-loss case")
    points = plots.read_points(POINTS)
    assert points == [(3.0e7, 2.5e7, 250), (1.2e8, 6.0e7, 160)]


def test_points_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_points(tmp_path / "absent.csv")


def test_points_garbled(tmp_path):
    path = rewrite(tmp_path, POINTS, "6.0e+07,300", "6.0e+07;300")
    with pytest.raises(plots.PlotError, match="fields"):
        plots.read_points(path)


def test_points_not_numeric(tmp_path):
    path = rewrite(tmp_path, POINTS, "2.5e+07", "fast")
    with pytest.raises(plots.PlotError, match="not numeric"):
        plots.read_points(path)


def test_points_swapped_columns(tmp_path):
    path = rewrite(tmp_path, POINTS, "photon_rate_hz,count_rate_hz", "count_rate_hz,photon_rate_hz")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_points(path)


def test_points_more_counts_than_photons(tmp_path):
    path = rewrite(tmp_path, POINTS, "300,250", "300,350")
    with pytest.raises(plots.PlotError, match="out of range"):
        plots.read_points(path)


def test_points_empty(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("# nothing\n" + ",".join(plots.POINTS_HEADER) + "\n")
    with pytest.raises(plots.PlotError, match="no points"):
        plots.read_points(path)


# Long hold-off codes for the count-rate curves

def test_long_holdoffs_known():
    extra = plots.long_holdoffs(CODES)
    assert extra == pytest.approx({1: 14e-9, 2: 44e-9, 3: 94e-9})


def test_long_holdoffs_missing_code(tmp_path):
    path = rewrite(tmp_path, CODES, "holdoff_code2,tt", "holdoff_code9,tt")
    with pytest.raises(plots.PlotError, match="no holdoff_code2 figure at tt"):
        plots.long_holdoffs(path)


def test_long_holdoffs_shorter_than_code_zero(tmp_path):
    path = rewrite(tmp_path, CODES, "holdoff_code1,tt,20.5", "holdoff_code1,tt,5.5")
    with pytest.raises(plots.PlotError, match="not longer"):
        plots.long_holdoffs(path)
