"""Channel model parameters from block runs, and the model's error against the transistors"""

import numpy as np
from scipy.optimize import curve_fit

from fitio import FitError
from logfit import NEPER_DB as DB_PER_NEPER
from logfit import fit_line


def read_columns(path, columns):
    """Read a wrdata file of (x, y) pairs; return x and the y columns as an array."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: cannot read ({error})") from error
    if data.shape[0] < 3 or data.shape[1] != 2*columns:
        raise FitError(f"{path}: expected {2*columns} columns of data, found {data.shape[1]} "
                       f"in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: holds values that are not numbers")
    return data[:, 0], data[:, 1::2]


def read_table(path, columns, rows=None):
    """Read a whitespace table with '#' comments and a fixed column count."""
    try:
        data = np.loadtxt(path, ndmin=2, comments="#")
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: cannot read ({error})") from error
    if data.shape[1] != columns or (rows is not None and data.shape[0] != rows):
        raise FitError(f"{path}: expected {rows or 'some'} rows of {columns} columns, "
                       f"found {data.shape[0]} of {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: holds values that are not numbers")
    return data


def stage(v, gain, limit):
    return limit*np.tanh(gain*v/limit)


def fit_stage(v_in, v_out):
    """Gain and limit of one limiting stage from its instantaneous input and output."""
    span = np.max(np.abs(v_out))
    if span <= 0.0 or np.max(np.abs(v_in)) <= 0.0:
        raise FitError("stage: no signal at its input or output")
    guesses = [(g, span) for g in (1.5, 3.0, 6.0, 12.0)]
    start = min(guesses, key=lambda p: np.sum((stage(v_in, *p) - v_out)**2))
    try:
        (gain, limit), _ = curve_fit(stage, v_in, v_out, p0=start)
    except RuntimeError as error:
        raise FitError(f"stage: the tanh law does not fit ({error})") from error
    if gain <= 1.0 or limit <= 0.0:
        raise FitError(f"stage: gain {gain:.3g} and limit {limit:.3g} are not a limiting stage")
    return float(gain), float(abs(limit))


def rectifier(v, floor, peak, knee, shape):
    u = np.tanh((np.abs(v)/knee + 1e-12)**shape)**(1.0/shape)
    return np.sqrt(floor**2 + (peak*u)**2)


def fit_rectifier(v, current):
    """Floor, saturation, knee and knee shape of a full-wave rectifier's output current."""
    order = np.argsort(v)
    v = v[order]
    current = current[order]
    if v[0] > 0.0 or v[-1] < 0.0:
        raise FitError("rectifier: the sweep does not cross zero input")
    floor = float(np.interp(0.0, v, current))
    peak = float(np.max(current))
    if peak <= floor or floor < 0.0:
        raise FitError(f"rectifier: output {floor:.3g} A at zero and {peak:.3g} A at most "
                       "is not a rectifier")
    half = abs(v[np.argmin(np.abs(current - 0.5*(floor + peak)))])
    scaled = current/peak
    try:
        (height, knee, shape), _ = curve_fit(
            lambda x, h, k, s: rectifier(x, floor/peak, h, k, s), v, scaled,
            p0=[1.0, 1.5*half + 1e-3, 1.2], bounds=([0.5, 1e-4, 0.5], [2.0, 10.0, 5.0]))
    except RuntimeError as error:
        raise FitError(f"rectifier: the law does not fit ({error})") from error
    return floor, float(height*peak), float(knee), float(shape)


def carrier_mean(amplitude, floor, peak, knee, shape, limit=None, points=256):
    """Mean of the rectifier law over one period of a sine, limited as a stage limits it."""
    phase = (np.arange(points) + 0.5)/points*2.0*np.pi
    v = amplitude*np.sin(phase)
    if limit is not None:
        v = limit*np.tanh(v/limit)
    return float(np.mean(rectifier(v, floor, peak, knee, shape)))


def fit_rectifier_carrier(amplitudes, means, floor, start, limit=None):
    """Saturation, knee and knee shape of a rectifier from its mean outputs under carrier inputs.

    Each input is a sine of the given amplitude, through limit*tanh(v/limit) when a limit is given.
    The floor comes from the DC sweep and start is a (peak, knee, shape) guess, usually the DC law.
    A detector whose gate capacitance holds back each half wave at the crossings gives less than its
    DC law at the carrier, the more so on a limited stage's steep edges, and this law reproduces
    its carrier-rate means instead.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    means = np.asarray(means, dtype=float)
    if len(amplitudes) < 4 or len(means) != len(amplitudes):
        raise FitError(f"rectifier carrier: needs four or more amplitudes with a mean each, found "
                       f"{len(amplitudes)} and {len(means)}")
    if np.any(amplitudes <= 0.0) or not np.all(np.isfinite(means)) or np.any(means <= floor):
        raise FitError("rectifier carrier: amplitudes must be positive and means above the floor")
    order = np.argsort(amplitudes)
    if means[order][-1] <= means[order][0]:
        raise FitError("rectifier carrier: the mean output does not rise with the amplitude")
    scale = float(np.max(means))

    def law(a, peak, knee, shape):
        return np.array([carrier_mean(x, floor/scale, peak, knee, shape, limit) for x in a])

    peak0, knee0, shape0 = start
    try:
        (peak, knee, shape), _ = curve_fit(
            law, amplitudes, means/scale, p0=[peak0/scale, knee0, shape0],
            bounds=([0.5, 1e-4, 0.5], [4.0, 10.0, 5.0]))
    except RuntimeError as error:
        raise FitError(f"rectifier carrier: the law does not fit ({error})") from error
    worst = np.max(np.abs(law(amplitudes, peak, knee, shape) - means/scale))
    if worst > 0.02:
        raise FitError(f"rectifier carrier: the law misses a mean by {100*worst:.1f}% of the largest")
    return float(peak*scale), float(knee), float(shape)


def output_conductance(v, low, high, sum_low, sum_high):
    """Fractional loss of rectifier output per volt on SUM, from saturated currents."""
    strong = np.abs(v) > 0.75*np.max(np.abs(v))
    ratio = np.mean(high[strong])/np.mean(low[strong])
    return float((1.0 - ratio)/(sum_high - sum_low))


def follower(v, o0, o1, o2, o3, o4, base, soft):
    u = v + o0 + v*(o1 + v*(o2 + v*(o3 + v*o4)))
    return u + soft*np.log1p(np.exp((base - u)/soft))


def fit_envelope(current, nodes):
    """R_SUM and the follower law from the static sweep of the sum current.

    nodes holds E1 to E9, ENV and DRIVE in columns. Every follower is taken to follow one law,
    its input plus a quartic error above a soft floor, fitted up to the input at which the
    first follower leaves that law by 10 mV, which is the top of the span.
    """
    if nodes.shape[1] != 11:
        raise FitError(f"envelope: expected 11 nodes, found {nodes.shape[1]}")
    e1 = nodes[:, 0]
    linear = (current > 5e-9) & (e1 < 1.0)
    if np.count_nonzero(linear) < 3:
        raise FitError("envelope: too few points on E1 to fit R_SUM")
    r_sum = np.polyfit(current[linear], e1[linear], 1)[0]
    if r_sum <= 0.0:
        raise FitError(f"envelope: R_SUM of {r_sum:.3g} ohm")

    # find the top of the span, where a follower first stops tracking its input
    inputs = nodes[:, :-1].reshape(-1, order="F")
    outputs = nodes[:, 1:].reshape(-1, order="F")
    error = outputs - inputs
    middle = (inputs > 0.1) & (inputs < 0.6)
    if np.count_nonzero(middle) < 3:
        raise FitError("envelope: the sweep does not reach 0.1 to 0.6 V")
    lost = (np.abs(error - np.median(error[middle])) > 0.01) & (inputs > 0.3)
    high = float(np.min(inputs[lost])) if lost.any() else float(np.max(inputs))
    inside = inputs <= high
    inputs = inputs[inside]
    outputs = outputs[inside]
    try:
        law, _ = curve_fit(follower, inputs, outputs, p0=[0.0, 0.0, 0.0, 0.0, 0.0, 0.02, 0.02],
                           bounds=([-0.2, -1.0, -1.0, -1.0, -1.0, -0.5, 1e-3],
                                   [0.2, 1.0, 1.0, 1.0, 1.0, 0.5, 0.2]))
    except RuntimeError as error:
        raise FitError(f"envelope: the follower law does not fit ({error})") from error
    worst = np.max(np.abs(follower(inputs, *law) - outputs))
    if worst > 0.002:
        raise FitError(f"envelope: the follower law misses a section by {1e3*worst:.1f} mV")
    return float(r_sum), tuple(float(x) for x in law), (float(np.min(inputs)), high)


def fit_track_hold(levels, pedestals, droops, c_hold, c_load, hold_time):
    """Pedestal charge and droop current of the track-and-hold, linear in the held level."""
    c_total = c_hold + c_load
    if c_total <= 0.0:
        raise FitError(f"track_hold: hold capacitance {c_hold:.3g} F")
    charge = -np.asarray(pedestals)*c_total
    leak = -np.asarray(droops)*c_total/hold_time
    q1, q0 = np.polyfit(levels, charge, 1)
    g, i0 = np.polyfit(levels, leak, 1)
    return float(q0), float(q1), float(i0), float(g)


def log_slope(amplitudes, volts):
    """Slope C and intercept D of volts = C ln(x) + D, least squares."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < 2 or np.any(amplitudes <= 0.0):
        raise FitError("log slope: needs two or more positive amplitudes")
    slope, intercept = fit_line(amplitudes, np.asarray(volts, dtype=float))
    return float(slope), float(intercept)


def error_db(model, transistors, slope):
    """Model minus transistors, input-referred through the log slope, in dB."""
    return (np.asarray(model, dtype=float) - np.asarray(transistors, dtype=float))/slope*DB_PER_NEPER
