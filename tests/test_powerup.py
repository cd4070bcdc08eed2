# Tests of scripts/powerup.py

import numpy as np
import pytest

from scriptrun import figures, run_script

PERIOD = 1 / 1500
ACQUIRE = 90 * PERIOD
SLOPE = 0.0107
SETTLED = 0.26


def run(*arguments):
    return run_script("powerup.py", *arguments)


def write_run(folder, error_db, acquire=ACQUIRE, ripple=0.005):
    """A waveform whose carrier-period means follow error_db(t), then a 1 dB drop."""
    time = np.arange(0, acquire + 3 * PERIOD + 1e-9, 2e-6)
    level = SETTLED + SLOPE * np.where(time < acquire + 1e-6, error_db(time), -1.0)
    out = level + ripple * np.sin(2 * np.pi * 3000 * time)
    cf = np.full_like(time, -0.002)
    lines = [" time              v(out)            cf"]
    lines += [f" {t:.10e} {o:.10e} {c:.10e}" for t, o, c in zip(time, out, cf)]
    (folder / "powerup.txt").write_text("\n".join(lines) + "\n")
    (folder / "powerup_setup.txt").write_text(f"{acquire!r} 1500 1\n")
    return folder / "powerup.txt"


def test_acquisition_times(tmp_path):
    # 18 dB until 20 ms, then falling to 1 dB by 30 ms and to zero with a 2 ms time constant
    def error_db(time):
        return np.where(time < 20e-3, 18.0,
                        np.where(time < 30e-3, 18 - 1.7 * (time - 20e-3) / 1e-3,
                                 np.exp(-(time - 30e-3) / 2e-3)))
    found = figures(run("fit", write_run(tmp_path, error_db)))
    assert found["err_10ms_db"] == pytest.approx(18, abs=1e-3)
    assert found["slope_mv_per_db"] == pytest.approx(1e3 * SLOPE, rel=1e-3)
    assert found["settled_out_v"] == pytest.approx(SETTLED, abs=1e-4)
    # 2 dB is crossed at 29.4 ms, and 0.5 dB at 31.4 ms, each inside a carrier period
    assert abs(found["within_2db_ms"] - 29.4) <= 1e3 * PERIOD
    assert abs(found["within_0p5db_ms"] - 31.4) <= 1e3 * PERIOD
    assert found["cf_settled_mv"] == pytest.approx(-2, abs=1e-6)
    table = (tmp_path / "powerup_periods.csv").read_text().splitlines()
    assert table[1] == "period_end_ms,out_mean_V,error_dB,cf_mV"
    assert len(table) == 2 + 90


def test_unsettled_run_fails(tmp_path):
    result = run("fit", write_run(tmp_path, lambda time: 2 * np.exp(-time / 20e-3)))
    assert result.returncode == 1
    assert "lengthen acquire" in result.stderr


@pytest.mark.parametrize("setup, message", [
    ("", "file is empty"),
    ("0.06 x 1\n", "not a number"),
    ("0.0601 1500 1\n", "whole number"),
    ("0.06 1500\n", "expected one line"),
    ("0.06 -1500 1\n", "must be positive"),
])
def test_garbled_setup(tmp_path, setup, message):
    write_run(tmp_path, lambda time: 0 * time)
    (tmp_path / "powerup_setup.txt").write_text(setup)
    result = run("fit", tmp_path / "powerup.txt")
    assert result.returncode == 1
    assert message in result.stderr


@pytest.mark.parametrize("replace, message", [
    ((" time ", " when "), "expected the header"),
    (("e-06 ", "e-06x "), "not a number"),
])
def test_garbled_waveform(tmp_path, replace, message):
    path = write_run(tmp_path, lambda time: 0 * time)
    path.write_text(path.read_text().replace(*replace, 1))
    result = run("fit", path)
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_waveform(tmp_path):
    (tmp_path / "powerup_setup.txt").write_text(f"{ACQUIRE!r} 1500 1\n")
    result = run("fit", tmp_path / "powerup.txt")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_page(tmp_path):
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = tmp_path / "run" / corner
        folder.mkdir(parents=True)
        fit = run("fit", write_run(folder, lambda time: 18 * np.exp(-time / 4e-3)))
        (folder / "post.log").write_text(fit.stdout)
    result = run("page", tmp_path / "run", "--page", tmp_path / "page.rst",
                 "--plot", tmp_path / "page.png", "--name", "a test run")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "page.rst").read_text()
    assert "made by a test run" in text
    assert "   * - ss_cold" in text
    assert (tmp_path / "page.png").stat().st_size > 0


def test_page_needs_every_corner(tmp_path):
    (tmp_path / "run" / "tt").mkdir(parents=True)
    result = run("page", tmp_path / "run", "--page", tmp_path / "page.rst",
                 "--plot", tmp_path / "page.png", "--name", "a test run")
    assert result.returncode == 1
    assert "no such file" in result.stderr
