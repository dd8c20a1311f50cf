# Photon train count tests

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import postrun
from postrun import write_raw

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "train.py"
THREE = Path(__file__).resolve().parent / "cases" / "train_three"
NS = 1e-9


def run_post(folder, *options):
    return postrun.run_post(SCRIPT, folder, *options)


def figures(result):
    values = postrun.figures(result, float)
    return {name: int(values[name]) for name in ("count_errors", "edges_total") if name in values}


def timing(result):
    values = postrun.figures(result, float)
    return {name: values[name] for name in ("edge_delay_max_ps", "edge_late_ps") if name in values}


def assert_fails(result, message):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert message in result.stderr



def write_run(folder, photons, out, supply=1.8, end=60 * NS, step=0.05 * NS):
    """Write a train run. out and supply are PWL corner lists [(time, volts)] or constants."""
    time = np.arange(0.0, end + step / 2, step)

    def waveform(corners):
        if isinstance(corners, (int, float)):
            return np.full_like(time, float(corners))
        return np.interp(time, [point[0] for point in corners], [point[1] for point in corners])

    write_raw(folder / "train.raw", {"time": time, "v(out)": waveform(out), "v(vdd)": waveform(supply)})
    schedule = ["# photon schedule"] + [f"photon {when:.6e} {expected}" for when, expected in photons]
    (folder / "train.schedule").write_text("\n".join(schedule) + "\n")
    return folder


def pulses(starts, high=1.8, width=3 * NS, edge=0.2 * NS):
    corners = [(0.0, 0.0)]
    for start in starts:
        corners += [(start, 0.0), (start + edge, high), (start + edge + width, high), (start + 2 * edge + width, 0.0)]
    return corners + [(1.0, 0.0)]


# Known answers

def test_three_photon_case():
    result = run_post(THREE)
    assert result.returncode == 0
    assert figures(result) == {"count_errors": 0, "edges_total": 2}
    info = result.stdout.splitlines()
    assert "train: photon at 30.000 ns expected 1 seen 1, edge after 500 ps" in info
    assert "train: photon at 50.000 ns expected 0 seen 0" in info


def test_named_run_is_read(tmp_path):
    write_run(tmp_path, [(10 * NS, 1), (30 * NS, 1)], pulses([11 * NS]))
    (tmp_path / "train.raw").rename(tmp_path / "sustained.raw")
    (tmp_path / "train.schedule").rename(tmp_path / "sustained.schedule")
    assert figures(run_post(tmp_path, "--name", "sustained")) == {"count_errors": 1, "edges_total": 1}


def test_named_run_without_its_files_fails(tmp_path):
    write_run(tmp_path, [(10 * NS, 1)], pulses([11 * NS]))
    assert_fails(run_post(tmp_path, "--name", "sustained"), "sustained.schedule")


def test_missed_count(tmp_path):
    write_run(tmp_path, [(10 * NS, 1), (30 * NS, 1)], pulses([11 * NS]))
    assert figures(run_post(tmp_path)) == {"count_errors": 1, "edges_total": 1}


def test_extra_count_in_dead_window(tmp_path):
    write_run(tmp_path, [(10 * NS, 1), (30 * NS, 0)], pulses([11 * NS, 31 * NS]))
    assert figures(run_post(tmp_path)) == {"count_errors": 1, "edges_total": 2}


def test_double_count_in_one_window(tmp_path):
    write_run(tmp_path, [(10 * NS, 1), (30 * NS, 1)], pulses([11 * NS, 16 * NS, 31 * NS]))
    assert figures(run_post(tmp_path)) == {"count_errors": 1, "edges_total": 3}


def test_edge_before_first_photon(tmp_path):
    write_run(tmp_path, [(10 * NS, 1)], pulses([4 * NS, 11 * NS]))
    result = run_post(tmp_path)
    assert figures(result) == {"count_errors": 1, "edges_total": 2}
    assert "train: before first photon expected 0 seen 1  error" in result.stdout.splitlines()


def test_falling_edge_is_not_counted(tmp_path):
    # Fall after the first photon and rise after the second, so only the rise lands in the second window.
    out = [(0.0, 1.8), (11 * NS, 1.8), (11.2 * NS, 0.0), (15 * NS, 0.0), (15.2 * NS, 1.8), (1.0, 1.8)]
    write_run(tmp_path, [(10 * NS, 1), (13 * NS, 0)], out)
    result = run_post(tmp_path)
    assert figures(result) == {"count_errors": 2, "edges_total": 1}
    assert "train: photon at 13.000 ns expected 0 seen 1  error" in result.stdout.splitlines()


def test_ringing_inside_hysteresis_counts_once(tmp_path):
    out = [(0.0, 0.0), (11 * NS, 0.0), (11.2 * NS, 1.5), (11.5 * NS, 0.9), (11.8 * NS, 1.6), (14 * NS, 1.6), (14.2 * NS, 0.0), (1.0, 0.0)]
    write_run(tmp_path, [(10 * NS, 1)], out)
    assert figures(run_post(tmp_path)) == {"count_errors": 0, "edges_total": 1}


def test_dip_below_low_threshold_counts_twice(tmp_path):
    out = [(0.0, 0.0), (11 * NS, 0.0), (11.2 * NS, 1.5), (11.5 * NS, 0.5), (11.8 * NS, 1.6), (14 * NS, 1.6), (14.2 * NS, 0.0), (1.0, 0.0)]
    write_run(tmp_path, [(10 * NS, 1)], out)
    assert figures(run_post(tmp_path)) == {"count_errors": 1, "edges_total": 2}


@pytest.mark.parametrize("supply, dip, edges", [
    (1.62, 0.68, 1),
    (1.62, 0.62, 2),
    (1.98, 0.81, 1),
    (1.98, 0.75, 2),
])
def test_low_threshold_follows_supply(tmp_path, supply, dip, edges):
    out = [(0.0, 0.0), (11 * NS, 0.0), (11.2 * NS, supply), (11.5 * NS, dip), (11.8 * NS, supply), (14 * NS, supply), (14.2 * NS, 0.0), (1.0, 0.0)]
    write_run(tmp_path, [(10 * NS, 1)], out, supply=supply)
    assert figures(run_post(tmp_path)) == {"count_errors": edges - 1, "edges_total": edges}


def test_edge_timed_at_mid_supply(tmp_path):
    # Ramp from 19 ns to 21 ns, so OUT passes 40 %, 50 % and 60 % of the supply at 19.8, 20.0 and 20.2 ns.
    out = [(0.0, 0.0), (19 * NS, 0.0), (21 * NS, 1.8), (25 * NS, 1.8), (25.2 * NS, 0.0), (1.0, 0.0)]
    write_run(tmp_path, [(10 * NS, 0), (19.9 * NS, 1), (20.1 * NS, 0)], out)
    assert figures(run_post(tmp_path)) == {"count_errors": 0, "edges_total": 1}


@pytest.mark.parametrize("supply, high, edges", [
    (1.62, 0.90, 0),
    (1.62, 1.00, 1),
    (1.98, 1.10, 0),
    (1.98, 1.25, 1),
])
def test_thresholds_follow_supply(tmp_path, supply, high, edges):
    write_run(tmp_path, [(10 * NS, 1)], pulses([11 * NS], high=high), supply=supply)
    assert figures(run_post(tmp_path)) == {"count_errors": 1 - edges, "edges_total": edges}


def test_supply_ramp_gives_no_edges(tmp_path):
    # Toggle OUT between 0 V and 70 % of the supply while the supply is still under half its peak
    ramp = [(0.0, 0.0), (5 * NS, 1.8), (1.0, 1.8)]
    toggles = []
    for step in range(10):
        when = step * 0.25 * NS
        toggles.append((when, 0.7 * 1.8 * when / (5 * NS) if step % 2 else 0.0))
    out = toggles + pulses([11 * NS])[1:]
    write_run(tmp_path, [(10 * NS, 1)], out, supply=ramp)
    assert figures(run_post(tmp_path)) == {"count_errors": 0, "edges_total": 1}


def test_ngspice_echo_schedule(tmp_path):
    deck = tmp_path / "train.spice"
    deck.write_text("""* Photon train schedule written by echo
VDD vdd 0 1.8
VOUT out 0 pulse(0 1.8 11n 0.2n 0.2n 3n 20n)
ROUT out 0 1k
.control
set num_threads=1
tran 0.1n 60n
set filetype=ascii
write train.raw v(out) v(vdd)
echo "# photon time, expected edges" > train.schedule
echo "photon 10e-9 1" >> train.schedule
echo "photon 30e-9 1" >> train.schedule
echo "photon 50e-9 0" >> train.schedule
.endc
.end
""")
    print("train: running ngspice on a pulse source")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    result = run_post(tmp_path)
    assert figures(result) == {"count_errors": 1, "edges_total": 3}
    assert "train: photon at 50.000 ns expected 0 seen 1  error" in result.stdout.splitlines()


# Edge timing

def test_edge_delay_known(tmp_path):
    # Edges cross mid-supply 0.3 ns after the first photon and 0.8 ns after the second
    write_run(tmp_path, [(10 * NS, 1), (30 * NS, 1)], pulses([10.2 * NS, 30.7 * NS]))
    result = run_post(tmp_path)
    assert figures(result) == {"count_errors": 0, "edges_total": 2}
    values = timing(result)
    assert values["edge_delay_max_ps"] == pytest.approx(800, abs=5)
    assert values["edge_late_ps"] == pytest.approx(500, abs=5)
    assert "train: photon at 30.000 ns expected 1 seen 1, edge after 800 ps" in result.stdout.splitlines()


def test_edge_delay_late_first(tmp_path):
    # The longest delay is found in either order, and lateness counts from the first photon
    write_run(tmp_path, [(10 * NS, 1), (30 * NS, 1)], pulses([10.7 * NS, 30.2 * NS]))
    values = timing(run_post(tmp_path))
    assert values["edge_delay_max_ps"] == pytest.approx(800, abs=5)
    assert values["edge_late_ps"] == pytest.approx(0, abs=5)


def test_uncounted_photon_is_not_timed(tmp_path):
    # An edge in a window that expects none adds no delay
    write_run(tmp_path, [(10 * NS, 1), (30 * NS, 0)], pulses([10.2 * NS, 32.2 * NS]))
    result = run_post(tmp_path)
    assert figures(result) == {"count_errors": 1, "edges_total": 2}
    assert timing(result)["edge_delay_max_ps"] == pytest.approx(300, abs=5)


def test_no_counted_photon_gives_no_timing(tmp_path):
    write_run(tmp_path, [(10 * NS, 0)], 0.0)
    result = run_post(tmp_path)
    assert figures(result) == {"count_errors": 0, "edges_total": 0}
    assert timing(result) == {}


# Missing and garbled inputs

def copy_three(tmp_path):
    for name in ("train.raw", "train.schedule"):
        shutil.copy(THREE / name, tmp_path / name)
    return tmp_path


def test_no_run_folder():
    assert_fails(run_post(None), "SIGNOFF_DIR")


def test_missing_schedule(tmp_path):
    copy_three(tmp_path)
    (tmp_path / "train.schedule").unlink()
    assert_fails(run_post(tmp_path), "train.schedule")


@pytest.mark.parametrize("text", ["", "# photon schedule\n\n"])
def test_empty_schedule(tmp_path, text):
    copy_three(tmp_path)
    (tmp_path / "train.schedule").write_text(text)
    assert_fails(run_post(tmp_path), "no photon")


@pytest.mark.parametrize("second", ["10e-9", "9e-9"])
def test_schedule_not_increasing(tmp_path, second):
    copy_three(tmp_path)
    (tmp_path / "train.schedule").write_text(f"photon 10e-9 1\nphoton {second} 1\n")
    assert_fails(run_post(tmp_path), "does not follow")


@pytest.mark.parametrize("line", ["photon 10e-9", "photon 10e-9 1 extra", "photon ten 1", "photon 10e-9 0.5", "flash 10e-9 1"])
def test_garbled_schedule(tmp_path, line):
    copy_three(tmp_path)
    (tmp_path / "train.schedule").write_text(f"photon 5e-9 0\n{line}\n")
    assert_fails(run_post(tmp_path), "train.schedule:2")


@pytest.mark.parametrize("when", ["-1e-9", "70e-9", "80e-9"])
def test_schedule_outside_run(tmp_path, when):
    copy_three(tmp_path)
    (tmp_path / "train.schedule").write_text(f"photon {when} 1\n")
    assert_fails(run_post(tmp_path), "outside the run")


@pytest.mark.parametrize("missing", ["v(out)", "v(vdd)"])
def test_missing_vector(tmp_path, missing):
    time = np.arange(0.0, 20 * NS, NS)
    vectors = {"time": time, "v(out)": np.zeros_like(time), "v(vdd)": np.full_like(time, 1.8)}
    del vectors[missing]
    write_raw(tmp_path / "train.raw", vectors)
    (tmp_path / "train.schedule").write_text("photon 5e-9 0\n")
    assert_fails(run_post(tmp_path), f"no vector {missing}")


def test_missing_raw(tmp_path):
    copy_three(tmp_path)
    (tmp_path / "train.raw").unlink()
    assert_fails(run_post(tmp_path), "train.raw")


def test_truncated_raw(tmp_path):
    copy_three(tmp_path)
    lines = (tmp_path / "train.raw").read_text().splitlines()
    (tmp_path / "train.raw").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    assert_fails(run_post(tmp_path), "truncated")
