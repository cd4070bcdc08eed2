#!/usr/bin/env python3
# Carrier-phase sweep of the sequencer benches

import argparse
import datetime
import glob
import os
import re
import subprocess
import sys
import textwrap
import time

CONFIG = "signoff/logamp.toml"
CORNER = "tt"
PHASES = (0, 45, 90, 135)
OUT_ROOT = "build/phases"
DOC = "doc/phase_sweep.rst"
AM_PHASE = -90
ERROR_LIMIT_DB = 2.0
GAIN_LIMIT = 0.7

# channel_am first, because it is the longer run
BENCHES = (
    ("channel_am", "am.txt", ("err_db", "gain_200hz")),
    ("channel_steps", "held.txt", ("err_db",)),
)

DESCRIPTION = """\
Run channel_steps and channel_am at typical with the carrier phase at 0, 45, 90 and
135 degrees, at most --jobs runs at a time, each through signoff sim with its own
folder in build/phases. Refit every record with the run's carrier phase and write
doc/phase_sweep.rst. A run that fails or gives no figure stops the sweep with a
non-zero exit, and the page is then left as it was."""


class SweepError(Exception):
    pass


class Run:
    def __init__(self, bench, record, figures, phase):
        self.bench = bench
        self.record = record
        self.figures = figures
        self.phase = phase
        self.name = f"{bench}_{phase}"
        self.folder = os.path.join(OUT_ROOT, self.name)
        self.command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER,
                        "--at", f"carrier_phase={phase}", "-j", "1", "--out", self.folder]
        self.process = None
        self.log = None
        self.started = None
        self.values = {}

    def start(self):
        os.makedirs(OUT_ROOT, exist_ok=True)
        self.log = open(os.path.join(OUT_ROOT, f"{self.name}.log"), "w")
        self.started = time.monotonic()
        self.process = subprocess.Popen(self.command, stdout=self.log, stderr=subprocess.STDOUT)
        print(f"phase_sweep: {self.name} started ({' '.join(self.command)})", flush=True)

    def finished(self):
        return self.process.poll() is not None

    def minutes(self):
        return (time.monotonic() - self.started) / 60


def run_folder(run):
    folders = glob.glob(os.path.join(run.folder, "spec", run.bench, "*", ""))
    if len(folders) != 1:
        raise SweepError(f"{run.name}: expected one run folder under "
                         f"{run.folder}/spec/{run.bench}, found {len(folders)} "
                         f"(see {OUT_ROOT}/{run.name}.log)")
    return folders[0]


def check_phase(run, folder):
    # The deck keeps its own default of 0, so the value that signoff appends must come last
    # in the deck it wrote, or the run would silently stay at 0 degrees.
    deck = os.path.join(folder, "run.sp")
    try:
        with open(deck) as handle:
            text = handle.read()
    except OSError as error:
        raise SweepError(f"{run.name}: cannot read {deck}: {error.strerror}")
    values = re.findall(r"^\.param\s+carrier_phase\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not values:
        raise SweepError(f"{deck}: no .param carrier_phase line")
    try:
        last = float(values[-1])
    except ValueError:
        raise SweepError(f"{deck}: garbled carrier_phase value '{values[-1]}'")
    if last != run.phase:
        raise SweepError(f"{deck}: carrier_phase ends at {last:g}, not {run.phase}")


def fit_command(run, record):
    if run.bench == "channel_am":
        return ["python3", "scripts/envfit.py", "--am-phase", str(AM_PHASE),
                "--carrier-phase", str(run.phase), record]
    return ["python3", "scripts/logfit.py", "steps", record]


def check_exit(run):
    # signoff sim exits 1 when a row misses its limit (am_gain_200hz is still open), so exit 1
    # is accepted only when the log shows that every row was judged.
    code = run.process.returncode
    if code == 0:
        return
    log = os.path.join(OUT_ROOT, f"{run.name}.log")
    with open(log) as handle:
        rows = [line for line in handle if line.startswith("row ")]
    judged = [line for line in rows if re.match(r"row \w+, (met|missed) ", line)]
    if code != 1 or not rows or len(judged) != len(rows) or "missed" not in "".join(rows):
        raise SweepError(f"{run.name}: signoff sim ended with exit {code} (see {log})")
    for line in judged:
        if ", missed " in line:
            print(f"phase_sweep: {run.name}: {line.strip()}", flush=True)


def collect(run):
    check_exit(run)
    folder = run_folder(run)
    check_phase(run, folder)
    record = os.path.join(folder, run.record)
    if not os.path.isfile(record):
        raise SweepError(f"{run.name}: the run wrote no {run.record} (see {folder}run.log)")

    # refit with the run's own phase, because the bench's post step assumes 0 degrees
    command = fit_command(run, record)
    result = subprocess.run(command, capture_output=True, text=True)
    fit_log = os.path.join(run.folder, "fit.log")
    with open(fit_log, "w") as handle:
        handle.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        message = result.stderr.strip().splitlines()[-1:] or ["no message"]
        raise SweepError(f"{run.name}: the fit failed: {message[0]}")

    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in run.figures:
            try:
                run.values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SweepError(f"{fit_log}: garbled figure line '{line.strip()}'")
    missing = [name for name in run.figures if name not in run.values]
    if missing:
        raise SweepError(f"{run.name}: no figure {', '.join(missing)} (see {fit_log})")


def sweep(runs, jobs):
    waiting = list(runs)
    active = []
    done = 0
    try:
        while waiting or active:
            while waiting and len(active) < jobs:
                run = waiting.pop(0)
                run.start()
                active.append(run)
            time.sleep(5)
            for run in [run for run in active if run.finished()]:
                active.remove(run)
                run.log.close()
                collect(run)
                done += 1
                shown = ", ".join(f"{name} {value:.3f}" for name, value in run.values.items())
                print(f"phase_sweep: {run.name} done in {run.minutes():.1f} min ({shown}), "
                      f"{done} of {len(runs)}", flush=True)
    finally:
        # stop the runs still going when one fails or the sweep is interrupted
        for run in active:
            run.process.terminate()
            run.process.wait()
            run.log.close()
            print(f"phase_sweep: {run.name} stopped", flush=True)


def write_doc(runs, date):
    by_key = {(run.bench, run.phase): run for run in runs}
    rows = []
    for phase in PHASES:
        steps = by_key[("channel_steps", phase)].values
        am = by_key[("channel_am", phase)].values
        rows.append((phase, steps["err_db"], am["err_db"], am["gain_200hz"]))
    steps_errors = [row[1] for row in rows]
    am_errors = [row[2] for row in rows]
    gains = [row[3] for row in rows]

    lines = [
        "Carrier-phase sweep",
        "===================",
        "",
        "The envelope filter integrates only while the channel is connected, about 382 us of",
        "every 1 ms frame, or 1.15 periods of the 3 kHz rectified ripple. The held sample",
        "therefore carries an offset set by the carrier phase against the frame.",
        "channel_steps judges its held samples against a line fitted through them, and",
        "channel_am against a duty-cycled filter model driven by the instantaneous input.",
        "This page records both benches at typical with the carrier phase stepped over one",
        "ripple period, which is half a carrier period. The rows main_corners and",
        f"main_typical allow an error of at most {ERROR_LIMIT_DB} dB, and am_gain_200hz asks for a",
        f"gain of at least {GAIN_LIMIT}.",
        "",
        "Running the sweep",
        "-----------------",
        "",
        "Both decks take the carrier phase at t = 0 from ``.param carrier_phase`` in degrees.",
        "Its default is 0, which the sign-off runs use. You regenerate this page with",
        "``make phases``, which runs ``python3 scripts/phase_sweep.py``. The script makes one",
        "call a run, at most two at a time::",
        "",
        f"    signoff sim {CONFIG} BENCH --corner {CORNER} --at carrier_phase=PHASE -j 1 \\",
        f"        --out {OUT_ROOT}/BENCH_PHASE",
        "",
        "channel_steps is fitted by ``scripts/logfit.py steps`` on its held samples. The",
        "post step of channel_am in the sign-off configuration assumes a phase of 0, so",
        "every am.txt is fitted again with",
        f"``scripts/envfit.py --am-phase {AM_PHASE} --carrier-phase PHASE``. Each fit's output",
        f"is kept in ``{OUT_ROOT}/BENCH_PHASE/fit.log``.",
        "",
        "Results",
        "-------",
        "",
        f"The sweep below was run on {date} with ``make phases``, at the {CORNER} corner",
        "on the schematic.",
        "",
        ".. list-table:: Error and AM gain at each carrier phase",
        "   :header-rows: 1",
        "",
        "   * - Carrier phase (degrees)",
        "     - channel_steps err_db (dB)",
        "     - channel_am err_db (dB)",
        "     - channel_am gain_200hz",
    ]
    for phase, steps_error, am_error, gain in rows:
        lines += [
            f"   * - {phase}",
            f"     - {steps_error:.2f}",
            f"     - {am_error:.2f}",
            f"     - {gain:.3f}",
        ]
    summary = (f"Over the four phases channel_steps err_db runs from {min(steps_errors):.2f} to "
               f"{max(steps_errors):.2f} dB, channel_am err_db from {min(am_errors):.2f} to "
               f"{max(am_errors):.2f} dB, and gain_200hz from {min(gains):.3f} to "
               f"{max(gains):.3f}.")
    worst = max(steps_errors + am_errors)
    if worst <= ERROR_LIMIT_DB:
        summary += f" Every err_db is within {ERROR_LIMIT_DB} dB."
    else:
        summary += f" The worst err_db, {worst:.2f} dB, is beyond {ERROR_LIMIT_DB} dB."
    if max(gains) < GAIN_LIMIT:
        summary += f" gain_200hz is below {GAIN_LIMIT} at every phase."
    elif min(gains) < GAIN_LIMIT:
        summary += f" gain_200hz is below {GAIN_LIMIT} at some phases."
    lines += ["", textwrap.fill(summary, width=88), ""]
    with open(DOC, "w") as handle:
        handle.write("\n".join(lines))
    print(f"phase_sweep: {DOC} written", flush=True)


def main():
    parser = argparse.ArgumentParser(prog="phase_sweep.py", description=DESCRIPTION)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                        help="runs at a time (default 2)")
    options = parser.parse_args()

    if not os.path.isfile(CONFIG):
        print(f"phase_sweep: error: {CONFIG} not found, run from the project's root",
              file=sys.stderr)
        return 1
    runs = [Run(bench, record, figures, phase)
            for bench, record, figures in BENCHES for phase in PHASES]
    date = datetime.date.today().isoformat()
    print(f"phase_sweep: {len(runs)} runs at {CORNER}, {options.jobs} at a time", flush=True)

    try:
        sweep(runs, options.jobs)
        write_doc(runs, date)
    except SweepError as error:
        print(f"phase_sweep: error: {error}", file=sys.stderr)
        return 1
    except FileNotFoundError as error:
        print(f"phase_sweep: error: {error.filename} not found", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
