# Tests of scripts/sweep_page.py

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sweep_page.py"
HEADER = "row,where,value,unit,netlist\n"


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def detuned_values(skip=None):
    lines = []
    for hz, wake, settle, steps in ((1550, 0.61, 24.0, 0.12), (1450, 0.94, 150.0, 0.31)):
        for row, value in (("wake", wake), ("fast_wake", settle), ("main_corners", steps)):
            if (row, hz) != skip:
                lines.append(f"{row},tt carrier_hz={hz},{value},dB,schematic\n")
    return HEADER + "".join(lines)


def table_rows(page):
    """Cells of the list-table, a list per row."""
    rows, current = [], None
    for line in page.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return rows


def test_detuned_page(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(detuned_values())
    page = tmp_path / "detuned.rst"
    result = run("detuned", values, page, "--run", "make detuned")
    assert result.returncode == 0
    rows = table_rows(page.read_text())

    # points in rising order, each value in its own column
    assert rows[1] == ["1450", "0.940", "150.000", "0.310"]
    assert rows[2] == ["1550", "0.610", "24.000", "0.120"]
    assert "made by make detuned, at tt" in page.read_text()


def test_missing_value(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(detuned_values(skip=("fast_wake", 1450)))
    result = run("detuned", values, tmp_path / "page.rst", "--run", "x")
    assert result.returncode != 0
    assert "no fast_wake at carrier_hz = 1450" in result.stderr
    assert not (tmp_path / "page.rst").exists()


@pytest.mark.parametrize("text, words", [
    ("", "not a signoff values.csv"),
    (HEADER + "wake,tt carrier_hz=1450,0.9,dB\n", "garbled"),
    (HEADER + "wake,tt carrier_phase=45,0.9,dB,schematic\n", "not a run at one carrier_hz"),
    (HEADER + "wake,tt carrier_hz=1450,high,dB,schematic\n", "not a number"),
    (HEADER + "wake,tt carrier_hz=1450,nan,dB,schematic\n", "is nan"),
])
def test_garbled_values(tmp_path, text, words):
    values = tmp_path / "values.csv"
    values.write_text(text)
    result = run("detuned", values, tmp_path / "page.rst", "--run", "x")
    assert result.returncode != 0
    assert words in result.stderr


def test_missing_file(tmp_path):
    result = run("phases", tmp_path / "absent.csv", tmp_path / "page.rst", "--run", "x")
    assert result.returncode != 0
    assert "no such file" in result.stderr
