# Results table margin tests

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402

TABLE = Path(__file__).resolve().parent / "cases" / "results" / "table.md"


def test_margin_of_a_maximum():
    assert results.margin(None, 10.0, 4.0, 8.0) == (2.0, 20.0)


def test_margin_of_a_minimum():
    assert results.margin(14.0, None, 16.0, 29.0) == (2.0, pytest.approx(100 * 2 / 14))


def test_two_sided_row_takes_the_nearer_side_in_both_orders():
    # near the top limit
    assert results.margin(14.0, 30.0, 16.0, 29.0)[0] == pytest.approx(1.0)
    # near the bottom limit
    assert results.margin(14.0, 30.0, 14.5, 20.0)[0] == pytest.approx(0.5)


def test_missed_row_has_a_negative_margin():
    absolute, percent = results.margin(None, 1.98, 1.9, 2.0)
    assert absolute == pytest.approx(-0.02)
    assert percent < 0


def test_zero_limit_has_no_percentage():
    assert results.margin(0.0, None, 0.5, 0.5) == (0.5, None)


def test_limit_text():
    assert results.parse_limits("at least 14.69, at most 30.51") == (14.69, 30.51)
    assert results.parse_limits("at most 2") == (None, 2.0)
    assert results.parse_limits("no limit") == (None, None)
    with pytest.raises(results.TableError):
        results.parse_limits("below two")


def test_table_prints_each_margin():
    out = subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"), str(TABLE)],
                         capture_output=True, text=True, check=True).stdout
    lines = out.splitlines()
    assert len(lines) == 7
    assert "| 2 ns (20.0%) |" in lines[2]
    assert "| 1 ns (3.3%) |" in lines[3]
    assert "| 0.5 ns |" in lines[4]
    assert "-0.02 V" in lines[5]
    assert "not measured" in lines[6]


def test_missing_table_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"), str(tmp_path / "none.md")],
                            capture_output=True, text=True)
    assert result.returncode == 1


def test_garbled_row_fails(tmp_path):
    text = TABLE.read_text().replace("| 4 | 8 | met |", "| four | 8 | met |")
    path = tmp_path / "table.md"
    path.write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "unreadable value" in result.stderr


def test_short_row_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.read_text() + "| Extra | at most 1 |\n")
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "results.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
