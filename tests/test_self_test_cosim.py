# Self-test logic in ngspice co-simulation

import re
import shutil
import subprocess
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "self_test_cosim.spice"
IMAGE = Path("build") / "rtl" / "self_test.vvp"


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


@pytest.fixture(scope="module")
def image():
    # Build the Icarus image the deck loads
    print("self_test: compiling rtl/self_test.sv")
    (ROOT / IMAGE).parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(IMAGE), "rtl/self_test.sv"],
                   cwd=ROOT, check=True)
    return ROOT / IMAGE


def run_ngspice(folder, deck_name, limit):
    # Stop ngspice at the shim's first error, because a co-simulation
    # without its image can hang in the transient instead of ending
    print(f"self_test: running {deck_name}")
    process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, text=True)
    timer = threading.Timer(limit, process.kill)
    timer.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if "Unable to open input file" in line:
                process.kill()
                break
    finally:
        process.stdout.close()
        process.wait()
        timer.cancel()
    output = "".join(lines)
    if process.returncode < 0 and "Unable to open input file" not in output:
        raise RuntimeError(f"ngspice stopped after {limit} s without an answer")
    return output


def run_deck(tmp_path, image_path, source=DECK):
    # ngspice lowercases the netlist, so the image is named relative to the run folder
    shutil.copy(image_path, tmp_path / "self_test.vvp")
    deck = source.read_text().replace("$ROOT/build/rtl/self_test.vvp", "self_test.vvp")
    (tmp_path / "deck.spice").write_text(deck)
    output = run_ngspice(tmp_path, "deck.spice", 300)
    assert "Unable to open input file" not in output
    return output


def test_hundred_pulses_and_a_dark_count(image, tmp_path):
    output = run_deck(tmp_path, image)
    values = figures(output)
    assert values["detected"] == 100
    assert values["pass"] == 1
    assert values["done"] == 1
    assert values["detected_extra"] == 99
    assert values["pass_extra"] == 0
    assert values["done_extra"] == 1


def test_missing_image_fails_fast(tmp_path):
    # Read ngspice's error on a deck without its logic image
    deck = DECK.read_text().replace("$ROOT/build/rtl/self_test.vvp", "absent.vvp")
    assert "absent.vvp" in deck
    (tmp_path / "deck.spice").write_text(deck)
    start = time.monotonic()
    output = run_ngspice(tmp_path, "deck.spice", 60)
    values = figures(output)
    assert "absent.vvp: Unable to open input file" in output
    assert time.monotonic() - start < 30
    assert values.get("pass", 0) != 1
    assert values.get("detected", 0) != 100


def test_silent_run_is_an_error(tmp_path):
    # A deck that never ends must stop at the limit and fail
    (tmp_path / "wait.spice").write_text("* Endless wait\n.control\nshell sleep 30\n.endc\n.end\n")
    with pytest.raises(RuntimeError):
        run_ngspice(tmp_path, "wait.spice", 2)


def test_late_rearm_fails(image, tmp_path):
    # A stand-in whose det stays high for about 23 ns is counted but fails
    deck = DECK.read_text().replace(".param rearm=100k", ".param rearm=500k")
    assert deck != DECK.read_text()
    late = tmp_path / "late.spice"
    late.write_text(deck)
    output = run_deck(tmp_path, image, late)
    values = figures(output)
    assert values["detected"] == 100
    assert values["done"] == 1
    assert values["pass"] == 0
