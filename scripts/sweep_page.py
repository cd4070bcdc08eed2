#!/usr/bin/env python3
# Sweep page writer

import argparse
import csv
import math
import re
import sys
import textwrap

PAGES = {
    "phases": {
        "title": "Carrier-phase sweep",
        "parameter": "carrier_phase",
        "heading": "Carrier phase (degrees)",
        "rows": (("main_corners", "channel_steps err_db (dB)"),
                 ("main_typical", "channel_am err_db (dB)"),
                 ("am_gain_200hz", "channel_am gain_200hz")),
        "text": """\
The window sequencer connects the envelope filter for 333 us of every 1 ms frame, one
period of the 3 kHz rectified ripple, so the held samples should not depend on the
carrier phase against the frame. This page records channel_steps and channel_am at
typical with the carrier phase stepped over one ripple period (half a carrier period).
The rows main_corners and main_typical allow at most 2 dB, and the project row
am_gain_200hz asks for at least 0.7. Each bench's post step fits the record with the
carrier phase that the deck wrote beside it.""",
    },
    "detuned": {
        "title": "Carriers off the centre",
        "parameter": "carrier_hz",
        "heading": "Carrier (Hz)",
        "rows": (("wake", "wake err_db (dB)"),
                 ("fast_wake", "wake settle_us (us)"),
                 ("main_corners", "channel_steps err_db (dB)")),
        "text": """\
The window is one ripple period only for a carrier of exactly 1.5 kHz. Off the centre
a held node reconnects at another ripple phase than it left, and the wake row sees the
difference. These runs are recorded cases outside CI. The wake row allows at most
0.5 dB, the stretch row fast_wake asks for 15 us, and main_corners allows 2 dB. A
wake figure above its limit here is a recorded miss of a carrier that the frame does
not lock, not a failure of the sign-off, which runs the centre carrier.""",
    },
}

WHERE = re.compile(r"^(\S+) (\w+)=(\S+)$")


class PageError(Exception):
    pass


def read_values(path, parameter):
    """Values by (row, parameter value), and the corner they came from."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise PageError(f"{path}: no such file")
    except OSError as error:
        raise PageError(f"{path}: {error.strerror}")
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PageError(f"{path}: not a signoff values.csv (header {rows[0] if rows else 'missing'})")

    values = {}
    corners = set()
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != 5:
            raise PageError(f"{path}:{number}: garbled line, {len(fields)} fields")
        row, where, value, _, _ = fields
        match = WHERE.match(where)
        if not match or match.group(2) != parameter:
            raise PageError(f"{path}:{number}: '{where}' is not a run at one {parameter}")
        try:
            point = float(match.group(3))
            figure = float(value)
        except ValueError:
            raise PageError(f"{path}:{number}: not a number in '{where}' or '{value}'")
        if not math.isfinite(figure):
            raise PageError(f"{path}:{number}: {row} is {value}")
        values[(row, point)] = figure
        corners.add(match.group(1))
    return values, corners


def write_page(kind, values, corners, run, output):
    page = PAGES[kind]
    points = sorted({point for _, point in values})
    if not points:
        raise PageError("no values to write")
    for row, _ in page["rows"]:
        missing = [point for point in points if (row, point) not in values]
        if missing:
            raise PageError(f"no {row} at {page['parameter']} = "
                            f"{', '.join(f'{point:g}' for point in missing)}")

    lines = [page["title"], "=" * len(page["title"]), ""]
    lines += [page["text"], ""]
    lines += [textwrap.fill(f"The table below was made by {run}, at {', '.join(sorted(corners))}, "
                            "with la_core from its extraction and the other blocks from their "
                            "schematics.", width=88), ""]
    lines += [f".. list-table:: {page['title']}", "   :header-rows: 1", ""]
    lines += [f"   * - {page['heading']}"] + [f"     - {label}" for _, label in page["rows"]]
    for point in points:
        lines.append(f"   * - {point:g}")
        lines += [f"     - {values[(row, point)]:.3f}" for row, _ in page["rows"]]
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"sweep_page: {output} written with {len(points)} points")


def main():
    parser = argparse.ArgumentParser(
        prog="sweep_page.py",
        description="Write a page of the rows that `signoff sim ... --at` left in values.csv.")
    parser.add_argument("kind", choices=sorted(PAGES))
    parser.add_argument("values", help="spec/values.csv of the sweep")
    parser.add_argument("output", help="page to write (reStructuredText)")
    parser.add_argument("--run", required=True, help="the run that made the values, in words")
    options = parser.parse_args()

    try:
        values, corners = read_values(options.values, PAGES[options.kind]["parameter"])
        write_page(options.kind, values, corners, options.run, options.output)
    except PageError as error:
        print(f"sweep_page: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
