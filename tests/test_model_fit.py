"""Tests of the model parameter fits"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_fit  # noqa: E402


def write_pairs(path, x, columns):
    data = np.column_stack([np.column_stack([x, column]) for column in columns])
    np.savetxt(path, data)
    return str(path)


# stage law
def test_stage_recovers_gain_and_limit():
    print("test: stage law from a tanh with gain 3.2 and limit 0.27 V")
    v_in = 0.3*np.sin(np.linspace(0.0, 2.0*np.pi, 400))
    gain, limit = model_fit.fit_stage(v_in, model_fit.stage(v_in, 3.2, 0.27))
    assert gain == pytest.approx(3.2, rel=1e-3)
    assert limit == pytest.approx(0.27, rel=1e-3)


def test_stage_tells_a_doubled_load():
    print("test: a stage with twice the load resistance has twice the limit and gain")
    v_in = np.linspace(-0.6, 0.6, 400)
    gain, limit = model_fit.fit_stage(v_in, model_fit.stage(v_in, 6.4, 0.54))
    assert gain == pytest.approx(6.4, rel=1e-3)
    assert limit == pytest.approx(0.54, rel=1e-3)


def test_stage_rejects_an_inverting_or_dead_stage():
    print("test: an inverting stage and a dead one fail")
    v_in = np.linspace(-0.3, 0.3, 200)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_stage(v_in, -model_fit.stage(v_in, 3.2, 0.27))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_stage(v_in, np.zeros_like(v_in))


# rectifier law
def test_rectifier_recovers_its_law():
    print("test: rectifier law with floor 0.5 nA, 15 nA, knee 74 mV, shape 1.0")
    v = np.linspace(-0.4, 0.4, 401)
    truth = (0.5e-9, 15e-9, 0.074, 1.0)
    floor, peak, knee, shape = model_fit.fit_rectifier(v, model_fit.rectifier(v, *truth))
    assert floor == pytest.approx(0.5e-9, rel=1e-3)
    assert peak == pytest.approx(15e-9, rel=2e-3)
    assert knee == pytest.approx(0.074, rel=1e-2)
    assert shape == pytest.approx(1.0, rel=2e-2)


def test_rectifier_sweep_order_does_not_matter():
    print("test: a sweep from + to - gives the same law")
    v = np.linspace(0.4, -0.4, 401)
    current = model_fit.rectifier(v, 0.4e-9, 12e-9, 0.19, 1.65)
    floor, peak, knee, shape = model_fit.fit_rectifier(v, current)
    assert peak == pytest.approx(12e-9, rel=2e-3)
    assert knee == pytest.approx(0.19, rel=1e-2)


def test_rectifier_rejects_a_sweep_that_misses_zero():
    print("test: a sweep on one side of zero fails")
    v = np.linspace(0.01, 0.4, 100)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_rectifier(v, model_fit.rectifier(v, 0.5e-9, 15e-9, 0.074, 1.0))


def test_rectifier_carrier_recovers_its_law():
    print("test: matched law from carrier means of a law with 15 nA, knee 74 mV, shape 1.2")
    amplitudes = np.array([2, 5, 10, 20, 35, 50, 75, 100, 150, 200, 300, 400])*1e-3
    truth = (0.5e-9, 15e-9, 0.074, 1.2)
    means = [model_fit.carrier_mean(a, *truth) for a in amplitudes]
    peak, knee, shape = model_fit.fit_rectifier_carrier(amplitudes, means, 0.5e-9,
                                                        (12e-9, 0.1, 1.0))
    assert peak == pytest.approx(15e-9, rel=1e-3)
    assert knee == pytest.approx(0.074, rel=1e-2)
    assert shape == pytest.approx(1.2, rel=2e-2)


def test_rectifier_carrier_mean_of_a_known_law():
    print("test: a hard-limited law averages to its peak, a linear one to 2/pi of its peak, half for twice the knee")
    assert model_fit.carrier_mean(1.0, 0.0, 10e-9, 1e-4, 1.0) == pytest.approx(10e-9, rel=1e-3)
    small = model_fit.carrier_mean(1e-3, 0.0, 10e-9, 0.1, 1.0)
    assert small == pytest.approx(10e-9*1e-2*2/np.pi, rel=1e-3)
    assert model_fit.carrier_mean(1e-3, 0.0, 10e-9, 0.2, 1.0) == pytest.approx(small/2, rel=1e-3)


def test_rectifier_carrier_with_a_stage_limit():
    print("test: a limited input saturates at the law's value at the limit, and the fit sees it")
    limit = 0.25
    hard = model_fit.carrier_mean(100.0, 0.0, 10e-9, 0.07, 1.0, limit)
    assert hard == pytest.approx(float(model_fit.rectifier(limit, 0.0, 10e-9, 0.07, 1.0)), rel=2e-3)
    amplitudes = np.array([2, 5, 10, 20, 50, 100, 200, 400, 1000, 3000])*1e-3
    truth = (0.3e-9, 11e-9, 0.069, 1.1)
    means = [model_fit.carrier_mean(a, *truth, limit) for a in amplitudes]
    peak, knee, _ = model_fit.fit_rectifier_carrier(amplitudes, means, 0.3e-9, (12e-9, 0.08, 1.0),
                                                    limit)
    assert peak == pytest.approx(11e-9, rel=1e-3)
    assert knee == pytest.approx(0.069, rel=1e-2)


def test_rectifier_carrier_order_and_bad_input():
    print("test: amplitudes in either order give one law; too few, or falling means, fail")
    amplitudes = np.array([400, 200, 100, 50, 20, 10, 5])*1e-3
    means = [model_fit.carrier_mean(a, 0.4e-9, 13e-9, 0.08, 1.0) for a in amplitudes]
    peak, _, _ = model_fit.fit_rectifier_carrier(amplitudes, means, 0.4e-9, (15e-9, 0.07, 1.0))
    assert peak == pytest.approx(13e-9, rel=1e-3)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_rectifier_carrier(amplitudes[:3], means[:3], 0.4e-9, (15e-9, 0.07, 1.0))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_rectifier_carrier(amplitudes, means[::-1], 0.4e-9, (15e-9, 0.07, 1.0))
    with pytest.raises(model_fit.FitError):
        model_fit.fit_rectifier_carrier(amplitudes, [np.nan]*len(means), 0.4e-9,
                                        (15e-9, 0.07, 1.0))


def test_output_conductance_sign():
    print("test: less current at the higher SUM level is a positive loss")
    v = np.linspace(-0.4, 0.4, 81)
    low = model_fit.rectifier(v, 0.5e-9, 15e-9, 0.074, 1.0)
    assert model_fit.output_conductance(v, low, 0.99*low, 0.2, 0.9) == pytest.approx(0.01/0.7)
    assert model_fit.output_conductance(v, low, 1.01*low, 0.2, 0.9) < 0.0


# envelope
def test_envelope_recovers_r_sum_and_follower():
    print("test: R_SUM of 10 Mohm and a follower with a 4 mV offset above a 30 mV floor")
    current = np.linspace(0.0, 160e-9, 81)
    law = (0.004, -0.006, -0.001, 0.002, -0.001, 0.03, 0.02)
    columns = [10e6*current]
    for _ in range(10):
        columns.append(model_fit.follower(columns[-1], *law))
    r_sum, follower, span = model_fit.fit_envelope(current, np.column_stack(columns))
    assert r_sum == pytest.approx(10e6, rel=1e-6)
    check = np.linspace(0.1, 1.2, 12)
    assert np.allclose(model_fit.follower(check, *follower), model_fit.follower(check, *law),
                       atol=2e-4)
    assert span[0] == pytest.approx(0.0, abs=1e-9)


def test_envelope_needs_eleven_nodes():
    print("test: an envelope sweep with ten nodes fails")
    current = np.linspace(0.0, 160e-9, 81)
    with pytest.raises(model_fit.FitError):
        model_fit.fit_envelope(current, np.column_stack([10e6*current]*10))


# track-and-hold
def test_track_hold_charge_and_leak():
    print("test: -0.7 mV pedestal and +0.3 mV droop on 3 pF over 600 us")
    levels = np.array([0.2, 0.45, 0.7])
    q0, q1, i0, g = model_fit.fit_track_hold(levels, [-0.7e-3]*3, [0.3e-3]*3, 2e-12, 1e-12,
                                             600e-6)
    assert q0 == pytest.approx(2.1e-15)
    assert q1 == pytest.approx(0.0, abs=1e-20)
    assert i0 == pytest.approx(-1.5e-12)
    assert g == pytest.approx(0.0, abs=1e-20)


# error against the transistors
def test_log_slope_and_error():
    print("test: slope of 0.1 V per neper, and a model 5 mV high is 0.43 dB high")
    amplitudes = [1.0, 10.0, 100.0]
    volts = [0.1*np.log(x) + 0.2 for x in amplitudes]
    slope, intercept = model_fit.log_slope(amplitudes, volts)
    assert slope == pytest.approx(0.1)
    assert intercept == pytest.approx(0.2)
    errors = model_fit.error_db(np.array(volts) + 0.005, volts, slope)
    assert errors == pytest.approx([0.4343]*3, rel=1e-3)
    assert model_fit.error_db([0.1], [0.105], slope)[0] < 0.0


def test_log_slope_rejects_a_falling_output():
    print("test: an output that falls with the input fails")
    with pytest.raises(model_fit.FitError):
        model_fit.log_slope([1.0, 10.0, 100.0], [0.6, 0.4, 0.2])


# files
def test_read_columns(tmp_path):
    print("test: wrdata pairs are read; a wrong column count fails")
    x = np.linspace(0.0, 1.0, 5)
    path = write_pairs(tmp_path / "pairs.txt", x, [x, 2*x])
    read_x, columns = model_fit.read_columns(path, 2)
    assert np.allclose(columns[:, 1], 2*x)
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns(path, 3)


def test_read_garbled_and_missing(tmp_path):
    print("test: a garbled file and a missing one fail")
    path = tmp_path / "garbled.txt"
    path.write_text("0.0 1.0\n0.5 oops\n1.0 2.0\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_columns(str(path), 1)
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(str(tmp_path / "absent.txt"), 2)
    table = tmp_path / "table.txt"
    table.write_text("# a b\n1 2\n3 nan\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(str(table), 2)
