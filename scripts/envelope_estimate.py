#!/usr/bin/env python3
# Envelope filter estimate

import argparse
import math
import os
import sys

# Keep BLAS on one thread: every matrix here is small.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
from scipy.linalg import expm

NEPER_DB = 20 / math.log(10)
CARRIER_HZ = 1500.0
FRAME_S = 1e-3
WINDOW_S = 333e-6
AM_HZ = 200.0
FLOOR = 0.03

# RC spread of res_xhigh_po (rs 2000 +-300 ohm/sq) and cap_mim_m3_1 (ca 2.0 +-0.22 fF/um2)
CORNERS = {"tt": 1.0, "ss_cold": 1.15 * 1.115, "ff_hot": 0.85 * 0.89}

DESCRIPTION = """\
Estimate the held-sample gain at 200 Hz and the ripple of a cascade of held RC
sections, as the window sequencer runs them: connected for one ripple period
(333 us) of every 1 ms frame and frozen otherwise.

gain is the held-sample gain of the cascade alone for a 200 Hz sinusoid, in steady
state, from matrix exponentials of the cascade over one window and one frame.
ripple_db is the largest deviation of the always-on output from its period mean,
input-referred, for the log law of a steady tone, ln(max(|sin|, 0.03)) in nepers,
whose harmonics of the 3 kHz ripple the filter attenuates. The wake row sees this
deviation 40 us after enable. Each corner scales every time constant by the RC
spread of res_xhigh_po and cap_mim_m3_1 (ss_cold slower, ff_hot faster).

Give the sections either as --poles K --hz F (K equal poles at F Hz) or as
--sections R1,C1 R2,C2 ... in Mohm and pF (the cell's own values). With --table,
print the best equal-pole cascade for each K whose ripple at ff_hot stays within
--ripple-limit. With --measured FILE, read the poles that a bench measured at one
corner ("pole_hz = F", one line a pole) and print the estimate for them alone,
with no corner scaling."""


class EstimateError(Exception):
    pass


def cascade(taus):
    """State matrix and input vector of first-order sections in cascade."""
    rates = 1 / np.asarray(taus, dtype=float)
    system = np.diag(-rates) + np.diag(rates[1:], -1)
    entry = np.zeros(rates.size)
    entry[0] = rates[0]
    return system, entry


def held_gain(taus, frequency=AM_HZ, window=WINDOW_S, frame=FRAME_S):
    """Steady-state gain of the last state, sampled as each window ends."""
    system, entry = cascade(taus)
    size = entry.size
    omega = 2 * np.pi * frequency
    decay = expm(system * window)
    forced = np.linalg.solve(1j * omega * np.eye(size) - system,
                             (np.exp(1j * omega * window) * np.eye(size) - decay) @ entry)
    state = np.linalg.solve(np.eye(size) - decay * np.exp(-1j * omega * frame), forced)
    return float(abs(state[-1]))


def ripple_db(taus, carrier=CARRIER_HZ, points=4096):
    """Largest deviation of the always-on output from its mean, dB input-referred."""
    angle = np.pi * np.arange(points) / points
    law = np.log(np.maximum(np.abs(np.sin(angle)), FLOOR))
    spectrum = np.fft.rfft(law)
    omega = 2 * np.pi * 2 * carrier * np.arange(spectrum.size)
    response = np.ones(spectrum.size, dtype=complex)
    for tau in taus:
        response /= 1 + 1j * omega * tau
    output = np.fft.irfft(spectrum * response, points) * NEPER_DB
    return float(max(output.max() - output.mean(), output.mean() - output.min()))


def report(label, taus):
    poles = ", ".join(f"{1 / (2 * np.pi * tau):.0f}" for tau in taus)
    print(f"estimate: {label}: {len(taus)} poles at {poles} Hz")
    print(f"gain_200hz = {held_gain(taus):.4f}")
    for corner, scale in CORNERS.items():
        print(f"ripple_{corner}_db = {ripple_db([tau * scale for tau in taus]):.4f}")


def table(limit):
    print(f"estimate: best equal poles with ripple at ff_hot within {limit} dB")
    print(f"{'K':>3} {'pole Hz':>8} {'gain':>6} {'ripple tt':>10} {'ripple ff_hot':>14}")
    for poles in range(3, 11):
        best = None
        for hz in np.arange(500.0, 6000.0, 25.0):
            taus = [1 / (2 * np.pi * hz)] * poles
            if ripple_db([tau * CORNERS["ff_hot"] for tau in taus]) <= limit:
                best = (hz, taus)
        if best is None:
            print(f"{poles:>3} {'none':>8}")
            continue
        hz, taus = best
        print(f"{poles:>3} {hz:8.0f} {held_gain(taus):6.3f} {ripple_db(taus):10.3f} "
              f"{ripple_db([tau * CORNERS['ff_hot'] for tau in taus]):14.3f}", flush=True)


def read_poles(path):
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise EstimateError(f"{path}: {error.strerror}")
    taus = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 3 or fields[:2] != ["pole_hz", "="]:
            raise EstimateError(f"{path}:{number}: garbled line '{line}'")
        try:
            hz = float(fields[2])
        except ValueError:
            raise EstimateError(f"{path}:{number}: not a number in '{line}'")
        if not (hz > 0 and math.isfinite(hz)):
            raise EstimateError(f"{path}:{number}: a pole must be positive")
        taus.append(1 / (2 * np.pi * hz))
    if not taus:
        raise EstimateError(f"{path}: no poles")
    return taus


def parse_sections(texts):
    taus = []
    for text in texts:
        fields = text.split(",")
        if len(fields) != 2:
            raise EstimateError(f"section '{text}' is not R,C (Mohm,pF)")
        try:
            resistance, capacitance = (float(field) for field in fields)
        except ValueError:
            raise EstimateError(f"section '{text}' is not a pair of numbers")
        if not (resistance > 0 and capacitance > 0 and math.isfinite(resistance * capacitance)):
            raise EstimateError(f"section '{text}' needs positive, finite R and C")
        taus.append(resistance * 1e6 * capacitance * 1e-12)
    return taus


def main():
    parser = argparse.ArgumentParser(prog="envelope_estimate.py", description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--poles", type=int, help="number of equal poles")
    parser.add_argument("--hz", type=float, help="frequency of the equal poles")
    parser.add_argument("--sections", nargs="+", metavar="R,C", help="sections in Mohm,pF")
    parser.add_argument("--table", action="store_true", help="best cascade for each K")
    parser.add_argument("--measured", metavar="FILE", help="poles measured at one corner")
    parser.add_argument("--ripple-limit", type=float, default=0.4,
                        help="ripple at ff_hot for --table, dB (default 0.4)")
    options = parser.parse_args()

    try:
        if options.table:
            if not options.ripple_limit > 0:
                raise EstimateError("--ripple-limit must be positive")
            table(options.ripple_limit)
        elif options.measured:
            taus = read_poles(options.measured)
            print(f"estimate: {len(taus)} measured poles from {options.measured}")
            print(f"estimate_gain_200hz = {held_gain(taus):.4f}")
            print(f"estimate_ripple_db = {ripple_db(taus):.4f}")
        elif options.sections:
            report("sections", parse_sections(options.sections))
        elif options.poles is not None and options.hz is not None:
            if not 1 <= options.poles <= 20:
                raise EstimateError("--poles must be from 1 to 20")
            if not (options.hz > 0 and math.isfinite(options.hz)):
                raise EstimateError("--hz must be positive")
            report("equal poles", [1 / (2 * np.pi * options.hz)] * options.poles)
        else:
            raise EstimateError("give --poles and --hz, --sections or --table")
    except EstimateError as error:
        print(f"estimate: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
