# Tests of scripts/datasheet_plots.py

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
TONES = 10 ** (np.arange(-3, 9) / 4)
LINES = {"tt": (0.110, 0.190), "ss_cold": (0.091, 0.166), "ff_hot": (0.133, 0.215)}
FIT = re.compile(r"conformance (\w+): C = ([-\d.e+]+) V per neper .* D = ([-\d.e+]+) V")
PLOTS = ("transfer.png", "wake.png", "am_response.png", "noise_density.png", "layout.png")
EXTRACTED = "* The cells of the bench\n* la_core, extracted by Magic\n"


def run(folder, *extra):
    arguments = ["--run", folder / "run", "--name", "the test run of commit 0000000",
                 "--records", folder / "records",
                 "--layout", folder / "layout.png", "--out", folder / "plots", *extra]
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def bench_folder(folder, bench, corner):
    path = folder / "run" / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "cells.spice").write_text(EXTRACTED)
    return path


def write_tones(folder):
    for corner, (slope, intercept) in LINES.items():
        # lift the tones below 1 mV, which the fit must leave out
        values = slope * np.log(TONES) + intercept + np.where(TONES < 0.99, 0.05, 0.0)
        lines = ["# amplitude_mV  OUT_V (last carrier-period mean)"]
        lines += [f"{amplitude:.4g} {value:.7f}" for amplitude, value in zip(TONES, values)]
        (bench_folder(folder, "conformance", corner) / "tones.txt").write_text("\n".join(lines)
                                                                              + "\n")


def write_wake(folder):
    moments = np.arange(7.3e-3, 8.15e-3, 1e-6)
    enable = np.where((moments > 7.4e-3) & (moments < 8.0e-3), 0.0, 1.8)
    hold = np.where((moments > 7.4e-3) & (moments < 8.02e-3), 1.8, 0.0)
    steady, slope = 0.44, 0.0127
    out1 = steady + 0.01 * np.exp(-np.maximum(moments - 8.0e-3, 0) / 10e-6)
    out2 = steady - 0.005 * np.exp(-np.maximum(moments - 8.0e-3, 0) / 10e-6)
    out3 = steady + 0.001 * np.sin(2 * np.pi * 3000 * moments)
    lines = [f"# steady_v {steady}", f"# slope_v_per_db {slope}",
             " time  v(enable)  v(hold)  v(out1)  v(out2)  v(out3)"]
    lines += [" ".join(f"{value:.8e}" for value in row)
              for row in zip(moments, enable, hold, out1, out2, out3)]
    (bench_folder(folder, "wake", "tt") / "wake.txt").write_text("\n".join(lines) + "\n")


def write_am(folder):
    step = 2e-6
    moments = np.arange(round(5e-3 / step)) * step
    position = np.round(moments / step).astype(int) % 500
    isolate = np.where(position < 167, 0.0, 1.8)
    hold = np.where((position >= 170) & (position < 480), 1.8, 0.0)
    out = 0.4 + 0.1 * np.sin(2 * np.pi * 200 * moments)
    rows = [f"{t:.10e} {i:.10e} {t:.10e} {h:.10e} {t:.10e} {o:.10e}"
            for t, i, h, o in zip(moments, isolate, hold, out)]
    path = bench_folder(folder, "channel_am", "tt")
    (path / "am.txt").write_text("\n".join(rows) + "\n")
    (path / "carrier.txt").write_text("carrier_phase = 0\ncarrier_hz = 1500\n")


def write_noise(folder):
    frequency = np.linspace(10, 10e3, 200)
    for corner in CORNERS:
        density = 60e-9 * np.sqrt(1 + 300 / frequency)
        path = bench_folder(folder, "noise", corner)
        (path / "noise_density.txt").write_text(
            "\n".join(f" {f:.8e}  {d:.8e} " for f, d in zip(frequency, density)) + "\n")
        (path / "run.log").write_text("Note: no compatibility mode selected\n"
                                      "vn_uvrms = 7.100000e+00\nvn_sim_uvrms = 6.9e+00\n")


@pytest.fixture
def folder(tmp_path):
    write_tones(tmp_path)
    write_wake(tmp_path)
    write_am(tmp_path)
    write_noise(tmp_path)
    (tmp_path / "records").mkdir()
    picture = np.zeros((40, 60, 3))
    picture[10:30, 20:40] = (0.2, 0.6, 0.3)
    Image.fromarray((picture * 255).astype(np.uint8)).save(tmp_path / "layout.png")
    return tmp_path


def test_fit_of_known_tones(folder):
    result = run(folder, "--only", "transfer")
    assert result.returncode == 0, result.stderr
    fits = {match.group(1): (float(match.group(2)), float(match.group(3)))
            for match in map(FIT.search, result.stdout.splitlines()) if match}
    assert set(fits) == set(CORNERS)
    for corner, (slope, intercept) in LINES.items():
        assert fits[corner][0] == pytest.approx(slope, rel=1e-4)
        assert fits[corner][1] == pytest.approx(intercept, rel=1e-4)
    assert "tones.txt" in result.stdout
    assert (folder / "plots" / "transfer.png").is_file()


def test_every_plot_written(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        path = folder / "plots" / name
        image = Image.open(path)
        assert image.format == "PNG"
        assert image.size == (600, 400)
        assert path.stat().st_size < 100_000
        assert image.info.get("Software") == "scripts/datasheet_plots.py"
    for name in ("tones.txt", "wake.txt", "am.txt", "carrier.txt", "noise_density.txt",
                 "layout.png"):
        assert name in result.stdout


def test_model_curve_drawn(folder):
    lines = ["# Generated by scripts/model_records.py from the Verilog-A model",
             "corner,amplitude_mV,out_V,error_dB"]
    lines += [f"tt,{amplitude:.4g},{0.11 * math.log(amplitude) + 0.19:.6f},0.1"
              for amplitude in (1, 10, 100)]
    (folder / "records" / "model_transfer.csv").write_text("\n".join(lines) + "\n")
    result = run(folder, "--only", "transfer")
    assert result.returncode == 0, result.stderr
    assert "model tt: 3 points" in result.stdout
    assert "have no corner ss_cold" in result.stdout


@pytest.mark.parametrize("path, text, words", [
    ("run/spec/conformance/ss_cold/tones.txt", "# tones\n1 0.19\n3.162 O.31\n", "not a number"),
    ("run/spec/conformance/tt/tones.txt", "1 0.19 0.2\n", "garbled line"),
    ("run/spec/wake/tt/wake.txt", "# steady_v 0.44\n time v(out1)\n", "no '# slope_v_per_db"),
    ("run/spec/noise/ff_hot/noise_density.txt", "10 1e-7\n20 nan\n", "NaN"),
    ("records/model_transfer.csv", "corner,amplitude_mV,out_V\ntt,1,0.2\n", "garbled header"),
    ("records/model_transfer.csv", "# records\ncorner,amplitude_mV,out_V,error_dB\n", "no data"),
    ("records/model_transfer.csv", "corner,amplitude_mV,out_V,error_dB\ntt,1,0.2\n", "garbled"),
])
def test_garbled_file_fails(folder, path, text, words):
    (folder / path).write_text(text)
    result = run(folder)
    assert result.returncode == 1
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and message[0].startswith("datasheet_plots: error:")
    assert Path(path).name in message[0] and words in message[0]


def test_missing_file_fails(folder):
    (folder / "run" / "spec" / "noise" / "ss_cold" / "noise_density.txt").unlink()
    result = run(folder)
    assert result.returncode == 1
    assert "noise/ss_cold/noise_density.txt: no such file" in result.stderr


def test_missing_corner_fails(folder):
    for path in (folder / "run" / "spec" / "conformance" / "ff_hot").iterdir():
        path.unlink()
    (folder / "run" / "spec" / "conformance" / "ff_hot").rmdir()
    result = run(folder, "--only", "transfer")
    assert result.returncode == 1
    assert "no run of bench conformance at ff_hot" in result.stderr


def test_caption_names_the_run_not_the_folder(folder):
    result = run(folder, "--only", "transfer")
    assert result.returncode == 0, result.stderr
    caption = Image.open(folder / "plots" / "transfer.png").info.get("Description", "")
    assert "the test run of commit 0000000" in caption
    assert str(folder) not in caption and "run/spec" not in caption


def test_empty_name_fails(folder):
    arguments = ["--run", folder / "run", "--name", " ", "--records", folder / "records",
                 "--layout", folder / "layout.png", "--out", folder / "plots"]
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "--name is empty" in result.stdout + result.stderr
