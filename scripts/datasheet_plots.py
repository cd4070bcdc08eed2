#!/usr/bin/env python3
# Datasheet plots

import argparse
import csv
import io
import math
import os
import sys
import time
from pathlib import Path

# Keep BLAS on one thread, as the fit scripts do.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

from envfit import find_holds, read_carrier, read_record, stimulus, threshold
import fitio
from fitio import FitError, data_lines
from logfit import NEPER_DB, error_db, fit_line, in_fit_range, read_points

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PLOTS = ("transfer", "wake", "am", "noise", "layout")
CONFORMANCE_LIMIT_DB = 2.0
WAKE_LIMIT_DB = 0.5
WAKE_JUDGED_US = 40.0
WAKE_SHOWN_US = 150.0
NOISE_LIMIT_UVRMS = 15.0
NOISE_BAND_HZ = (10.0, 10e3)
MODEL_COLUMNS = ("corner", "amplitude_mV", "out_V", "error_dB")
FIGURE_SIZE = (6, 4)
DPI = 100
SIZE_LIMIT_BYTES = 100_000
SCRIPT = "scripts/datasheet_plots.py"

# AM stimulus of benches/channel_am.sp, as make main gives it to envfit.py
AM_OPTIONS = argparse.Namespace(min_mv=1.0, max_mv=100.0, am_hz=200.0, am_phase=-90.0)


def say(text):
    print(f"datasheet_plots: {text}", flush=True)


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


class Sources:
    """The run folders and the record of every file read."""

    def __init__(self, runs, name):
        if not name.strip():
            raise FitError("--name is empty: name the commit and the run that made the figures")
        self.name = name.strip()
        self.runs = [Path(run) for run in runs]
        for run in self.runs:
            if not run.is_dir():
                raise FitError(f"{run}: no such run folder")
            if not (run / "spec").is_dir():
                raise FitError(f"{run}: not a signoff run folder (it has no spec/)")
        self.read = []

    def folder(self, bench, corner):
        """First run folder that holds the bench at the corner."""
        candidates = [run / "spec" / bench / corner for run in self.runs]
        for candidate in candidates:
            if candidate.is_dir():
                return candidate
        raise FitError(f"no run of bench {bench} at {corner}: looked for "
                       + ", ".join(shown(candidate) for candidate in candidates))

    def file(self, bench, corner, name):
        path = self.folder(bench, corner) / name
        if not path.is_file():
            raise FitError(f"{shown(path)}: no such file (does the {bench} bench write it?)")
        self.note(path)
        return path

    def note(self, path):
        say(f"reading {shown(path)}")
        self.read.append(path)

    def netlist(self, bench, corner):
        """Whether the run simulated la_core's extraction or its schematic."""
        path = self.folder(bench, corner) / "cells.spice"
        if not path.is_file():
            raise FitError(f"{shown(path)}: no such file, so the netlist of the run is unknown")
        with open(path) as handle:
            head = handle.read(4000)
        if "la_core, extracted by Magic" in head:
            return "transistors, la_core extracted"
        return "transistors, schematic"

    def caption(self, paths):
        """Line that names the run behind a plot and the date of its files."""
        latest = max(path.stat().st_mtime for path in paths)
        stamp = time.strftime("%Y-%m-%d %H:%M", time.localtime(latest))
        return f"{SCRIPT} from {self.name} (files of {stamp})"


def start_figure(rows=1, **options):
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6})
    return plt.subplots(rows, 1, figsize=FIGURE_SIZE, **options)


def save(figure_handle, path, caption, colours=None):
    """Write the figure, with the caption line under it and in the PNG's text."""
    figure_handle.text(0.01, 0.005, caption, fontsize=5, color="0.35", ha="left", va="bottom")
    figure_handle.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    try:
        figure_handle.savefig(buffer, format="png", dpi=DPI)
    finally:
        plt.close(figure_handle)

    # reduce a picture to a palette to keep it small
    buffer.seek(0)
    image = Image.open(buffer)
    if colours:
        image = image.convert("RGB").quantize(colors=colours, dither=Image.Dither.NONE)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", SCRIPT)
    text.add_text("Description", caption)
    try:
        image.save(path, format="PNG", optimize=True, pnginfo=text)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: cannot write the plot: {error}")
    size = Path(path).stat().st_size
    note = "" if size <= SIZE_LIMIT_BYTES else f", over {SIZE_LIMIT_BYTES // 1000} kB"
    say(f"wrote {shown(path)} ({size / 1000:.0f} kB{note})")


def numbers(path, number, text, fields, count):
    return fitio.numbers(shown(path), number, text, fields, count)


def run_figure(path, name):
    """Value printed as 'name = value' in a run's log."""
    found = None
    for number, text, fields in data_lines(path):
        if len(fields) >= 3 and fields[0] == name and fields[1] == "=":
            try:
                found = float(fields[2])
            except ValueError:
                raise FitError(f"{shown(path)}:{number}: {name} is not a number in '{text}'")
    if found is None or not math.isfinite(found):
        raise FitError(f"{shown(path)}: no '{name} = value' line")
    return found


# ---- transfer and conformance ----

def read_model(path):
    """Model curves by corner from the model records, or None without the file."""
    if not path.exists():
        say(f"no model records at {shown(path)}, so the transfer plot has no model curve")
        return None
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise FitError(f"{shown(path)}: {error.strerror}")

    # skip the comment lines above the header
    start = 1
    comments = []
    while rows and rows[0] and rows[0][0].lstrip().startswith("#"):
        comments.append(",".join(rows.pop(0)).lstrip("# "))
        start += 1
    for comment in comments:
        say(f"model records: {comment}")
    if not rows:
        raise FitError(f"{shown(path)}: no header line")
    header = [field.strip() for field in rows[0]]
    missing = [column for column in MODEL_COLUMNS if column not in header]
    if missing:
        raise FitError(f"{shown(path)}:{start}: garbled header, no column "
                       f"{', '.join(missing)}")
    index = {column: header.index(column) for column in MODEL_COLUMNS}

    curves = {}
    for number, row in enumerate(rows[1:], start + 1):
        if not row or not "".join(row).strip():
            continue
        if len(row) != len(header):
            raise FitError(f"{shown(path)}:{number}: garbled line, expected {len(header)} "
                           f"fields but found {len(row)}")
        corner = row[index["corner"]].strip()
        values = numbers(path, number, ",".join(row),
                         [row[index[column]] for column in MODEL_COLUMNS[1:]], 3)
        if values[0] <= 0:
            raise FitError(f"{shown(path)}:{number}: amplitude {values[0]:g} mV is not positive")
        curves.setdefault(corner, []).append(values)
    if not curves:
        raise FitError(f"{shown(path)}: no data lines, so the model's curve cannot be drawn")
    return {corner: np.array(sorted(values)) for corner, values in curves.items()}


def plot_transfer(sources, records, path):
    model_path = records / "model_transfer.csv"
    read = []
    if model_path.exists():
        sources.note(model_path)
        read.append(model_path)
    model = read_model(model_path)
    figure_handle, (upper, lower) = start_figure(2, sharex=True)
    netlists = set()

    for corner in CORNERS:
        tones = sources.file("conformance", corner, "tones.txt")
        read.append(tones)
        netlists.add(sources.netlist("conformance", corner))
        amplitudes, values = read_points(tones)
        fitted = in_fit_range(amplitudes)
        if np.unique(amplitudes[fitted]).size < 3:
            raise FitError(f"{shown(tones)}: fewer than 3 distinct tones from 1 to 100 mV")
        slope, intercept = fit_line(amplitudes[fitted], values[fitted])
        errors = error_db(amplitudes, values, slope, intercept)
        worst = np.max(np.abs(errors[fitted]))
        say(f"conformance {corner}: C = {slope:.6g} V per neper "
            f"({slope / NEPER_DB * 1e3:.4g} mV/dB), D = {intercept:.6g} V, "
            f"largest error {worst:.3f} dB from 1 to 100 mV, {amplitudes.size} tones")

        # draw the tones, the fitted line and the error
        colour = COLOURS[corner]
        span = np.geomspace(amplitudes.min(), amplitudes.max(), 100)
        upper.semilogx(amplitudes, values, "o", ms=3, color=colour, label=f"{corner}")
        upper.semilogx(span, slope * np.log(span) + intercept, "-", lw=0.8, color=colour,
                       label=f"{corner} fit, {slope / NEPER_DB * 1e3:.2f} mV/dB")
        lower.semilogx(amplitudes, errors, "o-", ms=3, lw=0.8, color=colour,
                       label=f"{corner}, worst {worst:.2f} dB")

        # draw the model's curve where the records have this corner
        if model is not None:
            if corner in model:
                curve = model[corner]
                upper.semilogx(curve[:, 0], curve[:, 1], "--", lw=1, color=colour,
                               label=f"{corner} model")
                lower.semilogx(curve[:, 0], curve[:, 2], "--", lw=1, color=colour,
                               label=f"{corner} model")
                say(f"model {corner}: {len(curve)} points from {shown(model_path)}")
            else:
                say(f"model records in {shown(model_path)} have no corner {corner}")

    for limit in (CONFORMANCE_LIMIT_DB, -CONFORMANCE_LIMIT_DB):
        lower.axhline(limit, color="0.4", ls=":", lw=1)
    lower.axvspan(1, 100, color="0.92", zorder=0)
    upper.set_ylabel("OUT (V)")
    lower.set_ylabel("conformance error (dB)")
    lower.set_xlabel("input amplitude (mV peak)")
    lower.text(0.01, 0.03, f"limit {CONFORMANCE_LIMIT_DB:g} dB, fit and limit over 1 to 100 mV "
               "(shaded)", transform=lower.transAxes, fontsize=6, va="bottom")
    bottom, top = lower.get_ylim()
    lower.set_ylim(min(bottom, -1.6 * CONFORMANCE_LIMIT_DB), max(top, 1.6 * CONFORMANCE_LIMIT_DB))
    upper.legend(ncol=3, loc="upper left")
    lower.legend(ncol=3, loc="upper right", bbox_to_anchor=(1, 0.9))
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    source = " and ".join(sorted(netlists))
    if model is not None:
        source += "; dashed: Verilog-A model, from its records"
    upper.set_title(f"Transfer and log conformance, awake, steady 1.5 kHz tones\n({source})")
    save(figure_handle, path, sources.caption(read))


# ---- wake ----

def read_wake(path):
    """Steady value, slope and the columns of the wake bench's record."""
    header = {}
    rows = []
    names = None
    for number, text, fields in data_lines(path, comments=True, shown=shown(path)):
        if text.startswith("#"):
            words = text[1:].split()
            if len(words) == 2 and words[0] in ("steady_v", "slope_v_per_db"):
                header[words[0]] = numbers(path, number, text, words[1:], 1)[0]
            continue
        if names is None and fields[0] == "time":
            names = fields
            continue
        rows.append(numbers(path, number, text, fields, 6))

    for name in ("steady_v", "slope_v_per_db"):
        if name not in header:
            raise FitError(f"{shown(path)}: no '# {name} value' line")
    expected = ["time", "v(enable)", "v(hold)", "v(out1)", "v(out2)", "v(out3)"]
    if names != expected:
        raise FitError(f"{shown(path)}: garbled header, expected '{' '.join(expected)}'")
    if len(rows) < 10:
        raise FitError(f"{shown(path)}: {len(rows)} data lines, at least 10 are needed")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{shown(path)}: time does not increase")
    if header["slope_v_per_db"] <= 0:
        raise FitError(f"{shown(path)}: slope_v_per_db is not positive")
    return header["steady_v"], header["slope_v_per_db"], data


def crossing(moments, values, level, rising):
    """Times at which values cross level, upward or downward."""
    above = values > level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else \
        np.flatnonzero(~above[1:] & above[:-1])
    return [moments[index] + (level - values[index]) / (values[index + 1] - values[index])
            * (moments[index + 1] - moments[index]) for index in steps]


def plot_wake(sources, path):
    record = sources.file("wake", "tt", "wake.txt")
    netlist = sources.netlist("wake", "tt")
    steady, slope, data = read_wake(record)
    moments, enable, hold = data[:, 0], data[:, 1], data[:, 2]
    outputs = data[:, 3:]

    # find the last wake and the sleep before it
    level = (enable.min() + enable.max()) / 2
    if enable.max() - enable.min() < 0.1:
        raise FitError(f"{shown(record)}: enable never switches")
    rises = crossing(moments, enable, level, True)
    falls = crossing(moments, enable, level, False)
    if not rises:
        raise FitError(f"{shown(record)}: enable never rises")
    wake = rises[-1]
    before = [fall for fall in falls if fall < wake]
    asleep_us = (wake - before[-1]) * 1e6 if before else None
    judged = wake + WAKE_JUDGED_US * 1e-6
    judged_outputs = [np.interp(judged, moments, outputs[:, column]) for column in range(2)]
    worst = max(abs(value - steady) for value in judged_outputs) / slope
    asleep_text = f"{asleep_us:.0f} us" if asleep_us is not None else "unknown time"
    say(f"wake tt: enable at {wake * 1e3:.4f} ms after {asleep_text} asleep, "
        f"steady {steady:.4f} V, {slope * 1e3:.3f} mV/dB, "
        f"worse phase {worst:.3f} dB at {WAKE_JUDGED_US:g} us")

    # draw OUT around the wake and its error after enable
    figure_handle, (upper, lower) = start_figure(2)
    labels = ("OUT, carrier phase 0", "OUT, carrier phase 270 deg", "always-on twin")
    styles = (("tab:blue", "-"), ("tab:orange", "-"), ("0.3", "--"))
    milliseconds = moments * 1e3
    after = (moments >= wake) & (moments <= wake + WAKE_SHOWN_US * 1e-6)
    for column, label, (colour, style) in zip(range(3), labels, styles):
        upper.plot(milliseconds, outputs[:, column], style, color=colour, lw=0.8, label=label)
        lower.plot((moments[after] - wake) * 1e6, (outputs[after, column] - steady) / slope, style,
                   color=colour, lw=0.8, label=label)
    held = hold > (hold.min() + hold.max()) / 2
    upper.fill_between(milliseconds, 0, 1, where=enable < level, color="0.88",
                       transform=upper.get_xaxis_transform(), label="asleep")
    upper.fill_between(milliseconds, 0, 1, where=held & (enable > level), color="#dce6f2",
                       transform=upper.get_xaxis_transform(), label="awake, held")
    upper.axhline(steady, color="0.5", lw=0.6, ls=":")
    bottom, top = upper.get_ylim()
    upper.set_ylim(bottom - 0.6 * (top - bottom), top)
    upper.set_xlabel("time (ms)")
    upper.set_ylabel("OUT (V)")
    upper.legend(loc="lower left", ncol=3)

    for limit in (WAKE_LIMIT_DB, -WAKE_LIMIT_DB):
        lower.axhline(limit, color="0.4", ls=":", lw=1)
    lower.axvline(WAKE_JUDGED_US, color="0.4", lw=0.8)
    lower.text(WAKE_JUDGED_US, 0.95, f" judged at {WAKE_JUDGED_US:g} us, limit "
               f"{WAKE_LIMIT_DB:g} dB", transform=lower.get_xaxis_transform(), fontsize=6,
               va="top")
    lower.set_xlim(0, WAKE_SHOWN_US)
    span = max(2 * WAKE_LIMIT_DB, 1.2 * np.max(np.abs(outputs[after, :2] - steady)) / slope)
    lower.set_ylim(-min(span, 10), min(span, 10))
    lower.set_xlabel("time after enable (us)")
    lower.set_ylabel("(OUT - steady) / slope (dB)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    upper.set_title(f"Last wake, after {asleep_text} asleep, 10 mV tone, tt ({netlist})")
    save(figure_handle, path, sources.caption([record]))


# ---- AM response ----

def plot_am(sources, path):
    record = sources.file("channel_am", "tt", "am.txt")
    carrier = sources.file("channel_am", "tt", "carrier.txt")
    netlist = sources.netlist("channel_am", "tt")

    # find the held samples as envfit.py does
    options = argparse.Namespace(**vars(AM_OPTIONS))
    options.carrier_phase, options.carrier_hz = read_carrier(carrier)
    moments, step, isolate, hold, out = read_record(record)
    holds, dropped = find_holds(moments, step, hold, out, threshold(hold, "hold", record))
    if not holds:
        raise FitError(f"{shown(record)}: no held samples")
    threshold(isolate, "isolate", record)
    hold_times = np.array([entry[0] for entry in holds])
    samples = np.array([entry[2] for entry in holds])
    _, envelope = stimulus(moments, options)
    say(f"channel_am tt: {moments.size} points, {len(holds)} held samples ({dropped} dropped), "
        f"OUT from {samples.min():.4f} to {samples.max():.4f} V")

    # draw OUT and its held samples above the input envelope
    figure_handle, (upper, lower) = start_figure(2, sharex=True)
    milliseconds = moments * 1e3
    upper.plot(milliseconds, out, color="0.6", lw=0.6, label="OUT")
    upper.plot(hold_times * 1e3, samples, "o", ms=3, color="tab:blue", label="held samples")
    upper.set_ylabel("OUT (V)")
    upper.legend(loc="upper right")
    lower.plot(milliseconds, 20 * np.log10(envelope), color="tab:green", lw=1)
    lower.set_ylabel("input envelope (dB re 1 mV)")
    lower.set_xlabel("time (ms)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    upper.set_title(f"Duty-cycled channel under the {options.am_hz:g} Hz AM stimulus, "
                    f"{options.min_mv:g} to {options.max_mv:g} mV, tt ({netlist})")
    save(figure_handle, path, sources.caption([record, carrier]))


# ---- noise ----

def read_density(path):
    rows = [numbers(path, number, text, fields, 2) for number, text, fields in data_lines(path)]
    if len(rows) < 10:
        raise FitError(f"{shown(path)}: {len(rows)} data lines, at least 10 are needed")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{shown(path)}: frequency does not increase")
    if np.any(data[:, 1] <= 0):
        raise FitError(f"{shown(path)}: a density is not positive")
    low, high = NOISE_BAND_HZ
    if data[0, 0] > low * 1.001 or data[-1, 0] < high * 0.999:
        raise FitError(f"{shown(path)}: covers {data[0, 0]:g} to {data[-1, 0]:g} Hz, "
                       f"not {low:g} Hz to {high:g} Hz")
    return data[:, 0], data[:, 1]


def plot_noise(sources, path):
    figure_handle, axes = start_figure(1)
    read = []
    netlists = set()
    for corner in CORNERS:
        density_path = sources.file("noise", corner, "noise_density.txt")
        log_path = sources.file("noise", corner, "run.log")
        read += [density_path, log_path]
        netlists.add(sources.netlist("noise", corner))
        frequency, density = read_density(density_path)
        total = run_figure(log_path, "vn_uvrms")
        power = density ** 2
        integrated = math.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)) * 1e6
        say(f"noise {corner}: {frequency.size} points, {density[0] * 1e9:.0f} nV/rtHz at "
            f"{frequency[0]:g} Hz, {density[-1] * 1e9:.1f} at {frequency[-1]:g} Hz, "
            f"{integrated:.2f} uVrms integrated here, vn_uvrms {total:.2f} in the run's log")
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner], lw=1,
                    label=f"{corner}, {total:.2f} uVrms")

    # draw the flat density that would just meet the limit
    low, high = NOISE_BAND_HZ
    flat = NOISE_LIMIT_UVRMS * 1e-6 / math.sqrt(high - low) * 1e9
    axes.axhline(flat, color="0.4", ls=":", lw=1,
                 label=f"flat density of {NOISE_LIMIT_UVRMS:g} uVrms (limit)")
    axes.set_xlim(low, high)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper right")
    axes.set_title("Input-referred noise density with R_IN, awake, noise bench "
                   f"({' and '.join(sorted(netlists))})")
    save(figure_handle, path, sources.caption(read))


# ---- layout ----

def plot_layout(sources, picture, path):
    if not picture.is_file():
        raise FitError(f"{shown(picture)}: no such file (make layout-png draws it)")
    sources.note(picture)
    try:
        image = plt.imread(picture)
    except (OSError, ValueError, SyntaxError) as error:
        raise FitError(f"{shown(picture)}: not a readable PNG ({error})")
    if image.ndim != 3 or min(image.shape[:2]) < 10:
        raise FitError(f"{shown(picture)}: not a picture of the layout "
                       f"(shape {'x'.join(map(str, image.shape))})")
    say(f"layout: {image.shape[1]} x {image.shape[0]} pixels")

    figure_handle, axes = start_figure(1)
    axes.imshow(image, interpolation="antialiased")
    axes.set_axis_off()
    axes.set_title("la_core layout, drawn transistors (Magic, layout/la_core.tcl)")
    caption = f"{SCRIPT}, the picture of {sources.name} made by make layout-png " \
        f"(file of {time.strftime('%Y-%m-%d %H:%M', time.localtime(picture.stat().st_mtime))})"
    save(figure_handle, path, caption, colours=64)


def main():
    parser = argparse.ArgumentParser(
        prog="datasheet_plots.py",
        description="Draw the datasheet's plots from signoff run folders and doc/records.")
    parser.add_argument("--run", action="append", required=True, metavar="FOLDER",
                        help="signoff run or --out folder; give it again for more, the first "
                             "that holds a bench at a corner is used")
    parser.add_argument("--name", required=True, metavar="TEXT",
                        help="the commit and the run that made the figures, for the captions "
                             "(for example 'the CI run of commit f2d1f06')")
    parser.add_argument("--records", default="doc/records", metavar="FOLDER",
                        help="model records (default doc/records)")
    parser.add_argument("--layout", default="doc/la_core_layout.png", metavar="PNG",
                        help="layout picture (default doc/la_core_layout.png)")
    parser.add_argument("--out", default="doc/datasheet", metavar="FOLDER",
                        help="folder for the plots (default doc/datasheet)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, metavar="PLOT",
                        help=f"draw only these plots ({', '.join(PLOTS)})")
    arguments = parser.parse_args()

    try:
        sources = Sources(arguments.run, arguments.name)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        chosen = arguments.only or PLOTS
        if arguments.only:
            say(f"drawing {', '.join(chosen)} only, as --only asks")
        steps = {
            "transfer": lambda: plot_transfer(sources, Path(arguments.records),
                                              out / "transfer.png"),
            "wake": lambda: plot_wake(sources, out / "wake.png"),
            "am": lambda: plot_am(sources, out / "am_response.png"),
            "noise": lambda: plot_noise(sources, out / "noise_density.png"),
            "layout": lambda: plot_layout(sources, Path(arguments.layout), out / "layout.png"),
        }
        for name in PLOTS:
            if name in chosen:
                say(f"plot {name}")
                steps[name]()
    except FitError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1

    say(f"read {len(sources.read)} files:")
    for path in sources.read:
        print(f"  {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
