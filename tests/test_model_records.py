"""Tests of the model records' readers and measurements"""

import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
import model_records  # noqa: E402

# 13 mV/dB in volts per neper
SLOPE = 0.013*20.0/math.log(10.0)
INTERCEPT = 0.2


def line(amplitudes):
    return SLOPE*np.log(np.asarray(amplitudes)) + INTERCEPT


# conformance
def test_line_and_errors_from_a_known_curve():
    print("test: 13 mV/dB line, -3 dB at 0.3 mV and +1 dB at 200 mV outside the fit range")
    amplitudes = np.array([0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0, 200.0])
    volts = line(amplitudes)
    volts[1] -= 3*0.013
    volts[7] += 0.013
    slope, intercept = model_records.log_line(amplitudes, volts)
    assert model_records.slope_mv_db(slope) == pytest.approx(13.0, rel=1e-9)
    assert intercept == pytest.approx(INTERCEPT, abs=1e-12)
    errors = model_records.error_db(amplitudes, volts, slope, intercept)
    assert errors[1] == pytest.approx(-3.0, abs=1e-9)
    assert errors[7] == pytest.approx(1.0, abs=1e-9)
    assert np.allclose(errors[2:7], 0.0, atol=1e-9)
    assert errors[0] == pytest.approx(0.0, abs=1e-9)


def test_low_edge_stops_at_the_first_miss_from_the_top():
    print("test: the low edge is above a miss even when a lower amplitude is within 2 dB")
    amplitudes = np.array([0.1, 0.3, 1.0, 10.0, 100.0, 300.0])
    errors = np.array([0.5, -2.5, 1.9, 0.0, 0.0, 5.0])
    assert model_records.low_edge(amplitudes, errors) == pytest.approx(1.0)
    assert model_records.low_edge(amplitudes, np.zeros(6)) == pytest.approx(0.1)
    assert model_records.low_edge(amplitudes, [0, 0, 0, 0, 2.1, 0]) is None


def test_line_needs_a_rising_output_inside_the_fit_range():
    print("test: a falling output and too few amplitudes from 1 to 100 mV fail")
    amplitudes = np.array([1.0, 10.0, 100.0])
    with pytest.raises(model_records.RecordError):
        model_records.log_line(amplitudes, -line(amplitudes))
    with pytest.raises(model_records.RecordError):
        model_records.log_line([0.1, 0.3, 200.0], [0.1, 0.2, 0.8])


def test_worst_keeps_its_sign():
    print("test: the worst error keeps its sign")
    assert model_records.worst([[0.5, -1.5], [1.0, 0.2]]) == -1.5


# held samples
def write_held(path, rows):
    path.write_text("# amplitude_mV held_2p9ms_V held_3p9ms_V\n" + "".join(rows))
    return str(path)


def test_held_samples_read_in_order(tmp_path):
    print("test: held.txt of three channels")
    path = write_held(tmp_path / "held.txt", ["1 0.2 0.21\n", "10 0.45 0.46\n", "100 0.7 0.71\n"])
    held = model_records.read_held(path, (1.0, 10.0, 100.0))
    assert held.shape == (3, 2)
    assert held[2, 1] == pytest.approx(0.71)


def test_held_samples_missing_or_garbled_fail(tmp_path):
    print("test: missing, garbled, short or reordered held.txt fails")
    with pytest.raises(model_records.RecordError):
        model_records.read_held(str(tmp_path / "none.txt"), (1.0, 10.0, 100.0))
    garbled = write_held(tmp_path / "garbled.txt",
                         ["1 0.2 0.21\n", "10 oops 0.46\n", "100 0.7 0.71\n"])
    with pytest.raises(model_records.RecordError):
        model_records.read_held(garbled, (1.0, 10.0, 100.0))
    short = write_held(tmp_path / "short.txt", ["1 0.2 0.21\n", "10 0.45 0.46\n"])
    with pytest.raises(model_records.RecordError):
        model_records.read_held(short, (1.0, 10.0, 100.0))
    swapped = write_held(tmp_path / "swapped.txt",
                         ["10 0.45 0.46\n", "1 0.2 0.21\n", "100 0.7 0.71\n"])
    with pytest.raises(model_records.RecordError):
        model_records.read_held(swapped, (1.0, 10.0, 100.0))


# parameters and their run
def test_parameters_read_and_checked(tmp_path):
    print("test: model_parameters.txt with every required name, then garbled and short")
    values = {name: 1.0 + index for index, name in enumerate(model_records.REQUIRED)}
    good = tmp_path / "good.txt"
    good.write_text("# logamp_channel model parameters, corner tt\n"
                    + "".join(f"{name} {value:.8g}\n" for name, value in values.items()))
    assert model_records.read_parameters(str(good)) == values
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text() + "pole3 = 2250\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(str(garbled))
    short = tmp_path / "short.txt"
    short.write_text("a1 3.2\n")
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(str(short))
    with pytest.raises(model_records.RecordError):
        model_records.read_parameters(str(tmp_path / "none.txt"))


def test_missing_parameters_run_fails(tmp_path):
    print("test: a missing folder, a missing stamp and a missing corner fail")
    with pytest.raises(model_records.RecordError, match="no parameters' run"):
        model_records.Parameters(str(tmp_path / "none"), ("tt",))
    with pytest.raises(model_records.RecordError, match="run.txt"):
        model_records.Parameters(str(tmp_path), ("tt",))
    (tmp_path / "run.txt").write_text("command = signoff sim\nfolder = x\ndate = 2026-12-23\n"
                                      "commit = abc1234\nstatus = passed\n")
    with pytest.raises(model_records.RecordError, match="no corner tt"):
        model_records.Parameters(str(tmp_path), ("tt",))


def test_stamp_needs_every_line(tmp_path):
    print("test: run.txt read whole, then without its commit line and with a stray line")
    path = tmp_path / "run.txt"
    path.write_text("command = signoff sim\nfolder = x\ndate = 2026-12-23\ncommit = abc1234\n"
                    "status = exit 1, the model bench failed at tt\n")
    assert model_records.read_stamp(str(path))["status"] == "exit 1, the model bench failed at tt"
    path.write_text("command = signoff sim\nfolder = x\ndate = 2026-12-23\nstatus = passed\n")
    with pytest.raises(model_records.RecordError, match="commit"):
        model_records.read_stamp(str(path))
    path.write_text("command = signoff sim\nfolder = x\ndate = 2026-12-23\ncommit = abc1234\n"
                    "status = passed\nseed = 1\n")
    with pytest.raises(model_records.RecordError, match="garbled"):
        model_records.read_stamp(str(path))


# envfit figures
def test_figures_parsed_from_envfit_output():
    print("test: gain_200hz and err_db from envfit's printout")
    text = ("envfit: carrier 1500 Hz at 0 degrees, from carrier.txt\n"
            "err_db = 0.376\nsamples = 11\ngain_200hz = 0.682\n")
    figures = model_records.parse_figures(text, "envfit.log")
    assert model_records.need(figures, "gain_200hz", "envfit.log") == pytest.approx(0.682)
    with pytest.raises(model_records.RecordError):
        model_records.need(figures, "tau1_us", "envfit.log")
    with pytest.raises(model_records.RecordError):
        model_records.parse_figures("gain_200hz = nan\n", "envfit.log")
    with pytest.raises(model_records.RecordError):
        model_records.parse_figures("gain_200hz = 0.6x\n", "envfit.log")


# stimuli
def test_frames_leave_two_modulation_periods():
    print("test: 45 frames at 50 Hz, 15 at 200 Hz, 14 at least, two periods of judged samples")
    assert model_records.frames_for(50.0) == 45
    assert model_records.frames_for(200.0) == 15
    assert model_records.frames_for(400.0) == 14
    for frequency in model_records.MODULATION_HZ:
        frames = model_records.frames_for(frequency)
        # envfit judges frames - 4 held samples, 1 ms apart
        assert (frames - 5)*1e-3 >= 2.0/frequency - 1e-12


def source_volts(text, time, carrier_hz=1500.0):
    """Evaluate a steps channel's B-source expression at one time."""
    expression = text.split(" V = ", 1)[1]
    expression = expression.replace("{", "(").replace("}", ")").replace("m*", "e-3*")
    expression = re.sub(r"\bcarrier_hz\b", repr(carrier_hz), expression)
    return eval(expression, {"sin": math.sin, "max": max, "pi": math.pi, "time": time})


def test_steps_default_tone_is_unchanged():
    print("test: steps_replacements without a phase writes the tone as before")
    channels = model_bench.steps_replacements((1.0, 10.0))["CHANNELS"].splitlines()
    assert channels[0] == "BSRC1 src1 inn1 V = 1m*sin(2*pi*{carrier_hz}*time)"
    assert channels[4] == "BSRC2 src2 inn2 V = 10m*sin(2*pi*{carrier_hz}*time)"


@pytest.mark.parametrize("phase", [45.0, 90.0, 270.0])
def test_steps_carrier_phase_at_time_zero(phase):
    print(f"test: a {phase:g} degree carrier leads sin(2 pi f t) by {phase:g} degrees once running")
    channels = model_bench.steps_replacements((10.0,), carrier_phase=phase)["CHANNELS"]
    channel = channels.splitlines()[0]
    for time in np.linspace(0.7e-3, 3.9e-3, 9):
        expected = 10e-3*math.sin(2*math.pi*1500.0*time + math.radians(phase))
        assert source_volts(channel, time) == pytest.approx(expected, abs=1e-9)
    assert source_volts(channel, 0.0) == 0.0


def test_steps_carrier_frequency_written_in_place():
    print("test: a 1.45 kHz carrier replaces the template's carrier_hz")
    channel = model_bench.steps_replacements((1.0,), carrier_hz=1450.0)["CHANNELS"].splitlines()[0]
    assert "carrier_hz" not in channel
    time = 1.234e-3
    assert source_volts(channel, time) == pytest.approx(1e-3*math.sin(2*math.pi*1450.0*time))
