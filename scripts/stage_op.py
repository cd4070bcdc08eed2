#!/usr/bin/env python3
# Stage operating-point page

import argparse
import datetime
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
STAGES = range(1, 6)
SPREAD_LIMIT_MV = 20.0

DESCRIPTION = """\
Read the listing that `signoff sim ... stage_op` printed at tt, ss_cold and ff_hot and
write the stage operating-point page. A missing corner or figure, or a garbled value,
stops the script with a non-zero exit and writes nothing."""

INTRODUCTION = """\
Stage operating point
=====================

Every stage is a resistor-loaded NMOS pair whose R_CM sets the output common mode
about 0.6 V below VDDA, and VCM is a replica of that level which biases the stage 1
gates through R_IN. Stage 2 has its own R_CM, because the offset loop's auxiliary
pair draws its current through stage 2's loads. The common modes of the five stages
must lie within 20 mV of each other, so that the tails and the rectifiers keep their
headroom at ss_cold.

The testbench ``benches/stage_op.sp`` takes the operating point of the awake channel
with the sensor source at zero behind its 1 nF. It prints the output common mode of
every stage (the mean of P and N, oK_cm_v), its difference from VCM (oK_vcm_mv), the
spread of the five (cm_spread_mv) and every tail's V_DS (tailK_vds_v). No sign-off
row reads these figures.

Running the listing
-------------------

You regenerate this page with ``make stage-op``, which runs::

    signoff sim signoff/logamp.toml stage_op --corner tt,ss_cold,ff_hot -j 1 \\
        --out build/stage_op/run

and writes the figures that it prints into the tables below. The raw listing is kept
in ``build/stage_op/listing.txt``.

Results
-------
"""


class ListingError(Exception):
    pass


def read_listing(path):
    # collect the figures of each "stage_op CORNER: name=value, ..." line
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ListingError(f"cannot read {path}: {error.strerror}")

    figures = {}
    for line in lines:
        match = re.fullmatch(r"stage_op (\w+): (.*)", line.strip())
        if not match:
            continue
        corner, text = match.groups()
        values = {}
        for pair in text.split(", "):
            name, equals, value = pair.partition("=")
            if not equals:
                raise ListingError(f"{path}: garbled figure '{pair}' at {corner}")
            try:
                values[name] = float(value)
            except ValueError:
                raise ListingError(f"{path}: garbled value '{value}' for {name} at {corner}")
        figures[corner] = values

    missing = [corner for corner in CORNERS if corner not in figures]
    if missing:
        raise ListingError(f"{path}: no listing at {', '.join(missing)}")
    names = ["vdda_v", "vcm_v", "cm_spread_mv"]
    for stage in STAGES:
        names += [f"o{stage}_cm_v", f"o{stage}_vcm_mv", f"tail{stage}_vds_v"]
    for corner in CORNERS:
        for name in names:
            if name not in figures[corner]:
                raise ListingError(f"{path}: no figure {name} at {corner}")
    return figures


def table(caption, first, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", "", f"   * - {first}"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for label, cells in rows:
        lines.append(f"   * - {label}")
        lines += [f"     - {cell}" for cell in cells]
    return lines + [""]


def joined(items):
    if len(items) == 1:
        return items[0]
    return ", ".join(items[:-1]) + " and " + items[-1]


def page(figures, date):
    lines = [INTRODUCTION, f"The listing below was run on {date} with ``make stage-op``, on the schematic.", ""]

    # common modes against VCM
    rows = [("VDDA", [f"{figures[c]['vdda_v']:.4f}" for c in CORNERS]),
            ("VCM", [f"{figures[c]['vcm_v']:.4f}" for c in CORNERS])]
    for stage in STAGES:
        rows.append((f"O{stage}", [f"{figures[c][f'o{stage}_cm_v']:.4f} ({figures[c][f'o{stage}_vcm_mv']:+.1f})"
                                   for c in CORNERS]))
    rows.append(("Spread of O1 to O5", [f"{figures[c]['cm_spread_mv']:.1f} mV" for c in CORNERS]))
    lines += table("Output common mode in V, with its difference from VCM in mV", "Node", rows)

    # tail headroom
    rows = [(str(stage), [f"{figures[c][f'tail{stage}_vds_v']:.3f}" for c in CORNERS]) for stage in STAGES]
    lines += table("Tail V_DS in V", "Stage", rows)

    # spread against its budget, and the stage farthest from VCM
    within = [c for c in CORNERS if figures[c]["cm_spread_mv"] <= SPREAD_LIMIT_MV]
    above = [f"{c} ({figures[c]['cm_spread_mv']:.1f} mV)" for c in CORNERS
             if figures[c]["cm_spread_mv"] > SPREAD_LIMIT_MV]
    if not above:
        lines.append("The spread is within 20 mV at every corner.")
    elif not within:
        lines.append(f"The spread is above 20 mV at every corner: {joined(above)}.")
    else:
        lines.append(f"The spread is within 20 mV at {joined(within)}, and above it at {joined(above)}.")
    farthest = []
    for corner in CORNERS:
        stage = max(STAGES, key=lambda k: abs(figures[corner][f"o{k}_vcm_mv"]))
        farthest.append(f"stage {stage} at {corner} ({figures[corner][f'o{stage}_vcm_mv']:+.1f} mV)")
    lines += ["The stage farthest from VCM is", f"{joined(farthest)}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stage_op.py", description=DESCRIPTION)
    parser.add_argument("listing", help="output of signoff sim for the stage_op bench")
    parser.add_argument("page", help="reStructuredText page to write")
    options = parser.parse_args(argv)

    try:
        figures = read_listing(options.listing)
    except ListingError as error:
        print(f"stage_op: error: {error}", file=sys.stderr)
        return 1
    text = page(figures, datetime.date.today().isoformat())
    with open(options.page, "w") as handle:
        handle.write(text)
    print(f"stage_op: {options.page} written", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
