#!/usr/bin/env python3
# Model records outside CI

import argparse
import datetime
import glob
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor

# Keep BLAS on one thread, because three fits may run beside three simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logfit  # noqa: E402
import model_bench  # noqa: E402
import model_fit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")
WORK = "build/records_model"
PARAMS = f"{WORK}/params"
PARAMS_LOG = f"{WORK}/params.log"
STAMP = "run.txt"
VERILOG_A = "model/logamp_channel.va"
# -j 1 runs one corner at a time, so the bench's transistor references and block runs stay
# at three ngspice processes
PARAMS_COMMAND = ("signoff", "sim", "signoff/logamp.toml", "model", "--corner", ",".join(CORNERS),
                  "-j", "1", "--out", PARAMS)
PROCESSES = 3

TRANSFER_MV = tuple(float(f"{0.1*10**(step/20):.6g}") for step in range(70)) + (300.0,)
CONFORMANCE_LIMIT_DB = 2.0
GAIN_LIMIT = 0.7
STEPS_MV = model_bench.STEPS_MV
CENTRE_HZ = 1500.0
AM_HZ = 200.0
MODULATION_HZ = (50.0, 100.0, 150.0, 200.0, 250.0, 300.0, 400.0)
PHASES_DEG = tuple(float(phase) for phase in range(0, 360, 45))
CARRIERS_HZ = (1300.0, 1400.0, 1450.0, 1500.0, 1550.0, 1600.0, 1700.0)
ENVFIT = ("--poles", "10", "--am-phase", "-90")

PAGES = {
    "transfer": ("doc/model_transfer.rst", "doc/records/model_transfer.csv"),
    "am-gain": ("doc/model_am_gain.rst", "doc/records/model_am_gain.csv"),
    "phase": ("doc/model_phase.rst", None),
    "carriers": ("doc/model_carriers.rst", None),
}
REQUIRED = ("a1", "a2", "a3", "a4", "a5", "l1", "l2", "l3", "l4", "l5", "vcm", "f_loop", "rect_im",
            "deg_im", "r_sum", "c_sum", "pole2", "pole10", "c_hold", "r_track")
STAMP_KEYS = ("command", "folder", "date", "commit", "status")


class RecordError(RuntimeError):
    pass


def say(text):
    print(f"model_records: {text}", flush=True)


# inputs

def read_parameters(path):
    """Model parameters from model_parameters.txt, a name and a value a line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file")
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}")
    parameters = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2 or not re.fullmatch(r"[a-z_][a-z0-9_]*", fields[0]):
            raise RecordError(f"{path}:{number}: garbled line '{text}'")
        try:
            value = float(fields[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{text}'")
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {fields[0]} is {fields[1]}")
        if fields[0] in parameters:
            raise RecordError(f"{path}:{number}: {fields[0]} is given twice")
        parameters[fields[0]] = value
    missing = [name for name in REQUIRED if name not in parameters]
    if missing:
        raise RecordError(f"{path}: no value for {', '.join(missing)}")
    return parameters


def read_stamp(path):
    """The parameters' run as model_records.py params recorded it, 'key = value' a line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file, so the parameters' run is unknown; "
                          "run make model-params")
    stamp = {}
    for number, line in enumerate(lines, 1):
        key, equals, value = line.partition(" = ")
        if not equals or key not in STAMP_KEYS or not value.strip():
            raise RecordError(f"{path}:{number}: garbled line '{line}'")
        stamp[key] = value.strip()
    missing = [key for key in STAMP_KEYS if key not in stamp]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)} line")
    return stamp


def read_held(path, amplitudes_mv):
    """Held OUT at 2.9 and 3.9 ms from a steps deck, a row an amplitude."""
    try:
        table = model_fit.read_table(path, 3, rows=len(amplitudes_mv))
    except model_fit.FitError as error:
        raise RecordError(str(error))
    if not np.allclose(table[:, 0], amplitudes_mv, rtol=1e-5, atol=0.0):
        raise RecordError(f"{path}: amplitudes do not match the deck's channels")
    return table[:, 1:]


def parse_figures(text, source):
    """Figures that a script printed as 'name = number'."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{source}: garbled figure '{line.strip()}'")
        if not math.isfinite(value):
            raise RecordError(f"{source}: {match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def need(figures, name, source):
    if name not in figures:
        raise RecordError(f"{source}: no {name} figure")
    return figures[name]


class Parameters:
    """The parameters' run: its stamp and each corner's header, cells and model card."""

    def __init__(self, folder, corners):
        if not os.path.isdir(folder):
            raise RecordError(f"{folder}: no parameters' run there; run make model-params")
        self.folder = folder
        self.stamp = read_stamp(os.path.join(folder, STAMP))
        self.corners = {}
        for corner in corners:
            base = os.path.join(folder, "spec", "model", corner)
            if not os.path.isdir(base):
                raise RecordError(f"{base}: the parameters' run has no corner {corner}")
            for name in ("header.spice", "cells.spice", "model.inc"):
                if not os.path.isfile(os.path.join(base, name)):
                    raise RecordError(f"{base}/{name}: no such file")
            parameters = read_parameters(os.path.join(base, "model_parameters.txt"))
            dut = model_bench.dut_model(parameters)
            with open(os.path.join(base, "model.inc")) as handle:
                if handle.read() != dut:
                    raise RecordError(f"{base}: model.inc does not match model_parameters.txt")
            self.corners[corner] = (os.path.abspath(os.path.join(base, "header.spice")),
                                    os.path.abspath(os.path.join(base, "cells.spice")), dut)
            say(f"parameters at {corner} read from {os.path.relpath(base, ROOT)}")


def check_osdi():
    osdi = os.path.join(ROOT, model_bench.OSDI)
    source = os.path.join(ROOT, VERILOG_A)
    if not os.path.isfile(osdi) or os.path.getmtime(osdi) < os.path.getmtime(source):
        raise RecordError(f"{model_bench.OSDI} is missing or older than {VERILOG_A}; "
                          f"run make {model_bench.OSDI}")
    return osdi


def git_commit():
    """Short HEAD, marked when the working tree differs from it."""
    environment = dict(os.environ, GIT_OPTIONAL_LOCKS="0")
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, env=environment,
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, env=environment,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with uncommitted changes" if changes else head


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# measurements

def log_line(amplitudes_mv, volts):
    """C and D of V = C ln(x) + D over the amplitudes from 1 to 100 mV, x in mV."""
    amplitudes_mv = np.asarray(amplitudes_mv, dtype=float)
    volts = np.asarray(volts, dtype=float)
    inside = logfit.in_fit_range(amplitudes_mv)
    if np.count_nonzero(inside) < 2:
        raise RecordError("fewer than two amplitudes from 1 to 100 mV to fit a line")
    try:
        return model_fit.log_slope(amplitudes_mv[inside], volts[inside])
    except model_fit.FitError as error:
        raise RecordError(str(error))


def error_db(amplitudes_mv, volts, slope, intercept):
    """Conformance error against the line, input-referred in dB."""
    return logfit.error_db(np.asarray(amplitudes_mv, dtype=float), np.asarray(volts, dtype=float),
                           slope, intercept)


def low_edge(amplitudes_mv, errors):
    """Lowest x for which every amplitude from x up to 100 mV is within 2 dB, or None."""
    edge = logfit.low_edge(np.asarray(amplitudes_mv, dtype=float), np.asarray(errors, dtype=float))
    return None if edge is None else float(edge)


def worst(values):
    values = np.asarray(values, dtype=float).ravel()
    return float(values[np.argmax(np.abs(values))])


def frames_for(am_hz):
    """Frames that leave two modulation periods of held samples after the skipped ones."""
    # a record of N frames leaves N - 2 whole held samples 1 ms apart, and envfit skips two
    return max(model_bench.AM_FRAMES, 5 + math.ceil(2000.0/am_hz - 1e-9))


def slope_mv_db(slope):
    return 1e3*slope/model_fit.DB_PER_NEPER


# simulation

class Job:
    def __init__(self, key, run, name, am_hz=None):
        self.key = key
        self.run = run
        self.name = name
        self.am_hz = am_hz


def make_run(folder, corner_files):
    header, netlist, _ = corner_files
    os.makedirs(folder, exist_ok=True)
    return model_bench.Run(os.path.abspath(folder), header, netlist, ROOT, check_osdi())


def envfit(folder, am_hz):
    """Gain and fit error of the envelope fit of an am_record run."""
    record = os.path.join(folder, "am.txt")
    command = [sys.executable, os.path.join(ROOT, "scripts/envfit.py"), *ENVFIT,
               "--am-hz", f"{am_hz:g}", "--carrier-file", os.path.join(folder, "carrier.txt"),
               record]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = os.path.join(folder, "envfit.log")
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + completed.stdout + completed.stderr)
    if completed.returncode != 0:
        message = (completed.stderr.strip().splitlines() or ["no message"])[-1]
        raise RecordError(f"envfit failed on {record} ({message}), see {log}")
    figures = parse_figures(completed.stdout, log)
    # envfit names the gain after 200 Hz whatever --am-hz says
    return {"gain": need(figures, "gain_200hz", log), "err_db": need(figures, "err_db", log),
            "samples": need(figures, "samples", log)}


def run_jobs(jobs):
    """Simulate every deck, PROCESSES at a time, and fit the AM records; results by key."""
    def work(job):
        folder = job.run.simulate(job.name)
        if job.am_hz is None:
            return folder
        result = envfit(folder, job.am_hz)
        say(f"{job.name}: gain {result['gain']:.4f} at {job.am_hz:g} Hz")
        return result

    results = {}
    with ThreadPoolExecutor(PROCESSES) as pool:
        futures = [(job.key, pool.submit(work, job)) for job in jobs]
        for key, future in futures:
            try:
                results[key] = future.result()
            except (model_bench.BenchError, model_fit.FitError, RecordError) as error:
                say(f"FAILED {key}: {error}")
                results[key] = RecordError(str(error))
    return results


def steps_job(run, dut, key, name, **carrier):
    run.write_deck(name, "steps.sp", model_bench.steps_replacements(STEPS_MV, **carrier), dut)
    return Job(key, run, name)


def am_job(run, dut, key, name, am_hz=AM_HZ, carrier_phase=0.0, carrier_hz=CENTRE_HZ):
    replacements = model_bench.am_replacements(frames_for(am_hz))
    replacements.update({"PHASE": f"{carrier_phase:g}", "CARRIER": f"{carrier_hz:g}",
                         "MODULATION": f"{am_hz:g}"})
    run.write_deck(name, "am_record.sp", replacements, dut)
    return Job(key, run, name, am_hz)


def record_run(work, record, corner, parameters):
    files = parameters.corners[corner]
    return make_run(os.path.join(work, record, corner), files), files[2]


# pages

def sources(parameters, record):
    stamp = parameters.stamp
    return (f"The figures on this page come from the Verilog-A model of the channel "
            f"({VERILOG_A}), not from transistors. Its parameters were fitted at each corner by "
            f"the model bench in the run ``{stamp['command']}`` (folder {stamp['folder']}, "
            f"{stamp['date']}, commit {stamp['commit']}). {params_status(stamp)}"
            f"The records were made by "
            f"``python3 scripts/model_records.py {record}`` (make model-{record}) on {now()} "
            f"at commit {git_commit()}.")


def params_status(stamp):
    if stamp["status"] == "passed":
        return ""
    return (f"That run did not pass ({stamp['status']}, see {PARAMS_LOG}), so this record "
            "fails even where its own runs completed. ")


def list_table(title, headers, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [headers] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def write_page(path, title, paragraphs):
    lines = [".. Generated by scripts/model_records.py. Edit the script, not this page.", "",
             title, "=" * len(title), ""]
    for paragraph in paragraphs:
        if paragraph.startswith(".. ") or paragraph.startswith("* "):
            lines += [paragraph, ""]
        else:
            lines += [textwrap.fill(paragraph, width=96), ""]
    os.makedirs(os.path.dirname(os.path.join(ROOT, path)), exist_ok=True)
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(lines).rstrip("\n") + "\n")
    say(f"{path} written")


def write_csv(path, header, rows, parameters):
    os.makedirs(os.path.dirname(os.path.join(ROOT, path)), exist_ok=True)
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write(f"# Generated by scripts/model_records.py from the Verilog-A model, "
                     f"parameters' run {parameters.stamp['folder']} of "
                     f"{parameters.stamp['date']}\n")
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(row) + "\n")
    say(f"{path} written with {len(rows)} rows")


def failures(results):
    failed = [(key, error) for key, error in results.items() if isinstance(error, Exception)]
    if not failed:
        return []
    items = "\n".join(f"* {key}: {error}".replace(ROOT + os.sep, "") for key, error in failed)
    return [f"{len(failed)} of {len(results)} runs failed, so their rows are missing or "
            f"incomplete, and the record is not complete:", items]


def series(values, unit):
    if len(values) == 1:
        return f"{values[0]} {unit}"
    return f"{', '.join(values[:-1])} and {values[-1]} {unit}"


def misses_text(unit, steps_misses, gain_misses, point, ran):
    paragraphs = []
    if steps_misses:
        paragraphs.append(f"Held OUT misses the 2 dB conformance limit at "
                          f"{series(steps_misses, unit)}.")
    if gain_misses:
        paragraphs.append(f"The gain misses the 0.7 limit of am_gain_200hz at "
                          f"{series(gain_misses, unit)}.")
    if paragraphs or not ran:
        return paragraphs
    return [f"Every {point} that ran meets both limits."]


def verdict(value, limit, above):
    met = value >= limit if above else value <= limit
    return "met" if met else "MISSED"


def gain_text(result):
    return f"{result['gain']:.3f}" if not isinstance(result, Exception) else "failed"


# records

def record_transfer(parameters, work):
    # write one deck a corner, every amplitude on its own channel
    jobs = []
    for corner in CORNERS:
        run, dut = record_run(work, "transfer", corner, parameters)
        run.write_deck("transfer", "steps.sp", model_bench.steps_replacements(TRANSFER_MV), dut)
        jobs.append(Job(f"transfer at {corner}", run, "transfer"))
    say(f"transfer: {len(TRANSFER_MV)} channels from {TRANSFER_MV[0]:g} to {TRANSFER_MV[-1]:g} mV "
        f"at {', '.join(CORNERS)}")
    results = run_jobs(jobs)

    # fit each corner's line and tabulate its errors
    amplitudes = np.array(TRANSFER_MV)
    rows, csv_rows, misses = [], [], []
    for corner in CORNERS:
        key = f"transfer at {corner}"
        result = results[key]
        if not isinstance(result, Exception):
            try:
                held = read_held(os.path.join(result, "held.txt"), TRANSFER_MV)[:, 1]
                slope, intercept = log_line(amplitudes, held)
            except RecordError as error:
                results[key] = result = error
        if isinstance(result, Exception):
            rows.append([corner, "failed", "", "", "", ""])
            continue
        errors = error_db(amplitudes, held, slope, intercept)
        inside = logfit.in_fit_range(amplitudes)
        largest = float(np.max(np.abs(errors[inside])))
        edge = low_edge(amplitudes, errors)
        status = verdict(largest, CONFORMANCE_LIMIT_DB, above=False)
        if status != "met":
            misses.append(f"At {corner} the model misses the 2 dB conformance limit, with "
                          f"{largest:.2f} dB over 1 to 100 mV.")
        rows.append([corner, f"{slope_mv_db(slope):.2f}", f"{intercept:.4f}", f"{largest:.2f}",
                     "none" if edge is None else f"{edge:.3g}", status])
        csv_rows += [[corner, f"{amplitude:.6g}", f"{volts:.6f}", f"{error:.4f}"]
                     for amplitude, volts, error in zip(amplitudes, held, errors)]
        say(f"transfer {corner}: C {slope_mv_db(slope):.2f} mV/dB, worst {largest:.2f} dB, "
            f"low edge {edge} mV")

    # write the table and the page
    page, table = PAGES["transfer"]
    write_csv(table, ("corner", "amplitude_mV", "out_V", "error_dB"), csv_rows, parameters)
    paragraphs = [
        "The held output of the channel follows C ln(x) + D of the input amplitude x. This page "
        "records the model's whole transfer curve at the three corners, from 0.1 to 300 mV peak in "
        "1 dB steps (and 300 mV last). Every amplitude drives its own channel behind 1 nF in one "
        "testbench (benches/model/steps.sp), with the wake sequencer running the handover window "
        "at 2 ms and one frame at 3 ms. OUT is the sample held at 3.9 ms.",
        "C and D are fitted over 1 to 100 mV, and the conformance error is "
        "(V - (C ln x + D))/C in dB, input-referred. The specification allows 2 dB over 1 to "
        "100 mV. The lowest amplitude within 2 dB is the lowest x for which every amplitude "
        "from x up to 100 mV is within 2 dB. D is OUT on the line at 1 mV. Every amplitude's "
        f"figures are in {table}.",
        sources(parameters, "transfer"),
        list_table("Model transfer curve", ["Corner", "C (mV/dB)", "D (V)",
                                            "Worst error, 1 to 100 mV (dB)",
                                            "Lowest amplitude within 2 dB (mV)", "2 dB limit"],
                   rows)]
    if misses or not csv_rows:
        paragraphs += misses
    else:
        paragraphs.append("Every corner that ran meets the 2 dB limit over 1 to 100 mV.")
    paragraphs += failures(results)
    write_page(page, "Model transfer curve", paragraphs)
    return results


def record_am_gain(parameters, work):
    run, dut = record_run(work, "am-gain", "tt", parameters)
    jobs = [am_job(run, dut, f"AM at {frequency:g} Hz", f"am_{frequency:g}hz", am_hz=frequency)
            for frequency in MODULATION_HZ]
    say(f"am-gain: {len(jobs)} AM records at tt, "
        f"{', '.join(f'{frequency:g}' for frequency in MODULATION_HZ)} Hz")
    results = run_jobs(jobs)

    # tabulate each frequency's gain
    rows, csv_rows = [], []
    for frequency in MODULATION_HZ:
        result = results[f"AM at {frequency:g} Hz"]
        frames = frames_for(frequency)
        if isinstance(result, Exception):
            rows.append([f"{frequency:g}", str(frames), "failed", "", ""])
            continue
        rows.append([f"{frequency:g}", str(frames), f"{result['samples']:.0f}",
                     f"{result['gain']:.3f}", f"{result['err_db']:.2f}"])
        csv_rows.append([f"{frequency:g}", str(frames), f"{result['samples']:.0f}",
                         f"{result['gain']:.4f}", f"{result['err_db']:.4f}"])

    # write the table and the page
    page, table = PAGES["am-gain"]
    write_csv(table, ("modulation_Hz", "frames", "samples", "gain", "err_dB"), csv_rows, parameters)
    paragraphs = [
        "The envelope filter is held between windows, so a modulation of the input envelope "
        "reaches the held samples through the filter sampled once a frame. This page records the "
        "model's held-sample gain against the modulation frequency at tt. Every run drives one "
        "channel with the AM stimulus of the main testbench (envelope from 1 to 100 mV, 1.5 kHz "
        "carrier, benches/model/am_record.sp). A run lasts 14 frames, or more where needed to "
        "leave at least two modulation periods between the first and last held samples that the "
        "fit uses. The fit skips the first two. Note that the channel_am testbench in CI runs 14 "
        "frames at 200 Hz, one fewer than this record.",
        "Each record is fitted by scripts/envfit.py with ten poles, --am-phase -90 and --am-hz "
        "at the modulation frequency. The gain is the held-sample gain of the fitted filter at "
        "that frequency (envfit prints it as gain_200hz whatever the frequency), and the fit "
        "error is envfit's err_db. The specification row am_gain_200hz asks for at least 0.7 at "
        "200 Hz, and the other frequencies have no limit.",
        sources(parameters, "am-gain"),
        list_table("Model held-sample gain against modulation frequency",
                   ["Modulation (Hz)", "Frames", "Held samples fitted", "Gain",
                    "Fit error (dB)"], rows)]
    result = results[f"AM at {AM_HZ:g} Hz"]
    if not isinstance(result, Exception):
        if result["gain"] >= GAIN_LIMIT:
            paragraphs.append(f"At 200 Hz the gain is {result['gain']:.3f}, which meets the 0.7 "
                              "limit.")
        else:
            paragraphs.append(f"At 200 Hz the gain is {result['gain']:.3f}, which misses the 0.7 "
                              "limit of am_gain_200hz.")
    paragraphs += failures(results)
    write_page(page, "Model held-sample gain against modulation frequency", paragraphs)
    return results


def steps_figures(folder):
    held = read_held(os.path.join(folder, "held.txt"), STEPS_MV)
    amplitudes = np.concatenate([STEPS_MV, STEPS_MV])
    volts = np.concatenate([held[:, 0], held[:, 1]])
    slope, intercept = log_line(amplitudes, volts)
    return held, float(np.max(np.abs(error_db(amplitudes, volts, slope, intercept))))


def record_phase(parameters, work):
    run, dut = record_run(work, "phase", "tt", parameters)
    jobs = []
    for phase in PHASES_DEG:
        jobs.append(steps_job(run, dut, f"steps at {phase:g} degrees", f"steps_{phase:03.0f}deg",
                              carrier_phase=phase))
        jobs.append(am_job(run, dut, f"AM at {phase:g} degrees", f"am_{phase:03.0f}deg",
                           carrier_phase=phase))
    say(f"phase: {len(PHASES_DEG)} carrier phases at tt, steps and AM at each")
    results = run_jobs(jobs)

    # collect held OUT, steps error and gain at each phase
    rows, held_by_phase, steps_misses, gain_misses = [], {}, [], []
    for phase in PHASES_DEG:
        result = results[f"steps at {phase:g} degrees"]
        if not isinstance(result, Exception):
            try:
                held, steps_error = steps_figures(result)
            except RecordError as error:
                results[f"steps at {phase:g} degrees"] = result = error
        am = results[f"AM at {phase:g} degrees"]
        if isinstance(result, Exception):
            row = [f"{phase:g}", "failed", "", "", ""]
        else:
            held_by_phase[phase] = held[:, 1]
            row = [f"{phase:g}"] + [f"{volts:.4f}" for volts in held[:, 1]]
            row.append(f"{steps_error:.2f}")
            if steps_error > CONFORMANCE_LIMIT_DB:
                steps_misses.append(f"{phase:g}")
        row.append(gain_text(am))
        if not isinstance(am, Exception) and am["gain"] < GAIN_LIMIT:
            gain_misses.append(f"{phase:g}")
        rows.append(row)

    paragraphs = [
        "The window sequencer connects the envelope filter for 333 us of every 1 ms frame, one "
        "period of the 3 kHz rectified ripple, so the held samples should not depend on the "
        "carrier phase against the frame. This page records the model at tt with the carrier "
        "phase stepped from 0 to 315 degrees over a whole carrier period. At each phase, three "
        "channels at 1, 10 and 100 mV run in the steps testbench (benches/model/steps.sp), and "
        f"one channel runs the 200 Hz AM stimulus (benches/model/am_record.sp, "
        f"{frames_for(AM_HZ)} frames). Each tone starts from zero at its first upward crossing, "
        "as in channel_steps.",
        "OUT is the sample held at 3.9 ms. The steps error is the largest conformance error of "
        "the held samples at 2.9 and 3.9 ms against their own line, as channel_steps reports "
        "it, and main_corners allows 2 dB. The gain is the held-sample gain at 200 Hz of "
        "envfit's ten-pole fit, and am_gain_200hz asks for at least 0.7.",
        sources(parameters, "phase"),
        list_table("Model carrier-phase sweep",
                   ["Carrier phase (degrees)", "OUT at 1 mV (V)", "OUT at 10 mV (V)",
                    "OUT at 100 mV (V)", "Steps error (dB)", "Gain at 200 Hz"], rows)]
    if 0.0 in held_by_phase and len(held_by_phase) > 1:
        reference = held_by_phase[0.0]
        slope, _ = log_line(STEPS_MV, reference)
        spread = max(float(np.max(np.abs(volts - reference)))/slope*model_fit.DB_PER_NEPER
                     for volts in held_by_phase.values())
        paragraphs.append(f"Over the phases, held OUT moves by at most {spread:.3f} dB "
                          "input-referred from its value at 0 degrees.")
    gains = [result["gain"] for key, result in results.items()
             if key.startswith("AM") and not isinstance(result, Exception)]
    if gains:
        paragraphs.append(f"The gain at 200 Hz lies from {min(gains):.3f} to {max(gains):.3f}.")
    ran = any(not isinstance(result, Exception) for result in results.values())
    paragraphs += misses_text("degrees", steps_misses, gain_misses, "phase", ran)
    paragraphs += failures(results)
    write_page(PAGES["phase"][0], "Model carrier-phase sweep", paragraphs)
    return results


def record_carriers(parameters, work):
    run, dut = record_run(work, "carriers", "tt", parameters)
    jobs = []
    for carrier in CARRIERS_HZ:
        jobs.append(steps_job(run, dut, f"steps at {carrier:g} Hz", f"steps_{carrier:.0f}hz",
                              carrier_hz=carrier))
        jobs.append(am_job(run, dut, f"AM at {carrier:g} Hz", f"am_{carrier:.0f}hz",
                           carrier_hz=carrier))
    say(f"carriers: {len(CARRIERS_HZ)} carriers at tt, steps and AM at each")
    results = run_jobs(jobs)

    # fit the line to the centre carrier's samples
    held_by_carrier = {}
    for carrier in CARRIERS_HZ:
        result = results[f"steps at {carrier:g} Hz"]
        if isinstance(result, Exception):
            continue
        try:
            held_by_carrier[carrier] = read_held(os.path.join(result, "held.txt"), STEPS_MV)
        except RecordError as error:
            results[f"steps at {carrier:g} Hz"] = error
    line = None
    if CENTRE_HZ in held_by_carrier:
        centre = held_by_carrier[CENTRE_HZ]
        line = log_line(np.concatenate([STEPS_MV, STEPS_MV]),
                        np.concatenate([centre[:, 0], centre[:, 1]]))

    # compare every carrier with that line
    rows, steps_misses, gain_misses = [], [], []
    for carrier in CARRIERS_HZ:
        am = results[f"AM at {carrier:g} Hz"]
        if carrier not in held_by_carrier:
            row = [f"{carrier:g}", "failed", "", "", ""]
        else:
            held = held_by_carrier[carrier]
            row = [f"{carrier:g}"] + [f"{volts:.4f}" for volts in held[:, 1]]
            if line is None:
                row.append("no 1.5 kHz line")
            else:
                errors = error_db(np.column_stack([STEPS_MV, STEPS_MV]), held, *line)
                largest = worst(errors)
                row.append(f"{largest:+.2f}")
                if abs(largest) > CONFORMANCE_LIMIT_DB:
                    steps_misses.append(f"{carrier:g}")
        row.append(gain_text(am))
        if not isinstance(am, Exception) and am["gain"] < GAIN_LIMIT:
            gain_misses.append(f"{carrier:g}")
        rows.append(row)

    paragraphs = [
        "The window is one ripple period only for a carrier of exactly 1.5 kHz. Off the centre a "
        "held node reconnects at another ripple phase than it left. This page records the model "
        "at tt with carriers from 1.3 to 1.7 kHz. At each carrier, three channels at 1, 10 and "
        "100 mV run in the steps testbench (benches/model/steps.sp), and one channel runs the "
        f"200 Hz AM stimulus (benches/model/am_record.sp, {frames_for(AM_HZ)} frames).",
        "OUT is the sample held at 3.9 ms. The error against the 1.5 kHz line is the largest "
        "error, input-referred in dB, of the held samples at 2.9 and 3.9 ms against C ln(x) + D "
        "fitted to the 1.5 kHz run's samples, and the conformance limit is 2 dB. The gain is the "
        "held-sample gain at 200 Hz of envfit's ten-pole fit, with the run's carrier, and "
        "am_gain_200hz asks for at least 0.7.",
        sources(parameters, "carriers"),
        list_table("Model carriers off the centre",
                   ["Carrier (Hz)", "OUT at 1 mV (V)", "OUT at 10 mV (V)", "OUT at 100 mV (V)",
                    "Error against the 1.5 kHz line (dB)", "Gain at 200 Hz"], rows)]
    if line is not None:
        paragraphs.append(f"The 1.5 kHz line has C = {slope_mv_db(line[0]):.2f} mV/dB and "
                          f"D = {line[1]:.4f} V.")
    ran = any(not isinstance(result, Exception) for result in results.values())
    paragraphs += misses_text("Hz", steps_misses, gain_misses, "carrier", ran)
    paragraphs += failures(results)
    write_page(PAGES["carriers"][0], "Model carriers off the centre", paragraphs)
    return results


# parameters' run

def params_inputs():
    """Files whose change makes the parameters' run stale."""
    patterns = [VERILOG_A, model_bench.OSDI, "scripts/model_bench.py", "scripts/model_fit.py",
                "benches/model/*.sp", "benches/sequencer.inc", "cells/*.spice",
                "build/rtl/wake_sequencer.vvp", "build/layout/la_core.gds"]
    paths = []
    for pattern in patterns:
        paths += glob.glob(os.path.join(ROOT, pattern))
    return [path for path in paths if not path.endswith("am_record.sp")]


def params_stale(folder):
    stamp = os.path.join(folder, STAMP)
    if not os.path.isfile(stamp):
        return "it has not been run"
    newer = [os.path.relpath(path, ROOT) for path in params_inputs()
             if os.path.getmtime(path) > os.path.getmtime(stamp)]
    return f"{', '.join(sorted(newer))} changed since" if newer else None


def run_params():
    """Run the model bench at every corner and record the run beside it, failed or not."""
    check_osdi()
    folder = os.path.join(ROOT, PARAMS)
    date = now()
    commit = git_commit()
    command = " ".join(PARAMS_COMMAND)
    say(f"running {command}, log in {PARAMS_LOG}")
    os.makedirs(os.path.join(ROOT, WORK), exist_ok=True)
    # run signoff, keeping its output beside the folder that it empties
    failed = []
    with open(os.path.join(ROOT, PARAMS_LOG), "w") as log:
        process = subprocess.Popen(PARAMS_COMMAND, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            print(line, end="", flush=True)
            match = re.match(r"model (\S+): the command of bench model exited", line)
            if match:
                failed.append(match.group(1))
        code = process.wait()
    if not os.path.isdir(folder):
        raise RecordError(f"the parameters' run ended with exit {code} and left no {PARAMS}, "
                          f"see {PARAMS_LOG}")
    # record the run, failed or not, so that the pages can name it
    if code == 0:
        status = "passed"
    elif failed:
        status = f"exit {code}, the model bench failed at {', '.join(failed)}"
    else:
        status = f"exit {code}"
    with open(os.path.join(folder, STAMP), "w") as handle:
        handle.write(f"command = {command}\nfolder = {PARAMS}\ndate = {date}\n"
                     f"commit = {commit}\nstatus = {status}\n")
    say(f"parameters' run recorded in {PARAMS}/{STAMP}, {status}")
    return code == 0


RECORDS = {"transfer": record_transfer, "am-gain": record_am_gain, "phase": record_phase,
           "carriers": record_carriers}


def main():
    parser = argparse.ArgumentParser(
        prog="model_records.py",
        description="Make the model's records outside CI and write their pages in doc/. "
                    "'params' reruns the model bench that fits the parameters, which the "
                    "records otherwise rerun only when it is missing or stale.")
    parser.add_argument("records", nargs="+", choices=["params", *RECORDS])
    parser.add_argument("--params", help="use this parameters' run as it is "
                                         f"(default {PARAMS}, rerun when stale)")
    options = parser.parse_args()

    status = 0
    for record in options.records:
        started = time.time()
        if record == "params":
            if not run_params():
                status = 1
            say(f"params took {time.time() - started:.0f} s")
            continue
        check_osdi()
        folder = os.path.join(ROOT, options.params or PARAMS)
        if not options.params:
            stale = params_stale(folder)
            if stale:
                say(f"the parameters' run is stale ({stale}), so it runs first")
                run_params()
                started = time.time()
        parameters = Parameters(folder, CORNERS if record == "transfer" else ("tt",))
        if parameters.stamp["status"] != "passed":
            say(f"the parameters' run did not pass ({parameters.stamp['status']}), "
                f"so {record} fails after writing its page")
            status = 1
        work = os.path.join(ROOT, WORK)
        shutil.rmtree(os.path.join(work, record), ignore_errors=True)
        results = RECORDS[record](parameters, work)
        failed = sum(isinstance(result, Exception) for result in results.values())
        if failed:
            say(f"{record}: {failed} of {len(results)} runs FAILED")
            status = 1
        say(f"{record} took {time.time() - started:.0f} s")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, model_bench.BenchError, model_fit.FitError) as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        sys.exit(1)
