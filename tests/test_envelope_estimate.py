# Tests of scripts/envelope_estimate.py

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "envelope_estimate.py"
sys.path.insert(0, str(ROOT / "scripts"))

import envelope_estimate as estimate  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (-?\d+(\.\d*)?)$")
CLAUSEN_PEAK = 1.01494


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, result.stdout.splitlines()) if match}


def stepped_gain(taus, step=1e-6, frames=40, skip=20):
    """Held-sample gain by stepping the cascade through each window, fitted as a sinusoid."""
    states = np.zeros(len(taus))
    window = round(estimate.WINDOW_S / step)
    times, samples = [], []
    for frame in range(frames):
        start = frame * estimate.FRAME_S
        for index in range(window):
            drive = math.sin(2 * math.pi * estimate.AM_HZ * (start + (index + 0.5) * step))
            for pole, tau in enumerate(taus):
                states[pole] += (drive - states[pole]) * -math.expm1(-step / tau)
                drive = states[pole]
        times.append(start + window * step)
        samples.append(states[-1])
    times, samples = np.array(times[skip:]), np.array(samples[skip:])
    omega = 2 * math.pi * estimate.AM_HZ
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return math.hypot(solution[0], solution[1])


# a slow single pole leaves the Clausen-shaped ripple of the integrated law
# The floor of the law trims its high harmonics, which lowers the peak by about 3 %.
def test_ripple_of_slow_pole():
    tau = 50 / (2 * math.pi * 2 * estimate.CARRIER_HZ)
    expected = CLAUSEN_PEAK * estimate.NEPER_DB / 50
    assert estimate.ripple_db([tau]) == pytest.approx(expected, rel=0.05)
    assert estimate.ripple_db([tau / 2]) == pytest.approx(2 * estimate.ripple_db([tau]), rel=0.02)


@pytest.mark.parametrize("taus", [(300e-6,), (76e-6, 76e-6, 76e-6), (60e-6, 240e-6)])
def test_gain_against_stepping(taus):
    assert estimate.held_gain(taus) == pytest.approx(stepped_gain(taus), rel=0.01)


# one pole twice as slow costs gain that the estimate must show
def test_gain_falls_with_a_slow_pole():
    fast = estimate.held_gain((76e-6,) * 4)
    slow = estimate.held_gain((152e-6,) + (76e-6,) * 3)
    assert slow < fast - 0.03
    assert slow == pytest.approx(stepped_gain((152e-6,) + (76e-6,) * 3), rel=0.01)


def test_sections_equal_poles():
    tau = 10e6 * 7.58e-12
    hz = 1 / (2 * math.pi * tau)
    by_sections = figures(run("--sections", "10,7.58", "10,7.58"))
    by_poles = figures(run("--poles", 2, "--hz", hz))
    assert by_sections == pytest.approx(by_poles, rel=1e-3)
    assert by_sections["ripple_ff_hot_db"] > by_sections["ripple_tt_db"] > \
        by_sections["ripple_ss_cold_db"]


def test_measured_poles(tmp_path):
    hz = 2100.0
    path = tmp_path / "poles.txt"
    path.write_text("".join(f"pole_hz = {hz}\n" for _ in range(8)))
    measured = figures(run("--measured", path))
    by_poles = figures(run("--poles", 8, "--hz", hz))
    assert measured["estimate_gain_200hz"] == pytest.approx(by_poles["gain_200hz"], rel=1e-3)
    assert measured["estimate_ripple_db"] == pytest.approx(by_poles["ripple_tt_db"], rel=1e-3)


@pytest.mark.parametrize("text, words", [
    ("", "no poles"),
    ("pole_hz 2100\n", "garbled"),
    ("pole_hz = fast\n", "not a number"),
    ("pole_hz = -3\n", "positive"),
])
def test_bad_measured_file(tmp_path, text, words):
    path = tmp_path / "poles.txt"
    path.write_text(text)
    result = run("--measured", path)
    assert result.returncode != 0
    assert words in result.stderr


def test_table_lists_every_count():
    result = run("--table")
    assert result.returncode == 0
    rows = [line.split() for line in result.stdout.splitlines() if re.match(r"^\s+\d+\s", line)]
    assert [int(row[0]) for row in rows] == list(range(3, 11))


@pytest.mark.parametrize("arguments, words", [
    ((), "give"),
    (("--poles", 0, "--hz", 2000), "--poles"),
    (("--poles", 4, "--hz", -1), "--hz"),
    (("--sections", "10"), "R,C"),
    (("--sections", "10,pF"), "numbers"),
    (("--sections", "10,-7"), "positive"),
])
def test_bad_input(arguments, words):
    result = run(*arguments)
    assert result.returncode != 0
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and message[0].startswith("estimate: error:")
    assert words in message[0]
