import subprocess
import sys
from pathlib import Path

import pytest

from tester import PLAN_NAMES, endpoint_inl, load_curve, load_readings, parse_selection, trim, worst_inl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
READINGS = CASES / "tester_readings.csv"
CURVE = CASES / "tester_curve.csv"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "tester", *arguments], cwd=ROOT, capture_output=True, text=True)


def edited(tmp_path, source, edit):
    lines = source.read_text().splitlines(keepends=True)
    path = tmp_path / source.name
    path.write_text("".join(edit(lines)))
    return path


def test_readings_file():
    readings = load_readings(READINGS)
    assert list(readings) == list(PLAN_NAMES)
    assert readings["full"] / 255 == pytest.approx(2e-6, rel=0.01)


def test_curve_file_known_dip():
    curve = load_curve(CURVE)
    assert worst_inl(curve) == (pytest.approx(0.7 - 0.3 * 4 * 200 * 55 / 255**2, abs=1e-9), 200)
    assert endpoint_inl(curve)[200] < 0


def test_curve_rows_in_any_order(tmp_path):
    path = edited(tmp_path, CURVE, lambda lines: lines[:2] + lines[:1:-1])
    assert load_curve(path) == load_curve(CURVE)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "1 of 170 missing: U15:toggle7"),
    (lambda lines: lines + ["U16:S,2e-6\n"], "unknown names: 'U16:S'"),
    (lambda lines: lines + [lines[5]], ":173: duplicate reading 'B1:{0+1}'"),
    (lambda lines: lines[:5] + ["B1:{0+1},abc\n"] + lines[6:], ":6: current is not a number: 'abc'"),
    (lambda lines: lines[:5] + ["B1:{0+1},nan\n"] + lines[6:], ":6: current is not finite: 'nan'"),
    (lambda lines: lines[:5] + ["B1:{0+1}\n"] + lines[6:], ":6: expected 2 fields, got 1"),
    (lambda lines: lines[:1] + ["name,current\n"] + lines[2:], ":2: header must be name,current_a"),
    (lambda lines: lines[:2], "170 of 170 missing"),
    (lambda lines: [], "empty"),
])
def test_bad_readings_file(tmp_path, edit, message):
    path = edited(tmp_path, READINGS, edit)
    with pytest.raises(ValueError, match=message.replace("{", r"\{").replace("+", r"\+").replace("}", r"\}")):
        load_readings(path)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "255 codes, expected 256; missing 255"),
    (lambda lines: lines + ["256,1e-6\n"], ":259: code 256 outside 0..255"),
    (lambda lines: lines + [lines[10]], ":259: duplicate code 8"),
    (lambda lines: lines[:12] + ["10,inf\n"] + lines[13:], ":13: current is not finite: 'inf'"),
    (lambda lines: lines[:12] + ["10,\n"] + lines[13:], ":13: current is not a number: ''"),
    (lambda lines: lines[:12] + ["ten,1e-6\n"] + lines[13:], ":13: code is not an integer: 'ten'"),
])
def test_bad_curve_file(tmp_path, edit, message):
    path = edited(tmp_path, CURVE, edit)
    with pytest.raises(ValueError, match=message):
        load_curve(path)


def test_command_trim():
    result = run("trim", str(READINGS))
    assert result.returncode == 0, result.stderr
    first, second = result.stdout.splitlines()
    label, bits = first.rsplit(" ", 1)
    assert label == "selection sel149..sel0"
    expected = trim(load_readings(READINGS))
    assert parse_selection(bits) == expected.selection
    assert bits[-1] == str(expected.selection[0]) and bits[0] == str(expected.selection[149])
    assert second == f"worst cell error {expected.worst.error_lsb:+.4f} LSB in {expected.worst.cell}"


def test_command_inl():
    result = run("inl", str(CURVE))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "worst INL 0.4970 LSB at code 200\n"


def test_command_plan():
    lines = run("plan").stdout.splitlines()
    assert lines[0] == "name,address,selection" and len(lines) == 171
    assert lines[1].startswith("full,31,") and lines[-1].startswith("U15:toggle7,18,")


def test_command_bad_file(tmp_path):
    path = edited(tmp_path, READINGS, lambda lines: lines[:-1])
    result = run("trim", str(path))
    assert result.returncode == 1 and result.stdout == ""
    assert "missing: U15:toggle7" in result.stderr
    result = run("inl", str(tmp_path / "absent.csv"))
    assert result.returncode == 1 and "absent.csv" in result.stderr
