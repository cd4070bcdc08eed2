# Tests of scripts/logfit.py

import math

import numpy as np
import pytest

from scriptrun import FIGURE, figures, run_script

NEPER_DB = 20 / math.log(10)
SLOPE = 0.15
INTERCEPT = 0.55

# quarter decades from 0.18 to 100 mV, the conformance bench's tones
TONES = 10 ** (np.arange(-3, 9) / 4)


def run(*arguments):
    return run_script("logfit.py", *arguments)


def write_points(path, amplitudes, errors_db, order=None):
    values = SLOPE * (np.log(amplitudes) + np.asarray(errors_db) / NEPER_DB) + INTERCEPT
    order = range(len(amplitudes)) if order is None else order
    lines = ["# amplitude_mV value_V", ""]
    lines += [f"{amplitudes[index]:.6g} {values[index]:.9f}" for index in order]
    path.write_text("\n".join(lines) + "\n")
    return path


def tone_errors(bumps):
    errors = np.zeros(TONES.size)
    for amplitude, error in bumps.items():
        errors[np.argmin(abs(TONES - amplitude))] = error
    return errors


def expect_failure(result, words):
    assert result.returncode != 0
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and message[0].startswith("logfit: error:")
    assert words in message[0]
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


# a bump at 10 mV balanced at 1 and 100 mV leaves the fitted line in place
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("worst_first", [True, False])
def test_conformance_bump(tmp_path, sign, worst_first):
    errors = tone_errors({10: 1.5 * sign, 1: -0.75 * sign, 100: -0.75 * sign})
    middle = int(np.argmin(abs(TONES - 10)))
    others = [index for index in range(TONES.size) if index != middle]
    order = [middle] + others if worst_first else others + [middle]
    result = run("conformance", write_points(tmp_path / "tones.txt", TONES, errors, order))
    found = figures(result)

    assert found["err_db"] == pytest.approx(1.5, abs=0.05)
    assert found["slope_mv_per_db"] == pytest.approx(SLOPE / NEPER_DB * 1000, rel=1e-3)
    assert found["intercept_v"] == pytest.approx(INTERCEPT, abs=1e-4)
    assert found["low_edge_mv"] == pytest.approx(TONES[0], rel=1e-3)
    assert f"tone 10.000 mV  V {SLOPE * (math.log(10) + sign * 1.5 / NEPER_DB) + INTERCEPT:.4f}  " \
           f"error {sign * 1.5:+.2f} dB" in result.stdout


def test_conformance_exact_line(tmp_path):
    found = figures(run("conformance", write_points(tmp_path / "tones.txt", TONES,
                                                    np.zeros(TONES.size))))
    assert found["err_db"] == pytest.approx(0, abs=1e-4)
    assert found["slope_mv_per_db"] == pytest.approx(17.2694, abs=1e-3)


# tones below 1 mV count for the low edge but not for the fit
def test_low_edge_below_range(tmp_path):
    errors = tone_errors({10 ** -0.75: -3.0, 10 ** -0.5: 1.9, 10 ** -0.25: -1.0})
    found = figures(run("conformance", write_points(tmp_path / "tones.txt", TONES, errors)))
    assert found["err_db"] == pytest.approx(0, abs=1e-4)
    assert found["low_edge_mv"] == pytest.approx(10 ** -0.5, rel=1e-3)


# a miss inside the range lifts the edge above it even though lower tones pass
def test_low_edge_above_a_miss(tmp_path):
    errors = tone_errors({10: 2.5, 1: -1.25, 100: -1.25})
    found = figures(run("conformance", write_points(tmp_path / "tones.txt", TONES, errors)))
    assert found["err_db"] == pytest.approx(2.5, abs=0.05)
    assert found["low_edge_mv"] == pytest.approx(10 ** 1.25, rel=1e-3)


def test_low_edge_when_top_misses(tmp_path):
    errors = tone_errors({1: 2.2, 100: 2.2, 10: -4.4})
    found = figures(run("conformance", write_points(tmp_path / "tones.txt", TONES, errors)))
    assert found["err_db"] == pytest.approx(4.4, abs=0.05)
    assert found["low_edge_mv"] == 100


# three channels at 1, 10 and 100 mV, spread only at 10 mV so the line stays put
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("worst_first", [True, False])
def test_steps_worst_sample(tmp_path, sign, worst_first):
    amplitudes = np.repeat([1.0, 10.0, 100.0], 3)
    errors = np.zeros(9)
    errors[3:6] = np.array([1.2, -0.9, -0.3]) * sign
    order = [3, 0, 1, 2, 6, 7, 8, 4, 5] if worst_first else [0, 1, 2, 4, 5, 6, 7, 8, 3]
    result = run("steps", write_points(tmp_path / "held.txt", amplitudes, errors, order))
    found = figures(result)

    assert found["err_db"] == pytest.approx(1.2, abs=0.05)
    assert found["slope_mv_per_db"] == pytest.approx(SLOPE / NEPER_DB * 1000, rel=1e-3)
    assert found["intercept_v"] == pytest.approx(INTERCEPT, abs=1e-4)
    assert "amplitude 10.000 mV  3 samples" in result.stdout
    assert f"worst error {sign * 1.2:+.2f} dB" in result.stdout


def test_plot(tmp_path):
    picture = tmp_path / "conformance.png"
    figures(run("conformance", write_points(tmp_path / "tones.txt", TONES, np.zeros(TONES.size)),
                "--plot", picture))
    assert picture.stat().st_size > 1000


@pytest.mark.parametrize("mode", ["conformance", "steps"])
def test_missing_file(tmp_path, mode):
    expect_failure(run(mode, tmp_path / "absent.txt"), "no such file")


@pytest.mark.parametrize("mode", ["conformance", "steps"])
def test_empty_file(tmp_path, mode):
    path = tmp_path / "empty.txt"
    path.write_text("")
    expect_failure(run(mode, path), "empty")


@pytest.mark.parametrize("mode", ["conformance", "steps"])
@pytest.mark.parametrize("line, words", [
    ("10 0.9 0.1", "garbled"),
    ("10", "garbled"),
    ("10 0.9V", "garbled"),
    ("-10 0.9", "not positive"),
    ("0 0.9", "not positive"),
    ("10 nan", "NaN or inf"),
    ("inf 0.9", "NaN or inf"),
])
def test_bad_line(tmp_path, mode, line, words):
    path = tmp_path / "points.txt"
    path.write_text(f"1 0.2\n3 0.4\n{line}\n100 0.9\n")
    expect_failure(run(mode, path), words)


def test_comments_only(tmp_path):
    path = tmp_path / "tones.txt"
    path.write_text("# nothing\n\n")
    expect_failure(run("conformance", path), "no data lines")


def test_too_few_tones_in_range(tmp_path):
    amplitudes = np.array([0.3, 0.5, 1.0, 100.0, 200.0])
    path = write_points(tmp_path / "tones.txt", amplitudes, np.zeros(amplitudes.size))
    expect_failure(run("conformance", path), "at least 3")


def test_one_step_amplitude(tmp_path):
    path = write_points(tmp_path / "held.txt", np.array([10.0, 10.0, 10.0]), [0.1, 0.0, -0.1])
    expect_failure(run("steps", path), "at least 2")


def test_falling_output(tmp_path):
    path = tmp_path / "tones.txt"
    path.write_text("1 0.9\n10 0.5\n100 0.2\n")
    expect_failure(run("conformance", path), "not rise")
