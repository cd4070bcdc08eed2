#!/usr/bin/env python3
# Power-up acquisition record

import argparse
import csv
import os
import sys

# Keep BLAS on one thread: signoff runs several benches at once.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from fitio import FitError, data_lines, figure, numbers

SETTLED_SPAN_S = 20e-3
SETTLED_LIMIT_DB = 0.05
BOUNDS_DB = (2.0, 0.5)
EARLY_S = 10e-3
CORNERS = ("tt", "ss_cold", "ff_hot")
PERIODS_FILE = "powerup_periods.csv"

DESCRIPTION = """\
fit: read the powerup bench's waveform and setup, take OUT's mean over every carrier
period, and report when OUT comes within 2 dB and 0.5 dB of its settled value for good.
The settled value is OUT's mean over the last carrier period before the 1 dB step, and the
slope is its change across that step. The run must be long enough that the settled value
moves less than 0.05 dB over its last 20 ms. Figures are printed as "name = value", and the
period means are written to powerup_periods.csv beside the waveform.

page: write the record page and its plot from the run folders of make powerup.

Any input problem ends the script with a non-zero exit and a one-line message on stderr."""


def read_setup(path):
    lines = data_lines(path)
    if len(lines) != 1 or len(lines[0][2]) != 3:
        raise FitError(f"{path}: expected one line 'acquire_s carrier_hz step_db'")
    number, text, fields = lines[0]
    acquire, carrier_hz, step_db = numbers(path, number, text, fields, 3)
    if not (acquire > 0 and carrier_hz > 0 and step_db > 0):
        raise FitError(f"{path}:{number}: acquire, carrier and step must be positive")
    periods = acquire * carrier_hz
    if abs(periods - round(periods)) > 1e-6 * periods:
        raise FitError(f"{path}:{number}: acquire {acquire:g} s is not a whole number of "
                       f"carrier periods at {carrier_hz:g} Hz")
    return acquire, 1 / carrier_hz, step_db


def read_waveform(path):
    lines = data_lines(path, comments=True)
    header = lines[0][2]
    if header[:1] != ["time"] or len(header) != 3:
        raise FitError(f"{path}:{lines[0][0]}: expected the header 'time v(out) cf', "
                       f"found '{lines[0][1]}'")
    rows = [numbers(path, number, text, fields, 3) for number, text, fields in lines[1:]]
    if len(rows) < 2:
        raise FitError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path}: time does not rise on every line")
    return data[:, 0], data[:, 1], data[:, 2]


def period_means(time, value, edges):
    """Mean of value between successive edges, by the trapezoid rule."""
    if edges[0] < time[0] or edges[-1] > time[-1] * (1 + 1e-9):
        raise FitError(f"the waveform covers {time[0]:g} to {time[-1]:g} s, "
                       f"not {edges[0]:g} to {edges[-1]:g} s")

    # add the edges to the time points, so that each period's area is exact for the linear waveform
    merged = np.union1d(time, edges)
    level = np.interp(merged, time, value)
    area = np.concatenate(([0.0], np.cumsum(np.diff(merged) * 0.5 * (level[1:] + level[:-1]))))
    at_edges = area[np.searchsorted(merged, edges)]
    return np.diff(at_edges) / np.diff(edges)


def last_outside(ends, error_db, bound):
    """End of the last period outside the bound, or 0 when every period is inside."""
    outside = np.nonzero(np.abs(error_db) > bound)[0]
    return 0.0 if outside.size == 0 else ends[outside[-1]]


def acquisition(time, out, cf, acquire, period, step_db):
    count = int(round(acquire / period))
    span = int(round(SETTLED_SPAN_S / period))
    if count <= span:
        raise FitError(f"acquire {acquire:g} s leaves no room for the {SETTLED_SPAN_S:g} s "
                       "settling check")
    edges = np.arange(count + 1) * period
    means = period_means(time, out, edges)
    cf_means = period_means(time, cf, edges)

    # read the slope over the last carrier period of the 1 dB step
    lower = period_means(time, out, np.array([acquire + 2 * period, acquire + 3 * period]))[0]
    settled = means[-1]
    scale = (settled - lower) / step_db
    if scale <= 0:
        raise FitError(f"OUT did not fall with the {step_db:g} dB step "
                       f"({settled:.4f} V before, {lower:.4f} V after)")

    # refuse a run too short to have settled
    drift_db = (means[-1] - means[-1 - span]) / scale
    if abs(drift_db) > SETTLED_LIMIT_DB:
        raise FitError(f"OUT still moved {drift_db:+.3f} dB over the last {SETTLED_SPAN_S * 1e3:g} ms "
                       f"before the step; lengthen acquire")

    ends = edges[1:]
    error_db = (means - settled) / scale
    early = int(round(EARLY_S / period)) - 1
    result = {
        "settled_out_v": settled,
        "slope_mv_per_db": 1e3 * scale,
        "settled_drift_db": drift_db,
        "err_10ms_db": error_db[early],
        "within_2db_ms": 1e3 * last_outside(ends, error_db, BOUNDS_DB[0]),
        "within_0p5db_ms": 1e3 * last_outside(ends, error_db, BOUNDS_DB[1]),
        "cf_settled_mv": 1e3 * cf_means[-1],
    }
    table = np.column_stack((1e3 * ends, means, error_db, 1e3 * cf_means))
    return result, table


def fit(arguments):
    folder = os.path.dirname(os.path.abspath(arguments.waveform))
    setup = arguments.setup or os.path.join(folder, "powerup_setup.txt")
    acquire, period, step_db = read_setup(setup)
    time, out, cf = read_waveform(arguments.waveform)
    print(f"powerup: {time.size} points over {time[-1] * 1e3:.2f} ms, "
          f"{int(round(acquire / period))} carrier periods before the step")
    result, table = acquisition(time, out, cf, acquire, period, step_db)

    path = os.path.join(folder, PERIODS_FILE)
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by scripts/powerup.py fit from the powerup bench\n")
        writer = csv.writer(handle)
        writer.writerow(["period_end_ms", "out_mean_V", "error_dB", "cf_mV"])
        for row in table:
            writer.writerow([f"{row[0]:.4f}", f"{row[1]:.6f}", f"{row[2]:.4f}", f"{row[3]:.4f}"])
    print(f"powerup: period means written to {path}")
    for name, value in result.items():
        figure(name, value)


def read_periods(path):
    lines = data_lines(path)
    if not lines or lines[0][1] != "period_end_ms,out_mean_V,error_dB,cf_mV":
        raise FitError(f"{path}: expected the header 'period_end_ms,out_mean_V,error_dB,cf_mV'")
    rows = []
    for number, text, _ in lines[1:]:
        try:
            row = [float(field) for field in text.split(",")]
        except ValueError:
            raise FitError(f"{path}:{number}: garbled line '{text}'")
        if len(row) != 4:
            raise FitError(f"{path}:{number}: expected 4 fields in '{text}'")
        rows.append(row)
    if not rows:
        raise FitError(f"{path}: no data lines")
    return np.array(rows)


def read_figures(path):
    """Figures that the fit printed into the post step's log."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                name, equals, value = line.partition(" = ")
                if equals and name.strip().isidentifier():
                    figures[name.strip()] = float(value)
    except FileNotFoundError:
        raise FitError(f"{path}: no such file")
    except ValueError:
        raise FitError(f"{path}: garbled figure line")
    return figures


def page(arguments):
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = []
    figure_handle, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        folder = os.path.join(arguments.run, corner)
        table = read_periods(os.path.join(folder, PERIODS_FILE))
        figures = read_figures(os.path.join(folder, "post.log"))
        needed = ("err_10ms_db", "within_2db_ms", "within_0p5db_ms", "settled_out_v",
                  "slope_mv_per_db", "cf_settled_mv")
        missing = [name for name in needed if name not in figures]
        if missing:
            raise FitError(f"{folder}/post.log: no figure {', '.join(missing)}")
        rows.append((corner, figures))
        axes.plot(table[:, 0], table[:, 2], label=corner)
        print(f"powerup: {corner} read, within 0.5 dB from {figures['within_0p5db_ms']:.1f} ms")

    # draw the error against time
    for bound in BOUNDS_DB:
        axes.axhline(bound, color="grey", linewidth=0.6, linestyle=":")
    axes.set_yscale("symlog", linthresh=1)
    axes.set_yticks([-20, -10, -2, -0.5, 0, 0.5, 2, 10, 20])
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_xlabel("time after the supply ramp starts (ms)")
    axes.set_ylabel("OUT against settled (dB)")
    axes.set_title(f"Power-up at 1 mV, awake ({arguments.name})", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure_handle.tight_layout()
    figure_handle.savefig(arguments.plot)
    print(f"powerup: plot written to {arguments.plot}")

    # write the page
    table_rows = []
    for corner, figures in rows:
        table_rows.append(
            f"   * - {corner}\n"
            f"     - {figures['err_10ms_db']:.1f}\n"
            f"     - {figures['within_2db_ms']:.0f}\n"
            f"     - {figures['within_0p5db_ms']:.0f}\n"
            f"     - {figures['settled_out_v']:.4f}\n"
            f"     - {figures['slope_mv_per_db']:.2f}\n"
            f"     - {figures['cf_settled_mv']:.2f}")
    text = PAGE.format(name=arguments.name, plot=os.path.basename(arguments.plot),
                       rows="\n".join(table_rows))
    with open(arguments.page, "w") as handle:
        handle.write(text)
    print(f"powerup: page written to {arguments.page}")


PAGE = """\
Power-up acquisition
====================

.. Generated by scripts/powerup.py page (make powerup); edit the script, not this page.

The benches of the sign-off start the channel at its DC operating point, where C_F
already holds the offset loop's settled correction. From a cold supply both plates
start from 0 V, so C_F holds no correction, O5 sits near its limit and OUT reads far
above the log law until the loop's sense integrator has charged C_F. This page records
that acquisition for the awake channel (SLEEP, ISOLATE and HOLD low, as the sequencer
leaves them after reset) with the supply ramped from 0 V to VDD in 10 us and no initial
condition, a steady 1.5 kHz tone of 1 mV peak from a source behind 1 nF, and a 1 pF
load. la_core runs as its Magic extraction and the other blocks as their schematics.

OUT's mean is taken over every carrier period. The settled value is that mean over the
last carrier period of the run before the tone drops by 1 dB, and the drop gives the
slope that refers OUT to the input in dB. A time in the table is the end of the last
carrier period that is outside the bound, so OUT stays inside from then on.

The table below was made by {name}.

.. list-table:: Power-up acquisition at 1 mV
   :header-rows: 1

   * - Corner
     - Error 10 ms after power-up (dB)
     - Within 2 dB from (ms)
     - Within 0.5 dB from (ms)
     - Settled OUT (V)
     - Slope (mV/dB)
     - Settled C_F (mV)
{rows}

.. image:: {plot}
"""


def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    fit_parser = commands.add_parser("fit", help="fit one run of the powerup bench")
    fit_parser.add_argument("waveform", help="powerup.txt, written by the deck")
    fit_parser.add_argument("--setup", help="the deck's setup line (default: powerup_setup.txt "
                            "beside the waveform)")
    page_parser = commands.add_parser("page", help="write the record page and its plot")
    page_parser.add_argument("run", help="the bench's folder of a signoff sim run, holding "
                             + ", ".join(CORNERS))
    page_parser.add_argument("--page", default="doc/powerup.rst")
    page_parser.add_argument("--plot", default="doc/powerup.png")
    page_parser.add_argument("--name", required=True, help="the run that made the record")
    arguments = parser.parse_args()
    if arguments.command == "page" and not arguments.name.strip():
        parser.error("--name must name the run")

    try:
        fit(arguments) if arguments.command == "fit" else page(arguments)
    except FitError as error:
        print(f"powerup: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
