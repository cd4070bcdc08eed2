"""Tests of the datasheet row table"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_rows  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "datasheet_rows.py")

CONFIG = """
[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 15
unit = "uVrms"

[[spec]]
name = "loop_stability"
figure = "loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "conformance_mismatch"
figure = "conformance.err_db"
max = 2.0
samples = 3
unit = "dB"
"""

VALUES = """row,where,value,unit,netlist
noise,tt,7.1,uVrms,schematic
noise,ff_hot,16.0,uVrms,schematic
loop_stability,tt,89.9,deg,schematic
loop_stability,ss_cold,55.0,deg,schematic
conformance_mismatch,tt sample 1,1.2,dB,schematic
conformance_mismatch,tt sample 2,1.8,dB,schematic
conformance_mismatch,tt sample 3,0.4,dB,schematic
"""


PROJECT = """
[[spec]]
name = "cf_droop"
figure = "hold.cf_droop_mv"
max = 0.15
unit = "mV"
"""


def setup_files(tmp_path, values=VALUES):
    (tmp_path / "rows.limits.toml").write_text(CONFIG)
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "rows.limits.toml"}"\n' + PROJECT)
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "pending").write_text("x:spec:noise    open\n")
    (tmp_path / "sheet.md").write_text("# Sheet\n\n<!-- rows: begin -->\nSTALE TABLE\n<!-- rows: end -->\n\nEnd.\n")


def run(tmp_path):
    return subprocess.run([sys.executable, SCRIPT, str(tmp_path / "sheet.md"),
                           "--config", str(tmp_path / "config.toml"),
                           "--values", str(tmp_path / "values.csv"), "--run", "a test run",
                           "--pending", str(tmp_path / "pending")],
                          capture_output=True, text=True)


def test_worst_sample_and_both_limits(tmp_path):
    print("test: the worst mismatch sample is listed, a max row and a min row are judged, "
          "and a row outside the limits file is a project row")
    setup_files(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    page = (tmp_path / "sheet.md").read_text()
    assert "STALE TABLE" not in page and page.endswith("End.\n")
    lines = {line.split(" | ")[0].lstrip("| "): line for line in page.splitlines()
             if line.startswith("| ")}
    assert "| 1.8 |" in lines["conformance_mismatch, 3 mismatch samples (worst)"]
    assert "missed, pending" in lines["noise"]
    assert "| 16 |" in lines["noise"]
    assert "missed" in lines["loop_stability"] and "| 55 |" in lines["loop_stability"]
    assert "not in this run" in lines["cf_droop (project)"]


def test_worst_picks_by_the_limit():
    print("test: worst is the largest under a max and the smallest under a min, in either order")
    assert datasheet_rows.worst({"max": 1}, [0.2, 0.9]) == 0.9
    assert datasheet_rows.worst({"max": 1}, [0.9, 0.2]) == 0.9
    assert datasheet_rows.worst({"min": 60}, [89.0, 61.0]) == 61.0
    assert datasheet_rows.worst({"min": 60}, [61.0, 89.0]) == 61.0
    assert datasheet_rows.worst({"min": -0.5, "max": 0.5}, [0.1, -0.3]) == -0.3


def test_garbled_values_fail(tmp_path):
    print("test: an unparsed value and a missing marker fail")
    setup_files(tmp_path, VALUES.replace("7.1", "seven"))
    result = run(tmp_path)
    assert result.returncode == 1 and "unparsed value" in result.stderr
    setup_files(tmp_path)
    (tmp_path / "sheet.md").write_text("# Sheet with no markers\n")
    result = run(tmp_path)
    assert result.returncode == 1 and "rows: begin" in result.stderr


def test_unknown_bench_fails(tmp_path):
    print("test: a row whose bench has no listed source fails")
    rows = [{"name": "odd", "figure": "mystery.x", "max": 1}]
    with pytest.raises(datasheet_rows.RowsError):
        datasheet_rows.table(rows, [{"odd": {"tt": [0.5]}}], set())
