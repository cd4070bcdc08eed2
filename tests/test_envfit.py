# Tests of scripts/envfit.py

import math
import re
import time

import numpy as np
import pytest
from scipy.linalg import expm

from scriptrun import FIGURE, figures, run_script

NEPER_DB = 20 / math.log(10)
SAMPLE = re.compile(r"^sample (\d+) .* error ([-+]\d+\.\d+) dB")

STEP = 2e-6
FRAME = 1e-3
CONNECTED = 382e-6
SLOPE = 0.15
INTERCEPT = 0.55
TAUS = (400e-6, 700e-6)
VDD = 1.8


def run(*arguments):
    return run_script("envfit.py", *arguments)


def sample_errors(result):
    return {int(match.group(1)): float(match.group(2))
            for match in map(SAMPLE.match, result.stdout.splitlines()) if match}


def synthesise(frames, end_cut=0, awake=0.0, slope=SLOPE, intercept=INTERCEPT, taus=TAUS,
               connected_s=CONNECTED):
    """Record of the model itself, connected_s a frame, hold rising as the window ends."""
    period = round(FRAME / STEP)
    window = round(connected_s / STEP)
    lead = round(awake / STEP)
    count = lead + frames * period + 1 - end_cut
    moments = np.arange(count) * STEP
    position = np.arange(count) - lead
    connected = (position < 0) | (position % period < window)
    hold = ~connected

    # drive from the static law of the AM stimulus
    envelope = 50.5 * (1 + 49.5 / 50.5 * np.sin(2 * np.pi * 200 * moments))
    drive = slope * np.log(np.maximum(np.abs(envelope * np.sin(2 * np.pi * 1500 * moments)), 0.3)) \
        + intercept

    # step every pole on every connected sample, input linear across each step
    states = [drive[0]] * len(taus)
    previous = drive[0]
    out = np.empty(count)
    for index in range(count):
        if connected[index]:
            before, after = previous, drive[index]
            for pole, tau in enumerate(taus):
                decay = math.exp(-STEP / tau)
                ramp = tau / STEP * (1 - decay)
                state = decay * states[pole] + (1 - decay) * before + (after - before) * (1 - ramp)
                before, after = states[pole], state
                states[pole] = state
            previous = drive[index]
        out[index] = states[-1] if not hold[index] or not hold[index - 1] else out[index - 1]
    return moments, connected, hold, out


def write_record(path, moments, connected, hold, out, header=False):
    isolate = np.where(connected, 0.0, VDD)
    held = np.where(hold, VDD, 0.0)
    table = np.column_stack([moments, isolate, moments, held, moments, out])
    with open(path, "w") as handle:
        if header:
            handle.write(" time v(isolate) time v(hold) time v(out)\n")
        np.savetxt(handle, table, fmt="% .8e")
    return path


def bump(moments, hold, out, sample, error_db):
    """Shift one held sample by error_db, input-referred."""
    rising = np.flatnonzero(hold[1:] & ~hold[:-1]) + 1
    falling = np.flatnonzero(~hold[1:] & hold[:-1]) + 1
    start = rising[sample]
    end = falling[falling > start][0]
    shifted = out.copy()
    shifted[start:end] += SLOPE * error_db / NEPER_DB
    return shifted


def steady_gain(taus, frequency=200.0, connected_s=CONNECTED):
    """Held-sample gain of the duty-cycled cascade in steady state, by matrix exponentials."""
    poles = len(taus)
    system = np.diag([-1 / tau for tau in taus]) + np.diag([1 / tau for tau in taus[1:]], -1)
    entry = np.zeros(poles)
    entry[0] = 1 / taus[0]
    omega = 2 * np.pi * frequency
    decay = expm(system * connected_s)
    forced = np.linalg.solve(1j * omega * np.eye(poles) - system,
                             (np.exp(1j * omega * connected_s) * np.eye(poles) - decay) @ entry)
    state = np.linalg.solve(np.eye(poles) - decay * np.exp(-1j * omega * FRAME), forced)
    return abs(state[-1])


@pytest.fixture(scope="module")
def record():
    # the last hold is cut off by the end of the record
    return synthesise(16, end_cut=100)


@pytest.fixture(scope="module")
def clean_run(record, tmp_path_factory):
    path = write_record(tmp_path_factory.mktemp("clean") / "am.txt", *record)
    started = time.monotonic()
    result = run(path, "-v")
    return result, time.monotonic() - started


def fitted_taus(found):
    names = sorted((name for name in found if re.fullmatch(r"tau\d+_us", name)),
                   key=lambda name: int(name[3:-3]))
    return [found[name] * 1e-6 for name in names]


def test_recovers_model(clean_run):
    result, seconds = clean_run
    found = figures(result)
    assert found["err_db"] < 0.02
    assert found["samples"] == 13
    assert found["c_mv_per_db"] == pytest.approx(SLOPE / NEPER_DB * 1000, rel=0.02)
    assert found["d_v"] == pytest.approx(INTERCEPT, abs=0.01)
    fitted = sorted([found["tau1_us"], found["tau2_us"]])
    assert fitted[0] == pytest.approx(TAUS[0] * 1e6, rel=0.1)
    assert fitted[1] == pytest.approx(TAUS[1] * 1e6, rel=0.1)
    assert "1 dropped" in result.stdout
    assert seconds < 10


def test_gain_200hz(clean_run):
    found = figures(clean_run[0])
    fitted = (found["tau1_us"] * 1e-6, found["tau2_us"] * 1e-6)
    assert found["gain_200hz"] == pytest.approx(steady_gain(fitted), rel=0.005)
    assert found["gain_200hz"] == pytest.approx(steady_gain(TAUS), rel=0.02)


# a long first window once led the fit into a double pole with C about halved
def test_split_poles_after_long_wake(tmp_path):
    taus = (150e-6, 1500e-6)
    path = write_record(tmp_path / "am.txt", *synthesise(14, awake=3e-3, taus=taus))
    found = figures(run(path))
    assert found["err_db"] < 0.02
    assert found["c_mv_per_db"] == pytest.approx(SLOPE / NEPER_DB * 1000, rel=0.02)
    fitted = sorted([found["tau1_us"], found["tau2_us"]])
    assert fitted[0] == pytest.approx(taus[0] * 1e6, rel=0.1)
    assert fitted[1] == pytest.approx(taus[1] * 1e6, rel=0.1)


# three distinct poles over one ripple period a frame, as the window sequencer connects them
THREE = (60e-6, 120e-6, 240e-6)
WINDOW = 333e-6


@pytest.fixture(scope="module")
def three_pole_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("three")
    path = write_record(folder / "am.txt", *synthesise(16, taus=THREE, connected_s=WINDOW))
    return figures(run(path, "--poles", 3))


def test_recovers_three_poles(three_pole_run):
    found = three_pole_run
    assert found["err_db"] < 0.02
    assert found["c_mv_per_db"] == pytest.approx(SLOPE / NEPER_DB * 1000, rel=0.02)
    assert fitted_taus(found) == pytest.approx(THREE, rel=0.1)
    assert found["gain_200hz"] == pytest.approx(steady_gain(THREE, connected_s=WINDOW), rel=0.02)


# the middle pole twice as slow must come back as such, with its lower gain
def test_one_pole_off_by_two(three_pole_run, tmp_path):
    slower = (THREE[0], 2 * THREE[1], THREE[2])
    path = write_record(tmp_path / "am.txt", *synthesise(16, taus=slower, connected_s=WINDOW))
    found = figures(run(path, "--poles", 3))
    assert fitted_taus(found) == pytest.approx(sorted(slower), rel=0.1)
    assert fitted_taus(found) != pytest.approx(fitted_taus(three_pole_run), rel=0.3)
    assert found["gain_200hz"] == pytest.approx(steady_gain(slower, connected_s=WINDOW), rel=0.02)
    assert found["gain_200hz"] < three_pole_run["gain_200hz"] - 0.02


# eight equal poles near 2.1 kHz, the shape of the built filter
def test_eight_poles(tmp_path):
    taus = (76e-6,) * 8
    path = write_record(tmp_path / "am.txt", *synthesise(16, taus=taus, connected_s=WINDOW))
    started = time.monotonic()
    found = figures(run(path, "--poles", 8))
    assert time.monotonic() - started < 30
    assert found["err_db"] < 0.05
    assert len(fitted_taus(found)) == 8
    assert found["gain_200hz"] == pytest.approx(steady_gain(taus, connected_s=WINDOW), rel=0.02)


# a two-pole model of a three-pole record misses, so the pole count matters
def test_too_few_poles_show(tmp_path):
    path = write_record(tmp_path / "am.txt", *synthesise(16, taus=THREE, connected_s=WINDOW))
    found = figures(run(path, "--poles", 1))
    assert found["err_db"] > 0.05


# one pole alone gives a different gain, so a lost pole shows
def test_gain_reference_is_two_poles():
    assert steady_gain(TAUS) < 0.9 * steady_gain((TAUS[0], 1e-9))


@pytest.mark.parametrize("error_db", [1.0, -1.0])
def test_one_bad_sample(record, tmp_path, error_db):
    moments, connected, hold, out = record
    path = write_record(tmp_path / "am.txt", moments, connected, hold,
                        bump(moments, hold, out, 9, error_db))
    result = run(path, "-v")
    found = figures(result)
    errors = sample_errors(result)

    # four fitted parameters soak up part of a lone 1 dB miss among 13 samples
    assert 0.6 < found["err_db"] < 1.05
    judged = {index: error for index, error in errors.items() if index >= 2}
    assert max(judged, key=lambda index: abs(judged[index])) == 9
    assert math.copysign(1, errors[9]) == math.copysign(1, error_db)


@pytest.mark.parametrize("larger_first", [True, False])
def test_worst_of_two(record, tmp_path, larger_first):
    moments, connected, hold, out = record
    early, late = (1.0, 0.4) if larger_first else (0.4, 1.0)
    shifted = bump(moments, hold, bump(moments, hold, out, 3, early), 14, late)
    result = run(write_record(tmp_path / "am.txt", moments, connected, hold, shifted), "-v")
    found = figures(result)
    errors = sample_errors(result)
    worst = 3 if larger_first else 14
    judged = {index: error for index, error in errors.items() if index >= 2}
    assert max(judged, key=lambda index: abs(judged[index])) == worst
    assert found["err_db"] == pytest.approx(abs(errors[worst]), abs=0.006)


def test_carrier_file(record, tmp_path):
    path = write_record(tmp_path / "am.txt", *record)
    carrier = tmp_path / "carrier.txt"
    carrier.write_text("carrier_phase = 0\ncarrier_hz = 1500\n")
    assert figures(run(path, "--carrier-file", carrier))["err_db"] < 0.02

    # a wrong carrier read from the file must show in the fit
    carrier.write_text("carrier_phase = 30\ncarrier_hz = 1500\n")
    assert figures(run(path, "--carrier-file", carrier))["err_db"] > 0.1


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("carrier_phase = 0\n", "no carrier_hz"),
    ("carrier_phase = 0\ncarrier_hz = fast\n", "not a number"),
    ("carrier_phase 0\ncarrier_hz = 1500\n", "garbled"),
])
def test_bad_carrier_file(record, tmp_path, text, words):
    path = write_record(tmp_path / "am.txt", *(column[:600] for column in record))
    carrier = tmp_path / "carrier.txt"
    carrier.write_text(text)
    expect_failure(run(path, "--carrier-file", carrier), words)


def test_missing_carrier_file(record, tmp_path):
    path = write_record(tmp_path / "am.txt", *(column[:600] for column in record))
    expect_failure(run(path, "--carrier-file", tmp_path / "absent.txt"), "no such file")


def test_header_and_plot(record, tmp_path):
    path = write_record(tmp_path / "am.txt", *record, header=True)
    picture = tmp_path / "am.png"
    found = figures(run(path, "--plot", picture, "--fit-start"))
    assert found["err_db"] < 0.05
    assert picture.stat().st_size > 1000


def expect_failure(result, words):
    assert result.returncode != 0
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and message[0].startswith("envfit: error:")
    assert words in message[0]
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_missing_file(tmp_path):
    expect_failure(run(tmp_path / "absent.txt"), "no such file")


def test_empty_file(tmp_path):
    path = tmp_path / "am.txt"
    path.write_text("")
    expect_failure(run(path), "empty")


@pytest.mark.parametrize("line, words", [
    ("1e-3 0 1e-3 0 1e-3", "garbled"),
    ("1e-3 0 1e-3 0 1e-3 0.5 7", "garbled"),
    ("1e-3 0 1e-3 0 1e-3 0.5V", "garbled"),
    ("1e-3 0 1e-3 0 1e-3 nan", "NaN or inf"),
])
def test_bad_line(record, tmp_path, line, words):
    path = write_record(tmp_path / "am.txt", *(column[:600] for column in record))
    lines = path.read_text().splitlines()
    lines[300] = line
    path.write_text("\n".join(lines) + "\n")
    expect_failure(run(path), words)


def test_too_few_samples(tmp_path):
    path = write_record(tmp_path / "am.txt", *synthesise(5))
    expect_failure(run(path), "at least 6")


def test_too_few_points(record, tmp_path):
    path = write_record(tmp_path / "am.txt", *(column[:5] for column in record))
    expect_failure(run(path), "points")


def test_isolate_stuck(record, tmp_path):
    moments, connected, hold, out = record
    path = write_record(tmp_path / "am.txt", moments, np.ones_like(connected), hold, out)
    expect_failure(run(path), "isolate never switches")


@pytest.mark.parametrize("option, words", [("--min-mv=0", "positive"), ("--max-mv=-5", "positive"),
                                           ("--poles=0", "--poles"), ("--poles=40", "--poles")])
def test_bad_amplitude(record, tmp_path, option, words):
    path = write_record(tmp_path / "am.txt", *(column[:600] for column in record))
    expect_failure(run(path, option), words)
