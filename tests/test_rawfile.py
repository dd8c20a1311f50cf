# ngspice raw reader tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import rawfile  # noqa: E402

PLOTS = Path(__file__).resolve().parent / "cases" / "rawfile" / "plots.raw"


def rewrite(tmp_path, old, new, count=1):
    text = PLOTS.read_text()
    assert old in text
    path = tmp_path / "case.raw"
    path.write_text(text.replace(old, new, count))
    return path


# Known values

def test_reads_every_plot():
    plots = rawfile.read_plots(PLOTS)
    assert [plot.name for plot in plots] == ["Transient Analysis", "Operating Point", "AC Analysis"]
    assert [plot.points for plot in plots] == [4, 1, 2]
    assert list(plots[0].vectors) == ["time", "v(in)", "v(out)", "i(v1)"]


def test_transient_values():
    vectors = rawfile.read(PLOTS, plotname="transient analysis")
    np.testing.assert_array_equal(vectors["time"], [0.0, 1e-9, 2e-9, 3e-9])
    np.testing.assert_array_equal(vectors["v(in)"], [0.0, 0.5, 1.0, 1.5])
    np.testing.assert_array_equal(vectors["v(out)"], [1.8, 1.2, 0.6, -0.25])
    np.testing.assert_array_equal(vectors["i(v1)"], [0.0, -1e-6, -2e-6, 3e-6])


def test_last_plot_by_default():
    vectors = rawfile.read(PLOTS)
    assert list(vectors) == ["frequency", "v(out)"]
    np.testing.assert_array_equal(vectors["v(out)"], [1.0, 0.5 - 0.25j])


def test_pick_by_plotname_and_vector():
    assert rawfile.read(PLOTS, plotname="Operating Point")["v(out)"][0] == 0.45
    assert rawfile.read(PLOTS, vector="time")["v(out)"][-1] == -0.25
    assert rawfile.read(PLOTS, vector="v(in)")["v(in)"][0] == 0.9


def test_unknown_plotname():
    with pytest.raises(rawfile.RawFileError, match="no plot named 'Noise Spectral Density'"):
        rawfile.read(PLOTS, plotname="Noise Spectral Density")


def test_command_line_summary():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "rawfile.py"), str(PLOTS)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == "Transient Analysis: 4 points, time v(in) v(out) i(v1)"


# Real ngspice output

RC_DECK = """* RC step for the raw reader
V1 in 0 pulse(0 1 1n 1n 1n 5n 20n) ac 1
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set filetype=ascii
tran 0.1n 10n
write rc.raw
let vmax = vecmax(v(out))
let tmax = vecmax(time)
let count = length(time)
set numdgt=10
print vmax tmax count > reference.txt
set appendwrite
op
write rc.raw
.endc
.end
"""


def test_ngspice_raw(tmp_path):
    (tmp_path / "rc.spice").write_text(RC_DECK)
    print("rawfile: running ngspice on an RC step")
    run = subprocess.run(["ngspice", "-b", "rc.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    reference = {}
    for line in (tmp_path / "reference.txt").read_text().splitlines():
        name, value = line.split("=")
        reference[name.strip()] = float(value)

    plots = rawfile.read_plots(tmp_path / "rc.raw")
    assert [plot.name for plot in plots] == ["Transient Analysis", "Operating Point"]
    transient = plots[0].vectors
    assert len(transient["time"]) == reference["count"]
    assert transient["time"][-1] == pytest.approx(reference["tmax"], rel=1e-9)
    assert transient["v(out)"].max() == pytest.approx(reference["vmax"], rel=1e-9)
    assert plots[1].vectors["v(out)"][0] == pytest.approx(0.0, abs=1e-12)


# Missing and garbled files

def test_missing_file(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    (tmp_path / "empty.raw").write_text("\n")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(tmp_path / "empty.raw")


def test_truncated_file(tmp_path):
    lines = PLOTS.read_text().splitlines()
    end = lines.index("Title: * raw reader case", 1) - 4
    (tmp_path / "cut.raw").write_text("\n".join(lines[:end]) + "\n")
    with pytest.raises(rawfile.RawFileError, match="truncated, 3 of 4 points complete"):
        rawfile.read(tmp_path / "cut.raw")


def test_truncated_header(tmp_path):
    lines = PLOTS.read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(lines[:8]) + "\n")
    with pytest.raises(rawfile.RawFileError, match="variable list ends after 2 of 4"):
        rawfile.read(tmp_path / "cut.raw")


def test_garbled_value(tmp_path):
    path = rewrite(tmp_path, "\t6.000000000000000e-01", "\t6.0000000000000x0e-01")
    with pytest.raises(rawfile.RawFileError, match="not a number"):
        rawfile.read(path)


def test_garbled_complex_value(tmp_path):
    path = rewrite(tmp_path, "\t5.000000000000000e-01,-2.500000000000000e-01", "\t5.000000000000000e-01")
    with pytest.raises(rawfile.RawFileError, match="not 're,im'"):
        rawfile.read(path)


def test_wrong_point_index(tmp_path):
    path = rewrite(tmp_path, " 2\t2.000000000000000e-09", " 3\t2.000000000000000e-09")
    with pytest.raises(rawfile.RawFileError, match="point 2 is labelled '3'"):
        rawfile.read(path)


def test_extra_values(tmp_path):
    path = rewrite(tmp_path, "No. Points: 4", "No. Points: 3")
    with pytest.raises(rawfile.RawFileError, match="more values"):
        rawfile.read(path)


def test_missing_point_count(tmp_path):
    path = rewrite(tmp_path, "No. Points: 4\n", "")
    with pytest.raises(rawfile.RawFileError, match="no 'no. points' header"):
        rawfile.read(path)


def test_not_a_header(tmp_path):
    (tmp_path / "log.raw").write_text("Circuit: * RC step\nDoing analysis at TEMP = 27\n")
    with pytest.raises(rawfile.RawFileError, match="expected a header line"):
        rawfile.read(tmp_path / "log.raw")


def test_binary_file(tmp_path):
    path = rewrite(tmp_path, "Values:", "Binary:")
    with pytest.raises(rawfile.RawFileError, match="binary raw file"):
        rawfile.read(path)


def test_not_finite(tmp_path):
    path = rewrite(tmp_path, "\t6.000000000000000e-01", "\tnan")
    with pytest.raises(rawfile.RawFileError, match="NaN"):
        rawfile.read(path)
