# Pixel model, self-test bench and reset test

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import run  # noqa: E402


def copy_project(target):
    # Copy what the Icarus benches read
    for folder in ("rtl", "benches/logic", "tests/faults", "tests/cases"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def apply(patch, root):
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True,
                   capture_output=True)


def run_bench(name, root, work):
    print(f"{name}: running the bench in {root}")
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    result = subprocess.run([sys.executable, str(root / "benches" / "logic" / "run.py"), name,
                             "--root", str(root)], env=environment,
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


def test_model_timing(tmp_path):
    # Known edges of a model with unequal delays
    print("model: simulating the timing cases")
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "rtl/pixel_model.sv",
                    "tests/cases/logic_model_tb.sv"], cwd=ROOT, check=True)
    output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            check=True, timeout=120).stdout
    rises = [float(value) for value in re.findall(r"^rise = (\S+)$", output, re.MULTILINE)]
    falls = [float(value) for value in re.findall(r"^fall = (\S+)$", output, re.MULTILINE)]

    # Photon, then a photon in hold-off (lost) and one in RCH (restarts)
    assert rises[0] == pytest.approx(100.3, abs=1e-3)
    assert falls[0] == pytest.approx(109.5, abs=1e-3)

    # Injection, its dark count, a refused, a missed and a doubled injection
    assert rises[1:5] == pytest.approx([200.45, 230.3, 400.45, 406.95], abs=1e-3)
    assert falls[1:5] == pytest.approx([205.15, 235.0, 405.15, 411.65], abs=1e-3)

    # Code 2, a change to code 1 during it, and a restart in RCH at code 1
    assert rises[5:] == pytest.approx([600.3, 700.3], abs=1e-3)
    assert falls[5:] == pytest.approx([640.0, 729.5], abs=1e-3)

    # Random dark counts at 100 MHz through a 5 ns dead time give r T / (1 + r tau)
    assert abs(figure(output, "dark_rises") - 1e8 * 1e-5 / 1.5) < 40


def test_bench_passes(tmp_path):
    code, output = run_bench("logic", ROOT, tmp_path)
    assert code == 0, output
    assert figure(output, "failures") == 0
    assert len(re.findall(r"^logic: .* ok$", output, re.MULTILINE)) == 16


def test_bench_catches_the_planted_fault(tmp_path):
    root = copy_project(tmp_path / "copy")
    apply(root / "tests" / "faults" / "hit_on_any_edge.patch", root)
    code, output = run_bench("logic", root, tmp_path / "work")
    assert code == 0, output
    assert figure(output, "failures") == 3
    for name in ("double_pulse", "dark_between", "dark_before_fire"):
        assert re.search(rf"^logic: {name} .* MISMATCH$", output, re.MULTILINE)


def test_bench_fails_without_rtl(tmp_path):
    root = copy_project(tmp_path / "copy")
    (root / "rtl" / "self_test.sv").unlink()
    code, output = run_bench("logic", root, tmp_path / "work")
    assert code != 0
    assert not re.search(r"^failures = ", output, re.MULTILINE)


def test_bench_fails_without_its_figure(tmp_path):
    root = copy_project(tmp_path / "copy")
    bench = root / "benches" / "logic" / "self_test_tb.sv"
    text = bench.read_text()
    assert '$display("failures = %0d", failures);' in text
    bench.write_text(text.replace('$display("failures = %0d", failures);', ""))
    code, output = run_bench("logic", root, tmp_path / "work")
    assert code != 0


def test_reset_passes(tmp_path):
    code, output = run_bench("reset", ROOT, tmp_path)
    assert code == 0, output
    assert figure(output, "unknown_outputs") == 0


def test_reset_catches_a_flop_without_reset(tmp_path):
    # done stays unknown until a run starts: at two checks of held_inputs and
    # det_toggling, three with the clock stopped and one with start held high.
    # reset_in_run resets a started run, whose done is already known.
    root = copy_project(tmp_path / "copy")
    apply(CASES / "logic_unreset_done.patch", root)
    code, output = run_bench("reset", root, tmp_path / "work")
    assert code == 0, output
    assert figure(output, "unknown_outputs") == 8


def test_reset_fails_when_a_run_does_not_finish(tmp_path):
    root = copy_project(tmp_path / "copy")
    rtl = root / "rtl" / "self_test.sv"
    text = rtl.read_text()
    assert "done <= 1'b1;" in text
    rtl.write_text(text.replace("done <= 1'b1;", "done <= 1'b0;"))
    code, output = run_bench("reset", root, tmp_path / "work")
    assert code != 0
    assert not re.search(r"^unknown_outputs = ", output, re.MULTILINE)


@pytest.mark.parametrize("text, value", [
    ("logic: running clean\nfailures = 3\n", 3),
    ("failures = 0\n$finish called\n", 0),
    ("failures = 12\n", 12),
])
def test_figure_value(text, value):
    assert run.figure_value(text, "failures") == value


@pytest.mark.parametrize("text", [
    "",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1\nfailures = 0\n",
    "failures: 0\n",
])
def test_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        run.figure_value(text, "failures")
