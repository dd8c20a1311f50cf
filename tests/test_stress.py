# Peak device stress tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import postrun
from postrun import write_raw

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "stress.py"
CASES = Path(__file__).resolve().parent / "cases"
INVERTER = CASES / "stress_inverter"

KIT_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]


def run_post(folder, *options):
    return postrun.run_post(SCRIPT, folder, *options)


def figures(result):
    return postrun.figures(result, float)


def worst_line(result, kind):
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"stress: worst {kind} ")]
    assert len(lines) == 1, result.stdout
    return lines[0]


def assert_fails(result, message):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert message in result.stderr



def write_listing(path, devices):
    lines = ["\t* stress test", ""]
    for number, (name, nodes) in enumerate(devices, 100):
        lines.append(f"  {number} : m.{name}.msky130_fd_pr__nfet_01v8 {nodes} {name}:nshort_model l= 1.5e-01 w= 1.0e+00")
    lines.append("  900 : .end")
    Path(path).write_text("\n".join(lines) + "\n")


def copy_inverter(tmp_path):
    for name in ("stress.lst", "stress.raw"):
        shutil.copy(INVERTER / name, tmp_path / name)
    return tmp_path


# Known answers on the inverter case

def test_inverter_case_peaks():
    result = run_post(INVERTER)
    assert result.returncode == 0
    assert figures(result) == {"vgs_max_v": 1.86, "vgd_max_v": 2.1, "vds_max_v": 2.09}
    assert worst_line(result, "vgs") == "stress: worst vgs 1.8600 V in x1.xmp (d out, g in, s vdd, b vdd) at 4.000 ns"
    assert worst_line(result, "vgd") == "stress: worst vgd 2.1000 V in x1.xmn (d out, g in, s 0, b 0) at 2.000 ns"
    assert worst_line(result, "vds") == "stress: worst vds 2.0900 V in x1.xmp (d out, g in, s vdd, b vdd) at 2.000 ns"


def test_every_stdout_line_is_a_figure_or_info():
    result = run_post(INVERTER, "--low", "out")
    for line in result.stdout.splitlines():
        assert re.fullmatch(r"[a-z0-9_]+ = -?\d+\.\d{4}", line) or " = " not in line


def test_swapped_drain_and_source(tmp_path):
    # Swap the nfet's drain and source, so its gate-source and gate-drain peaks change places.
    listing = (INVERTER / "stress.lst").read_text()
    swapped = listing.replace("nfet_01v8 out in 0 0", "nfet_01v8 0 in out 0")
    swapped = "\n".join(line for line in swapped.splitlines() if "pfet_01v8" not in line)
    (tmp_path / "stress.lst").write_text(swapped + "\n")
    shutil.copy(INVERTER / "stress.raw", tmp_path / "stress.raw")
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert figures(result) == {"vgs_max_v": 2.1, "vgd_max_v": 1.85, "vds_max_v": 1.95}
    assert "(d 0, g in, s out, b 0)" in worst_line(result, "vgs")


def test_settling_start_drops_early_peaks():
    result = run_post(INVERTER, "--from", "2.5e-9")
    assert result.returncode == 0
    assert figures(result) == {"vgs_max_v": 1.86, "vgd_max_v": 2.0, "vds_max_v": 1.95}
    assert worst_line(result, "vds").endswith("x1.xmn (d out, g in, s 0, b 0) at 4.000 ns")


def test_lowest_node_levels():
    result = run_post(INVERTER, "--low", "out", "--low", "X1.Anode")
    assert result.returncode == 0
    values = figures(result)
    assert values["low_out_v"] == -0.3
    assert values["low_x1_anode_v"] == -1.2
    assert "stress: lowest x1.anode -1.2000 V at 2.000 ns" in result.stdout.splitlines()


def test_highest_node_levels():
    result = run_post(INVERTER, "--high", "out", "--low", "out", "--high", "X1.Anode")
    assert result.returncode == 0
    values = figures(result)
    assert values["high_out_v"] == 1.95
    assert values["low_out_v"] == -0.3
    assert values["high_x1_anode_v"] == 0.0
    assert "stress: highest out 1.9500 V at 4.000 ns" in result.stdout.splitlines()


@pytest.mark.parametrize("order", [(0.4, 1.3), (1.3, 0.4)])
def test_highest_level_in_both_orders(tmp_path, order):
    waves = {"time": [0.0, 1e-9, 2e-9, 3e-9], "v(ga)": [0.0, order[0], order[1], 0.0], "v(da)": [0.0] * 4}
    write_listing(tmp_path / "stress.lst", [("xa", "da ga 0 0")])
    write_raw(tmp_path / "stress.raw", waves)
    result = run_post(tmp_path, "--high", "ga", "--low", "ga")
    assert result.returncode == 0
    assert figures(result)["high_ga_v"] == 1.3
    assert figures(result)["low_ga_v"] == 0.0
    when = "1.000 ns" if order[0] > order[1] else "2.000 ns"
    assert f"stress: highest ga 1.3000 V at {when}" in result.stdout.splitlines()


def test_lowest_level_after_settling_start():
    result = run_post(INVERTER, "--low", "out", "--from", "2.5e-9")
    assert figures(result)["low_out_v"] == 1.7


def test_dir_option_overrides_environment(tmp_path):
    result = run_post(tmp_path, "--dir", str(INVERTER))
    assert result.returncode == 0
    assert figures(result)["vds_max_v"] == 2.09


# Worst device picked in both orders

WAVES = {
    "time": [0.0, 1e-9, 2e-9, 3e-9],
    "v(ga)": [0.0, 1.0, 0.0, 0.0],
    "v(da)": [0.0, 0.0, 0.0, 0.0],
    "v(gb)": [0.0, 0.0, 0.0, 0.0],
    "v(db)": [0.0, 0.0, 0.0, 0.0],
}


@pytest.mark.parametrize("kind", ["vgs", "vgd", "vds"])
@pytest.mark.parametrize("worse", ["a", "b"])
def test_worst_device_in_both_orders(tmp_path, kind, worse):
    waves = {name: list(values) for name, values in WAVES.items()}
    waves["v(ga)"] = [0.0] * 4
    other = "b" if worse == "a" else "a"

    # Drive one terminal of each device, the worse one higher and later
    node = "g" if kind in ("vgs", "vgd") else "d"
    waves[f"v({node}{worse})"] = [0.0, 0.0, 1.4, 0.0]
    waves[f"v({node}{other})"] = [0.0, 1.1, 0.0, 0.0]

    write_listing(tmp_path / "stress.lst", [("xa", "da ga 0 0"), ("xb", "db gb 0 0")])
    write_raw(tmp_path / "stress.raw", waves)
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert figures(result)[f"{kind}_max_v"] == 1.4
    line = worst_line(result, kind)
    assert f" in x{worse} (" in line
    assert line.endswith("at 2.000 ns")


# Largest time step inside the marked windows

def window_case(tmp_path, times, marker):
    waves = {"time": times, "v(ga)": [0.0] * len(times), "v(da)": [0.0] * len(times), "v(win)": marker}
    write_listing(tmp_path / "stress.lst", [("xa", "da ga 0 0")])
    write_raw(tmp_path / "stress.raw", waves)
    return tmp_path


def test_window_step_known_answer(tmp_path):
    # Steps of 8 ps and 10 ps inside, 1 ns outside and across the window's edges
    times = [0.0, 1e-9, 1.001e-9, 1.009e-9, 1.019e-9, 1.027e-9, 2e-9]
    marker = [0.0, 0.0, 1.0, 1.0, 1.0, 1.0, 0.0]
    result = run_post(window_case(tmp_path, times, marker), "--window", "WIN")
    assert result.returncode == 0
    assert figures(result)["window_step_max_ps"] == pytest.approx(10.0, abs=1e-3)
    assert "stress: 3 steps inside the windows of win, the largest 10.0000 ps at 1.009 ns" in result.stdout.splitlines()


def test_window_step_catches_a_doubled_step(tmp_path):
    times = [0.0, 1e-9, 1.001e-9, 1.021e-9, 1.029e-9, 2e-9]
    marker = [0.0, 0.0, 1.0, 1.0, 1.0, 0.0]
    result = run_post(window_case(tmp_path, times, marker), "--window", "win")
    assert figures(result)["window_step_max_ps"] == pytest.approx(20.0, abs=1e-3)


@pytest.mark.parametrize("order", [(6e-12, 9e-12), (9e-12, 6e-12)])
def test_window_step_in_both_orders(tmp_path, order):
    # Two windows, each with its own largest step
    first, second = order
    times = [0.0, 1e-9, 1e-9 + first, 1e-9 + first + 2e-12, 2e-9, 3e-9, 3e-9 + second, 3e-9 + second + 2e-12, 4e-9]
    marker = [0.0, 1.0, 1.0, 1.0, 0.0, 1.0, 1.0, 1.0, 0.0]
    result = run_post(window_case(tmp_path, times, marker), "--window", "win")
    assert figures(result)["window_step_max_ps"] == pytest.approx(9.0, abs=1e-3)
    when = "1.000 ns" if first > second else "3.000 ns"
    assert f"the largest 9.0000 ps at {when}" in result.stdout


def test_window_step_without_window_option():
    result = run_post(INVERTER)
    assert "window_step_max_ps" not in figures(result)


def test_window_never_marked(tmp_path):
    times = [0.0, 1e-9, 2e-9]
    assert_fails(run_post(window_case(tmp_path, times, [0.0, 1.0, 0.0]), "--window", "win"), "no time step lies inside")


def test_window_node_missing():
    assert_fails(run_post(INVERTER, "--window", "finewin"), "no vector v(finewin)")


# Real kit inverter

def kit_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, the kit inverter run needs the sky130A models")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in KIT_FILES:
        path = combined / name
        assert path.is_file(), f"kit file {path} is missing"
        lines.append(f".include {path}")
    return "\n".join(lines)


INVERTER_DECK = """* Kit inverter stress
{kit}
.subckt inverter in out vdd
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN out in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
VDD vdd 0 1.8
VIN in 0 pulse(0 1.8 1n 20p 20p 2n 4n)
X1 in out vdd inverter
CL out 0 2f
.control
set num_threads=1
tran 5p 6n
listing e > stress.lst
set filetype=ascii
write stress.raw
set numdgt=10
let vds_n = vecmax(abs(v(out)))
let vds_p = vecmax(abs(v(out) - v(vdd)))
let vgs_n = vecmax(abs(v(in)))
let vgs_p = vecmax(abs(v(in) - v(vdd)))
let vgd = vecmax(abs(v(in) - v(out)))
let low_out = vecmin(v(out))
print vds_n vds_p vgs_n vgs_p vgd low_out > reference.txt
.endc
.end
"""


def test_kit_inverter_run(tmp_path):
    deck = tmp_path / "inverter.spice"
    deck.write_text(INVERTER_DECK.format(kit=kit_header()))
    print("stress: running ngspice on the kit inverter")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    # Read the peaks ngspice measured on its own vectors
    reference = {}
    for line in (tmp_path / "reference.txt").read_text().splitlines():
        name, value = line.split("=")
        reference[name.strip()] = float(value)
    assert reference["vds_n"] > 1.8

    result = run_post(tmp_path, "--low", "out")
    assert result.returncode == 0
    values = figures(result)
    assert values["vds_max_v"] == pytest.approx(max(reference["vds_n"], reference["vds_p"]), abs=1e-4)
    assert values["vgs_max_v"] == pytest.approx(max(reference["vgs_n"], reference["vgs_p"]), abs=1e-4)
    assert values["vgd_max_v"] == pytest.approx(reference["vgd"], abs=1e-4)
    assert values["low_out_v"] == pytest.approx(reference["low_out"], abs=1e-4)
    worse = "x1.xmn" if reference["vds_n"] > reference["vds_p"] else "x1.xmp"
    assert f" in {worse} (" in worst_line(result, "vds")


# Missing and garbled inputs

def test_no_run_folder():
    assert_fails(run_post(None), "SIGNOFF_DIR")


def test_missing_listing(tmp_path):
    copy_inverter(tmp_path)
    (tmp_path / "stress.lst").unlink()
    assert_fails(run_post(tmp_path), "stress.lst")


def test_missing_raw(tmp_path):
    copy_inverter(tmp_path)
    (tmp_path / "stress.raw").unlink()
    assert_fails(run_post(tmp_path), "stress.raw")


def test_empty_raw(tmp_path):
    copy_inverter(tmp_path)
    (tmp_path / "stress.raw").write_text("")
    assert_fails(run_post(tmp_path), "empty")


def test_empty_listing(tmp_path):
    copy_inverter(tmp_path)
    (tmp_path / "stress.lst").write_text("\n")
    assert_fails(run_post(tmp_path), "empty")


def test_truncated_raw(tmp_path):
    copy_inverter(tmp_path)
    lines = (tmp_path / "stress.raw").read_text().splitlines()
    (tmp_path / "stress.raw").write_text("\n".join(lines[:-5]) + "\n")
    assert_fails(run_post(tmp_path), "truncated")


def test_garbled_raw_value(tmp_path):
    copy_inverter(tmp_path)
    text = (tmp_path / "stress.raw").read_text()
    (tmp_path / "stress.raw").write_text(text.replace("1.850000000000000e+00", "1.85000000#000000e+00"))
    assert_fails(run_post(tmp_path), "not a number")


def test_listing_without_mos(tmp_path):
    copy_inverter(tmp_path)
    text = (tmp_path / "stress.lst").read_text()
    kept = [line for line in text.splitlines() if " : m." not in line]
    (tmp_path / "stress.lst").write_text("\n".join(kept) + "\n")
    assert_fails(run_post(tmp_path), "no MOS device")


def test_garbled_listing(tmp_path):
    copy_inverter(tmp_path)
    (tmp_path / "stress.lst").write_text("Error: no such command\n")
    assert_fails(run_post(tmp_path), "listing e")


def test_short_device_line(tmp_path):
    copy_inverter(tmp_path)
    write_listing(tmp_path / "stress.lst", [])
    with open(tmp_path / "stress.lst", "a") as handle:
        handle.write("  20 : m.x1.xmn.msky130_fd_pr__nfet_01v8 out in\n")
    assert_fails(run_post(tmp_path), "fewer than four nodes")


def test_node_missing_from_raw(tmp_path):
    copy_inverter(tmp_path)
    text = (tmp_path / "stress.lst").read_text()
    (tmp_path / "stress.lst").write_text(text.replace("out in vdd vdd", "out in x1.vpwr vdd"))
    assert_fails(run_post(tmp_path), "no vector v(x1.vpwr)")


def test_raw_without_time(tmp_path):
    copy_inverter(tmp_path)
    write_raw(tmp_path / "stress.raw", {"v(in)": [0.0], "v(out)": [1.8], "v(vdd)": [1.8]}, "Operating Point")
    assert_fails(run_post(tmp_path), "no plot holding 'time'")


def test_missing_low_node():
    assert_fails(run_post(INVERTER, "--low", "x1.cathode"), "no vector v(x1.cathode)")


def test_level_of_an_extracted_net(tmp_path):
    # A net named as in the schematic is found under its extracted name
    waves = {"time": [0.0, 1e-9, 2e-9], "v(ga)": [0.0, 0.5, 0.0], "v(da)": [0.0] * 3,
             "v(xcore.xrecharge_hx)": [0.2, 2.1, -0.1]}
    write_listing(tmp_path / "stress.lst", [("xa", "da ga 0 0")])
    write_raw(tmp_path / "stress.raw", waves)
    result = run_post(tmp_path, "--high", "xcore.xrecharge.hx", "--low", "xcore.xrecharge.hx")
    assert result.returncode == 0
    assert figures(result)["high_xcore_xrecharge_hx_v"] == 2.1
    assert figures(result)["low_xcore_xrecharge_hx_v"] == -0.1


def test_missing_high_node():
    assert_fails(run_post(INVERTER, "--high", "x1.cathode"), "no vector v(x1.cathode)")


def test_repeated_high_node():
    assert_fails(run_post(INVERTER, "--high", "out", "--high", "OUT"), "twice")


def test_settling_start_after_run():
    assert_fails(run_post(INVERTER, "--from", "5e-9"), "after the end of the run")
