"""Datasheet row table from a sign-off run"""

import argparse
import csv
import os
import re
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- rows: begin -->"
END = "<!-- rows: end -->"

# what each bench simulates; every bench that includes the channel runs la_core's extraction
SOURCES = {
    "conformance": "transistors, la_core extracted",
    "wake": "transistors, la_core extracted",
    "noise": "transistors, la_core extracted (.noise)",
    "supply": "transistors, la_core extracted",
    "hold": "transistors, la_core extracted",
    "channel_steps": "transistors, la_core extracted, with the sequencer",
    "channel_am": "transistors, la_core extracted, with the sequencer",
    "model": "Verilog-A model against transistors (la_core extracted)",
    "envelope": "transistors, schematic of the envelope blocks",
    "loop": "transistors, schematic stages and loop (loops broken at the sense input and the keeper)",
    "store": "transistors, schematic stages and loop, one sleep",
    "frames": "transistors, la_core extracted, with the sequencer",
    "startup": "transistors, schematic of bias_ref",
    "seq": "RTL in Icarus",
    "seq_reset": "RTL in Icarus",
    "flow": "OpenROAD flow, sky130hd",
    "core_noise": "transistors, la_core extracted alone (.noise)",
}


class RowsError(ValueError):
    pass


def load_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    rows = []
    seen = set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RowsError(f"{path}: cannot read ({error})") from error
        includes = table.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(include)
        for spec in table.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise RowsError(f"{path}: a [[spec]] row without a name or a figure")
            rows.append(dict(spec, project=not path.endswith(".limits.toml")))

    read(config)
    return rows


def load_values(path):
    """Values of a run by row and corner; mismatch samples keep their worst."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise RowsError(f"{path}: not a values.csv (row, where, value)")
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError) as error:
                    raise RowsError(f"{path}: unparsed value {record['value']!r} of "
                                    f"{record['row']}") from error
                corner = record["where"].split()[0]
                values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    except OSError as error:
        raise RowsError(f"{path}: cannot read ({error})") from error
    return values


def worst(spec, numbers):
    if "max" in spec and "min" not in spec:
        return max(numbers)
    if "min" in spec and "max" not in spec:
        return min(numbers)
    return max(numbers, key=abs)


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec and "max" in spec:
        parts.append(f"{spec['min']:g} to {spec['max']:g}")
    elif "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    elif "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return f"{parts[0]} {unit}".strip()


def meets(spec, number):
    return spec.get("min", -float("inf")) <= number <= spec.get("max", float("inf"))


def table(rows, runs, pending):
    """Markdown rows: limit, the worst figure at each corner, source, status."""
    lines = ["| row | limit | tt | ss_cold | ff_hot | source | status |",
             "|---|---|---|---|---|---|---|"]
    for spec in rows:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        found = None
        for values in runs:
            if name in values:
                found = values[name]
                break
        cells = []
        status = []
        for corner in CORNERS:
            numbers = (found or {}).get(corner)
            if not numbers:
                cells.append("")
                continue
            number = worst(spec, numbers)
            cells.append(f"{number:.4g}" if abs(number) >= 1000 else f"{number:.3g}")
            status.append(meets(spec, number))
        label = f"{name} (project)" if spec.get("project") else name
        samples = spec.get("samples")
        if samples:
            label += f", {samples} mismatch samples (worst)"
        if spec.get("stretch"):
            label += " (stretch)"
        if found is None:
            verdict = "pending: not run" if name in pending else "not in this run"
        elif all(status):
            verdict = "met"
        elif spec.get("stretch"):
            verdict = "missed, gates nothing"
        elif name in pending:
            verdict = "missed, pending"
        else:
            verdict = "missed"
        source = SOURCES.get(bench)
        if source is None:
            raise RowsError(f"row {name}: no source is listed for bench {bench}")
        lines.append(f"| {label} | {limit_text(spec)} | {' | '.join(cells)} | {source} | {verdict} |")
    return "\n".join(lines)


def pending_rows(path):
    names = set()
    try:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"\S+:spec:(\S+)", line)
                if match:
                    names.add(match.group(1))
    except OSError as error:
        raise RowsError(f"{path}: cannot read ({error})") from error
    return names


def main():
    parser = argparse.ArgumentParser(prog="datasheet_rows.py", description=__doc__)
    parser.add_argument("datasheet", help="markdown file with the rows: begin and end markers")
    parser.add_argument("--config", action="append", required=True,
                        help="sign-off configuration whose rows are listed (repeatable)")
    parser.add_argument("--values", action="append", required=True,
                        help="spec/values.csv of a run (repeatable, first wins)")
    parser.add_argument("--run", required=True, help="words naming the run, for the page")
    parser.add_argument("--pending", default="signoff/pending")
    options = parser.parse_args()

    rows = []
    for config in options.config:
        print(f"datasheet_rows: reading {config}")
        rows += load_rows(config)
    runs = []
    for path in options.values:
        print(f"datasheet_rows: reading {path}")
        runs.append(load_values(path))
    text = table(rows, runs, pending_rows(options.pending))

    try:
        with open(options.datasheet) as handle:
            page = handle.read()
    except OSError as error:
        raise RowsError(f"{options.datasheet}: cannot read ({error})") from error
    if page.count(BEGIN) != 1 or page.count(END) != 1 or page.index(BEGIN) > page.index(END):
        raise RowsError(f"{options.datasheet}: needs one '{BEGIN}' line and one '{END}' after it")
    head, rest = page.split(BEGIN)
    _, tail = rest.split(END)
    block = (f"{BEGIN}\n<!-- Generated by scripts/datasheet_rows.py from the spec/values.csv of each"
             f" configuration's run; edit the script, not this table. -->\n\n"
             f"Figures from {options.run}.\n\n{text}\n\n{END}")
    with open(options.datasheet, "w") as handle:
        handle.write(head + block + tail)
    print(f"datasheet_rows: wrote {len(rows)} rows into {options.datasheet}")


if __name__ == "__main__":
    try:
        main()
    except RowsError as error:
        print(f"datasheet_rows: {error}", file=sys.stderr)
        sys.exit(1)
