#!/usr/bin/env python3
# Log-law fit of channel tones

import argparse
import math
import os
import sys

# Keep BLAS on one thread: signoff runs many of these at once and every matrix here is small.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from fitio import FitError, data_lines, figure

NEPER_DB = 20 / math.log(10)
FIT_LOW_MV = 1.0
FIT_HIGH_MV = 100.0
RANGE_TOLERANCE = 1e-3
EDGE_LIMIT_DB = 2.0

DESCRIPTION = """\
Fit V = C ln(x) + D to a channel's output against its input amplitude x (mV peak)
and report the conformance error (V - (C ln x + D)) / C in dB.

Input: one point a line, "amplitude_mV value_V", whitespace separated. Blank lines
and lines starting with # are skipped.

conformance: one steady tone a line. C and D are fitted over the tones from 1 to
100 mV. err_db is the largest error over those tones. low_edge_mv is the lowest
tone x such that every tone from x up to 100 mV, tones below 1 mV included, is
within 2 dB of the 1 to 100 mV fit. If the top tone misses, low_edge_mv is 100.

steps: held samples of several channels, so an amplitude may repeat. C and D are
fitted over every line, and err_db is the largest error over every line.

Figures are printed as "name = value". Any input or fit problem ends the script
with a non-zero exit and a one-line message on stderr."""


def read_points(path):
    amplitudes = []
    values = []
    for number, text, fields in data_lines(path):
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: garbled line, expected 'amplitude_mV value_V' "
                           f"but found {len(fields)} fields")
        try:
            amplitude, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: garbled line, not a number in '{text}'")
        if not (math.isfinite(amplitude) and math.isfinite(value)):
            raise FitError(f"{path}:{number}: NaN or inf in '{text}'")
        if amplitude <= 0:
            raise FitError(f"{path}:{number}: amplitude {fields[0]} mV is not positive")
        amplitudes.append(amplitude)
        values.append(value)

    if not amplitudes:
        raise FitError(f"{path}: no data lines")
    return np.array(amplitudes), np.array(values)


def fit_line(amplitudes, values):
    matrix = np.column_stack([np.log(amplitudes), np.ones_like(amplitudes)])
    (slope, intercept), *_ = np.linalg.lstsq(matrix, values, rcond=None)
    if not (math.isfinite(slope) and math.isfinite(intercept)):
        raise FitError("the fit did not converge")
    if slope <= 0:
        raise FitError(f"fitted slope C is {slope:.4g} V per neper, so the output does not rise "
                       "with the input")
    return slope, intercept


def error_db(amplitudes, values, slope, intercept):
    return (values - (slope * np.log(amplitudes) + intercept)) / slope * NEPER_DB


def in_fit_range(amplitudes):
    low = FIT_LOW_MV * (1 - RANGE_TOLERANCE)
    high = FIT_HIGH_MV * (1 + RANGE_TOLERANCE)
    return (amplitudes >= low) & (amplitudes <= high)


def low_edge(amplitudes, errors):
    """Lowest tone from which every tone up to the top of the range conforms."""
    below_top = amplitudes <= FIT_HIGH_MV * (1 + RANGE_TOLERANCE)
    order = np.argsort(-amplitudes[below_top], kind="stable")
    edge = None
    for amplitude, error in zip(amplitudes[below_top][order], errors[below_top][order]):
        if abs(error) > EDGE_LIMIT_DB:
            break
        edge = amplitude
    return edge


def plot(path, amplitudes, values, slope, intercept, errors, fitted, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_handle, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 6))
    span = np.geomspace(amplitudes.min(), amplitudes.max(), 200)
    upper.semilogx(span, slope * np.log(span) + intercept, "-", color="tab:gray", label="fit")
    upper.semilogx(amplitudes[fitted], values[fitted], "o", color="tab:blue", label="fitted points")
    if not fitted.all():
        upper.semilogx(amplitudes[~fitted], values[~fitted], "o", mfc="none", color="tab:blue",
                       label="outside fit")
    upper.set_ylabel("V")
    upper.set_title(title)
    upper.legend()
    upper.grid(True, which="both", alpha=0.3)

    lower.semilogx(amplitudes, errors, "o", color="tab:red")
    lower.axhline(EDGE_LIMIT_DB, color="tab:gray", ls="--")
    lower.axhline(-EDGE_LIMIT_DB, color="tab:gray", ls="--")
    lower.set_xlabel("amplitude (mV peak)")
    lower.set_ylabel("error (dB)")
    lower.grid(True, which="both", alpha=0.3)

    figure_handle.tight_layout()
    try:
        figure_handle.savefig(path, dpi=120)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: cannot write the plot: {error}")
    finally:
        plt.close(figure_handle)
    print(f"logfit: plot written to {path}")


def conformance(arguments):
    amplitudes, values = read_points(arguments.file)
    fitted = in_fit_range(amplitudes)
    distinct = np.unique(amplitudes[fitted]).size
    print(f"logfit: {amplitudes.size} tones read from {arguments.file}, {distinct} distinct "
          "from 1 to 100 mV")
    if distinct < 3:
        raise FitError(f"{arguments.file}: {distinct} distinct tones from 1 to 100 mV, at least 3 "
                       "are needed")

    # fit over 1 to 100 mV, judge every tone
    slope, intercept = fit_line(amplitudes[fitted], values[fitted])
    errors = error_db(amplitudes, values, slope, intercept)
    for index in np.argsort(amplitudes, kind="stable"):
        note = "" if fitted[index] else "  (outside fit)"
        print(f"tone {amplitudes[index]:.3f} mV  V {values[index]:.4f}  "
              f"error {errors[index]:+.2f} dB{note}")

    edge = low_edge(amplitudes, errors)
    if edge is None:
        print(f"logfit: the top tone is off by more than {EDGE_LIMIT_DB:g} dB, "
              f"low edge set to {FIT_HIGH_MV:g} mV")
        edge = FIT_HIGH_MV

    figure("err_db", np.max(np.abs(errors[fitted])))
    figure("slope_mv_per_db", slope / NEPER_DB * 1000)
    figure("intercept_v", intercept)
    figure("low_edge_mv", edge)

    if arguments.plot:
        plot(arguments.plot, amplitudes, values, slope, intercept, errors, fitted,
             "conformance")


def steps(arguments):
    amplitudes, values = read_points(arguments.file)
    levels = np.unique(amplitudes)
    print(f"logfit: {amplitudes.size} held samples at {levels.size} amplitudes read from "
          f"{arguments.file}")
    if levels.size < 2:
        raise FitError(f"{arguments.file}: {levels.size} distinct amplitude, at least 2 are needed")

    # fit over every held sample
    slope, intercept = fit_line(amplitudes, values)
    errors = error_db(amplitudes, values, slope, intercept)
    for level in levels:
        chosen = amplitudes == level
        worst = errors[chosen][np.argmax(np.abs(errors[chosen]))]
        print(f"amplitude {level:.3f} mV  {chosen.sum()} samples  "
              f"mean V {values[chosen].mean():.4f}  "
              f"worst error {worst:+.2f} dB")

    figure("err_db", np.max(np.abs(errors)))
    figure("slope_mv_per_db", slope / NEPER_DB * 1000)
    figure("intercept_v", intercept)

    if arguments.plot:
        plot(arguments.plot, amplitudes, values, slope, intercept, errors,
             np.ones_like(amplitudes, dtype=bool), "held samples")


def main():
    parser = argparse.ArgumentParser(prog="logfit.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    modes = parser.add_subparsers(dest="mode", required=True)
    for name, handler, summary in (
            ("conformance", conformance, "steady tones, fit over 1 to 100 mV"),
            ("steps", steps, "held samples, fit over every line")):
        mode = modes.add_parser(name, help=summary, description=DESCRIPTION,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
        mode.add_argument("file", help="points, one 'amplitude_mV value_V' a line")
        mode.add_argument("--plot", metavar="PNG", help="draw V and the error against amplitude")
        mode.set_defaults(handler=handler)
    arguments = parser.parse_args()

    try:
        arguments.handler(arguments)
    except FitError as error:
        print(f"logfit: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
