# Flow figures and the flow script

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_reports"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402


def texts():
    return {name: (CASES / file).read_text() for name, file in
            [("drc", "route_drc.rpt"), ("route", "route.log"),
             ("slow", "timing_slow.log"), ("fast", "timing_fast.log")]}


def figures_of(values):
    return figures.figures(values["drc"], values["route"], values["slow"], values["fast"])


def test_known_reports():
    print("flow: reading the recorded reports")
    values = figures_of(texts())
    assert values == {
        "violations": 3,
        "setup_slack_slow_ns": 2.6647,
        "hold_slack_slow_ns": 0.6287,
        "setup_slack_fast_ns": 3.0080,
        "hold_slack_fast_ns": -0.0512,
    }


def test_printed_figures(capsys):
    code = figures.main(["--drc", str(CASES / "route_drc.rpt"),
                         "--route-log", str(CASES / "route.log"),
                         "--slow", str(CASES / "timing_slow.log"),
                         "--fast", str(CASES / "timing_fast.log")])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 3",
        "setup_slack_slow_ns = 2.6647",
        "hold_slack_slow_ns = 0.6287",
        "setup_slack_fast_ns = 3.0080",
        "hold_slack_fast_ns = -0.0512",
    ]


@pytest.mark.parametrize("slow_nets, fast_nets", [(4, 1), (1, 4)])
def test_antenna_takes_the_larger_corner(slow_nets, fast_nets):
    values = texts()
    values["slow"] = values["slow"].replace("Found 1 net", f"Found {slow_nets} net")
    values["fast"] = values["fast"].replace("Found 0 net", f"Found {fast_nets} net")
    assert figures_of(values)["violations"] == 2 + 4


def test_route_count_is_the_last_iteration():
    # With the iterations swapped the log ends at 7 and disagrees with the report
    values = texts()
    values["route"] = (values["route"].replace("= 7.", "= X.")
                       .replace("= 2.", "= 7.").replace("= X.", "= 2."))
    with pytest.raises(figures.ReportError, match="counts 7"):
        figures_of(values)


def test_clean_route():
    values = texts()
    values["drc"] = ""
    values["route"] = values["route"].replace("= 2.", "= 0.")
    assert figures_of(values)["violations"] == 1


@pytest.mark.parametrize("key, old, new", [
    ("slow", "worst slack max 2.6647", "worst slack max abc"),
    ("slow", "worst slack min 0.6287", "worst slack min INF"),
    ("fast", "worst slack max 3.0080", "worst slack max nan"),
    ("fast", "worst slack min -0.0512\n", ""),
    ("slow", "worst slack max 2.6647", "worst slack max 2.6647\nworst slack max 1.0"),
    ("slow", "[INFO ANT-0001] Found 0 pin violations.", ""),
    ("fast", "ff_n40C_1v95", "ss_n40C_1v60"),
    ("slow", "library: ", "liberty: "),
    ("route", "Number of violations", "Number of warnings"),
    ("drc", "violation type: Short", "warning type: Short"),
])
def test_garbled_report_fails(key, old, new):
    values = texts()
    assert old in values[key]
    values[key] = values[key].replace(old, new)
    with pytest.raises(figures.ReportError):
        figures_of(values)


def test_swapped_corners_fail():
    values = texts()
    values["slow"], values["fast"] = values["fast"], values["slow"]
    with pytest.raises(figures.ReportError):
        figures_of(values)


def test_missing_report_fails(tmp_path, capsys):
    code = figures.main(["--drc", str(tmp_path / "absent.rpt"),
                         "--route-log", str(CASES / "route.log"),
                         "--slow", str(CASES / "timing_slow.log"),
                         "--fast", str(CASES / "timing_fast.log")])
    assert code == 1
    assert "violations =" not in capsys.readouterr().out


def test_script_fails_without_the_flow(tmp_path):
    # An empty flow folder must stop the script with an error
    print("flow: running the script against an empty flow folder")
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "no_flow"),
                       SIGNOFF_DIR=str(tmp_path), NUM_CORES="1")
    (tmp_path / "no_flow").mkdir()
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "violations =" not in result.stdout
