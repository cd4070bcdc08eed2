#!/usr/bin/env python3
# Envelope-model fit of held samples

import argparse
import math
import os
import sys

# Keep BLAS on one thread: signoff runs many of these at once and every matrix here is small.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter

from fitio import FitError, data_lines, figure

NEPER_DB = 20 / math.log(10)
HOLD_SETTLE_S = 2e-6
TAU_MIN_S = 10e-6
TAU_MAX_S = 20e-3
TAU_START_S = 530e-6
MIN_ROWS = 10
MIN_SAMPLES = 6
MAX_POLES = 12

DESCRIPTION = """\
Fit the duty-cycled envelope model to a channel_am record and report how far every
held sample of OUT is from it.

The record is ngspice wrdata output of isolate, hold and OUT after linearize, six
columns a line: t isolate t hold t out. The threshold of isolate and of hold is the
midpoint of the column's minimum and maximum. The filter is connected while isolate
is low. Every rising edge of hold starts a held sample, the mean of OUT over the
held interval after its first 2 us. A held interval that the record cuts off is
dropped.

The model drives --poles real poles in cascade (tau1 to tauK) with the static log
law of the instantaneous input, s = C ln(max(|x|, x_floor)) + D, x in mV. Each
pole integrates only while the filter is connected and is frozen otherwise: every
connected grid sample is one step of dt. The states start at the static level of
the first connected sample (or are fitted, with --fit-start). A held sample is
compared with the last pole's state at the instant hold rose. C, D and the time
constants are fitted by least squares to every held sample after the first --skip.
The fit starts from the best equal poles of a coarse scan of 10 us to 20 ms and
from the best split into two groups of equal poles, and is polished over every
time constant. err_db is the largest |sample - model| / C in dB over those samples.
The time constants are printed in rising order.

gain_200hz is the held-sample gain of the fitted filter alone at the AM frequency:
a unit sinusoid drives it through the same connected windows, and a sinusoid at the
AM frequency is fitted to its held samples after the first --skip, with the
filter's free responses in the fit so that its start-up transient is removed.

The stimulus is x(t) = a(t) sin(2 pi fc t + carrier phase), with
a(t) = A0 (1 + m sin(2 pi fm t + AM phase)) swinging from --min-mv to --max-mv and
phases in degrees at t = 0 of the record.

Figures are printed as "name = value". Any input or fit problem ends the script
with a non-zero exit and a one-line message on stderr."""


def read_record(path):
    rows = []
    for number, text, fields in data_lines(path):
        if len(fields) != 6:
            raise FitError(f"{path}:{number}: garbled line, expected 6 columns "
                           f"(t isolate t hold t out) but found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            # allow the vector names that wr_vecnames writes on top
            if not rows and not any(is_number(field) for field in fields):
                continue
            raise FitError(f"{path}:{number}: garbled line, not a number in '{text}'")
        if not all(math.isfinite(value) for value in row):
            raise FitError(f"{path}:{number}: NaN or inf in '{text}'")
        rows.append(row)

    if not rows:
        raise FitError(f"{path}: no data lines")
    if len(rows) < MIN_ROWS:
        raise FitError(f"{path}: {len(rows)} points, at least {MIN_ROWS} are needed")
    data = np.array(rows)
    time = data[:, 0]

    # check the grid
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0:
        raise FitError(f"{path}: time does not increase")
    if max(np.max(np.abs(data[:, column] - time)) for column in (2, 4)) > 0.01 * step:
        raise FitError(f"{path}: the three time columns differ")
    if np.max(np.abs(np.diff(time) - step)) > 0.01 * step:
        raise FitError(f"{path}: time steps are not uniform, run linearize before wrdata")

    # rebuild time from the step because wrdata rounds it
    time = time[0] + step * np.arange(time.size)
    return time, step, data[:, 1], data[:, 3], data[:, 5]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def threshold(column, name, path):
    low, high = np.min(column), np.max(column)
    if high - low < 1e-3:
        raise FitError(f"{path}: {name} never switches (stays at {low:.3g} V)")
    return (low + high) / 2


def find_holds(time, step, hold, out, level):
    """Edge time, grid index of the first high sample and mean OUT of each held interval."""
    high = hold > level
    rising = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    falling = np.flatnonzero(~high[1:] & high[:-1]) + 1
    holds = []
    dropped = 0
    for index in rising:
        later = falling[falling > index]
        if later.size == 0:
            dropped += 1
            continue
        edge = time[index - 1] + (level - hold[index - 1]) / (hold[index] - hold[index - 1]) * step
        first = np.searchsorted(time, edge + HOLD_SETTLE_S - 1e-6 * step)
        first = max(first, index)
        if first >= later[0]:
            dropped += 1
            continue
        holds.append((edge, index, np.mean(out[first:later[0]])))
    return holds, dropped


def stimulus(time, options):
    mean = (options.max_mv + options.min_mv) / 2
    depth = (options.max_mv - options.min_mv) / (options.max_mv + options.min_mv)
    envelope = mean * (1 + depth * np.sin(2 * np.pi * options.am_hz * time
                                          + np.radians(options.am_phase)))
    carrier = np.sin(2 * np.pi * options.carrier_hz * time + np.radians(options.carrier_phase))
    return envelope * carrier, envelope


def pole(tau, step):
    """First-order pole, exact for an input linear between grid samples."""
    decay = math.exp(-step / tau)
    ramp = tau / step * -math.expm1(-step / tau)
    return np.array([1 - ramp, ramp - decay]), np.array([1.0, -decay])


class DutyFilter:
    """Poles in cascade that integrate only on connected samples."""

    def __init__(self, time, step, connected, holds):
        self.step = step
        self.time = time[connected]
        count = np.cumsum(connected)
        edges = np.array([hold[0] for hold in holds])
        after = np.array([hold[1] for hold in holds])
        self.weight = (edges - time[after - 1]) / step
        # index into the connected samples with the start state in front
        self.before = count[after - 1]
        self.after = count[after]
        self.count = count

    def run(self, drive, taus, start, previous):
        """Connected-sample response from pole states start, last input previous."""
        signal = drive
        for tau, state in zip(taus, start):
            numerator, denominator = pole(tau, self.step)
            initial = [numerator[1] * previous - denominator[1] * state]
            signal = lfilter(numerator, denominator, signal, zi=initial)[0]
            previous = state
        return signal

    def at_holds(self, response, start):
        extended = np.concatenate([[start], response])
        return (1 - self.weight) * extended[self.before] + self.weight * extended[self.after]

    def on_grid(self, response, start):
        return np.concatenate([[start], response])[self.count]


def clip_taus(logs):
    return tuple(sorted(float(np.clip(math.exp(value), TAU_MIN_S, TAU_MAX_S)) for value in logs))


def model_basis(model, level, taus, fit_start):
    """Held-sample responses that C, D and the start level scale."""
    poles = len(taus)
    if not fit_start:
        begin = level[0]
        response = model.run(level, taus, (begin,) * poles, begin)
        return np.column_stack([model.at_holds(response, begin), np.ones(model.weight.size)])
    columns = []
    for drive, begin in ((level, 0.0), (np.ones_like(level), 0.0), (np.zeros_like(level), 1.0)):
        columns.append(model.at_holds(model.run(drive, taus, (begin,) * poles, begin), begin))
    return np.column_stack(columns)


def solve_linear(model, level, samples, judged, taus, fit_start):
    basis = model_basis(model, level, taus, fit_start)[judged]
    linear, *_ = np.linalg.lstsq(basis, samples[judged], rcond=None)
    return linear, float(np.sum((basis @ linear - samples[judged]) ** 2))


def scan_starts(model, level, samples, judged, poles, fit_start):
    """Best equal poles, and best split into two groups of equal poles, of a coarse grid."""
    grid = np.geomspace(TAU_MIN_S, TAU_MAX_S, 25)
    equal = []
    for tau in grid:
        linear, cost = solve_linear(model, level, samples, judged, (tau,) * poles, fit_start)
        if linear[0] > 0:
            equal.append((cost, tau))
    starts = []
    if equal:
        tau = min(equal)[1]
        # spread equal poles a little, because a common time constant has no gradient apart
        starts.append(tuple(tau * np.geomspace(0.8, 1.25, poles)) if poles > 1 else (tau,))
    if poles > 1:
        first = (poles + 1) // 2
        split = []
        for high in range(grid.size):
            for low in range(high):
                taus = (grid[high],) * first + (grid[low],) * (poles - first)
                linear, cost = solve_linear(model, level, samples, judged, taus, fit_start)
                if linear[0] > 0:
                    split.append((cost, taus))
        if split:
            taus = np.array(min(split)[1])
            starts.append(tuple(taus * np.geomspace(0.9, 1.1, poles)))
    if not starts:
        starts.append((TAU_START_S,) * poles)
    return starts


def fit(model, level, samples, judged, poles, fit_start):
    """C, D, the poles and perhaps the start level, as (linear, taus, predicted, evaluations)."""
    lower = np.full(poles, math.log(TAU_MIN_S))
    upper = np.full(poles, math.log(TAU_MAX_S))

    # fit the time constants with C, D and the start solved directly at every step
    def residual(logs):
        basis = model_basis(model, level, clip_taus(logs), fit_start)
        linear, *_ = np.linalg.lstsq(basis[judged], samples[judged], rcond=None)
        return (basis @ linear - samples)[judged]

    best = None
    evaluations = 0
    for taus in scan_starts(model, level, samples, judged, poles, fit_start):
        start = np.clip(np.log(taus), lower + 1e-9, upper - 1e-9)
        try:
            result = least_squares(residual, start, bounds=(lower, upper), x_scale=1.0,
                                   diff_step=1e-4, max_nfev=200 * poles)
        except (ValueError, np.linalg.LinAlgError) as error:
            raise FitError(f"the fit failed: {error}")
        evaluations += result.nfev
        if result.status > 0 and np.all(np.isfinite(result.x)) and np.isfinite(result.cost):
            if best is None or result.cost < best.cost:
                best = result
    if best is None:
        raise FitError(f"the fit did not converge after {evaluations} evaluations "
                       f"({result.message})")

    taus = clip_taus(best.x)
    linear, _ = solve_linear(model, level, samples, judged, taus, fit_start)
    if linear[0] <= 0:
        raise FitError(f"the fit found a slope C of {linear[0]:.3g} V, not a positive one")
    predicted = model_basis(model, level, taus, fit_start) @ linear
    return linear, taus, predicted, evaluations


def held_gain(model, taus, frequency, judged, hold_times):
    """Held-sample gain of the filter alone for a unit sinusoid."""
    phase = 2 * np.pi * frequency
    drive = np.sin(phase * model.time)
    begin = (drive[0],) * len(taus)
    response = model.at_holds(model.run(drive, taus, begin, drive[0]), drive[0])

    # fit the sinusoid beside the free responses of every pole
    columns = [np.sin(phase * hold_times), np.cos(phase * hold_times)]
    silent = np.zeros_like(drive)
    for pole in range(len(taus)):
        start = tuple(float(index == pole) for index in range(len(taus)))
        free = model.run(silent, taus, start, 0.0)
        columns.append(model.at_holds(free, start[-1]))
    basis = np.column_stack(columns)[judged]
    solution, *_ = np.linalg.lstsq(basis, response[judged], rcond=None)
    return math.hypot(solution[0], solution[1])


def plot(path, time, out, model_trace, hold_times, samples, predicted, judged, envelope):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_handle, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(9, 6))
    milliseconds = time * 1e3
    upper.plot(milliseconds, out, color="tab:gray", lw=0.8, label="OUT")
    upper.plot(milliseconds, model_trace, color="tab:orange", lw=0.8, label="model")
    upper.plot(hold_times[judged] * 1e3, samples[judged], "o", color="tab:blue",
               label="held samples")
    upper.plot(hold_times[~judged] * 1e3, samples[~judged], "o", mfc="none", color="tab:blue",
               label="skipped")
    upper.plot(hold_times * 1e3, predicted, "x", color="tab:red", label="model at hold")
    upper.set_ylabel("V")
    upper.legend(fontsize="small")
    upper.grid(True, alpha=0.3)

    lower.plot(milliseconds, 20 * np.log10(envelope), color="tab:green")
    lower.set_xlabel("time (ms)")
    lower.set_ylabel("input envelope (dB re 1 mV)")
    lower.grid(True, alpha=0.3)

    figure_handle.tight_layout()
    try:
        figure_handle.savefig(path, dpi=120)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: cannot write the plot: {error}")
    finally:
        plt.close(figure_handle)
    print(f"envfit: plot written to {path}")


def read_carrier(path):
    """Carrier phase and frequency from the lines "carrier_phase = X" and "carrier_hz = Y"."""
    values = {}
    for number, text, fields in data_lines(path):
        if len(fields) != 3 or fields[1] != "=" or fields[0] not in ("carrier_phase", "carrier_hz"):
            raise FitError(f"{path}:{number}: garbled line '{text}'")
        try:
            values[fields[0]] = float(fields[2])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in '{text}'")
    for name in ("carrier_phase", "carrier_hz"):
        if name not in values:
            raise FitError(f"{path}: no {name} line")
    return values["carrier_phase"], values["carrier_hz"]


def check_options(options):
    if not (options.min_mv > 0 and options.max_mv > 0):
        raise FitError("amplitudes must be positive")
    if options.max_mv < options.min_mv:
        raise FitError("--max-mv is below --min-mv")
    if options.x_floor <= 0:
        raise FitError("--x-floor must be positive")
    if options.carrier_hz <= 0 or options.am_hz <= 0:
        raise FitError("frequencies must be positive")
    if options.skip < 0:
        raise FitError("--skip must not be negative")
    if not 1 <= options.poles <= MAX_POLES:
        raise FitError(f"--poles must be from 1 to {MAX_POLES}")
    values = (options.min_mv, options.max_mv, options.x_floor, options.carrier_hz, options.am_hz,
              options.carrier_phase, options.am_phase)
    if not all(math.isfinite(value) for value in values):
        raise FitError("NaN or inf in the options")


def envfit(options):
    if options.carrier_file:
        options.carrier_phase, options.carrier_hz = read_carrier(options.carrier_file)
        print(f"envfit: carrier {options.carrier_hz:g} Hz at {options.carrier_phase:g} degrees, "
              f"from {options.carrier_file}")
    check_options(options)
    time, step, isolate, hold, out = read_record(options.file)

    # find the connected windows and held samples
    connected = isolate < threshold(isolate, "isolate", options.file)
    holds, dropped = find_holds(time, step, hold, out, threshold(hold, "hold", options.file))
    windows = np.count_nonzero(connected[1:] & ~connected[:-1]) + int(connected[0])
    print(f"envfit: {time.size} points at {step * 1e6:.3g} us, {windows} connected windows, "
          f"{len(holds)} held samples ({dropped} dropped) read from {options.file}")
    if not connected.any():
        raise FitError(f"{options.file}: isolate is never low")
    judged = np.arange(len(holds)) >= options.skip
    if judged.sum() < MIN_SAMPLES:
        raise FitError(f"{options.file}: {judged.sum()} held samples after skipping "
                       f"{options.skip}, "
                       f"at least {MIN_SAMPLES} are needed")
    hold_times = np.array([hold[0] for hold in holds])
    samples = np.array([hold[2] for hold in holds])

    # fit the model
    signal, envelope = stimulus(time, options)
    level = np.log(np.maximum(np.abs(signal[connected]), options.x_floor))
    model = DutyFilter(time, step, connected, holds)
    print(f"envfit: fitting {options.poles} poles to {judged.sum()} held samples", flush=True)
    linear, taus, predicted, evaluations = fit(model, level, samples, judged, options.poles,
                                               options.fit_start)
    slope, intercept = linear[:2]
    errors = (samples - predicted) / slope * NEPER_DB
    rms = math.sqrt(np.mean(errors[judged] ** 2))
    print(f"envfit: fit converged after {evaluations} evaluations, rms error {rms:.3f} dB")
    for index, tau in enumerate(taus, 1):
        if tau <= TAU_MIN_S * 1.001 or tau >= TAU_MAX_S * 0.999:
            print(f"envfit: tau{index} ended at its bound of {tau * 1e6:.0f} us")

    if options.verbose:
        for index, (moment, sample, value, error) in enumerate(zip(hold_times, samples, predicted,
                                                                    errors)):
            note = "" if judged[index] else "  (skipped)"
            print(f"sample {index}  hold {moment * 1e3:.3f} ms  OUT {sample:.4f} V  "
                  f"model {value:.4f} V  error {error:+.2f} dB{note}")

    gain = held_gain(model, taus, options.am_hz, judged, hold_times)

    figure("err_db", np.max(np.abs(errors[judged])))
    figure("samples", float(judged.sum()))
    figure("c_mv_per_db", slope / NEPER_DB * 1000)
    figure("d_v", intercept)
    for index, tau in enumerate(taus, 1):
        figure(f"tau{index}_us", tau * 1e6)
    figure("gain_200hz", gain)

    if options.plot:
        begin = linear[2] if options.fit_start else slope * level[0] + intercept
        response = model.run(slope * level + intercept, taus, (begin,) * len(taus), begin)
        plot(options.plot, time, out, model.on_grid(response, begin), hold_times, samples,
             predicted, judged, envelope)


def main():
    parser = argparse.ArgumentParser(prog="envfit.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file", help="wrdata record: t isolate t hold t out")
    parser.add_argument("--carrier-hz", type=float, default=1500.0, help="carrier (default 1500)")
    parser.add_argument("--am-hz", type=float, default=200.0, help="AM frequency (default 200)")
    parser.add_argument("--min-mv", type=float, default=1.0,
                        help="lowest amplitude, mV peak (default 1)")
    parser.add_argument("--max-mv", type=float, default=100.0,
                        help="highest amplitude, mV peak (default 100)")
    parser.add_argument("--carrier-phase", type=float, default=0.0,
                        help="carrier phase at t = 0, degrees (default 0)")
    parser.add_argument("--carrier-file", metavar="FILE",
                        help="read carrier_phase and carrier_hz from FILE (the bench writes it)")
    parser.add_argument("--am-phase", type=float, default=0.0,
                        help="AM phase at t = 0, degrees (default 0)")
    parser.add_argument("--x-floor", type=float, default=0.3,
                        help="floor of |x| in the log law, mV (default 0.3)")
    parser.add_argument("--poles", type=int, default=2,
                        help="poles of the filter model (default 2)")
    parser.add_argument("--skip", type=int, default=2,
                        help="held samples left out of the fit and the error (default 2)")
    parser.add_argument("--fit-start", action="store_true",
                        help="fit the filter's start level instead of the static level")
    parser.add_argument("-v", "--verbose", action="store_true", help="print every held sample")
    parser.add_argument("--plot", metavar="PNG", help="draw OUT, the model and the input envelope")
    options = parser.parse_args()

    try:
        envfit(options)
    except FitError as error:
        print(f"envfit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
