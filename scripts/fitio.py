# Input and output of the fit scripts

import math

import numpy as np


class FitError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {np.format_float_positional(value, precision=6, trim='-')}")


def data_lines(path, comments=False, shown=None):
    """Read a text record and return (line number, text, fields) for each data line.

    With comments, comment lines are returned too, for records whose comments carry values.
    shown is the name that error messages give the file (default: the path).
    """
    shown = path if shown is None else shown
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise FitError(f"{shown}: no such file")
    except OSError as error:
        raise FitError(f"{shown}: {error.strerror}")
    if not lines:
        raise FitError(f"{shown}: file is empty")

    # skip blank lines and comments
    result = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text and (comments or not text.startswith("#")):
            result.append((number, text, text.split()))
    return result


def numbers(shown, number, text, fields, count):
    """The count numbers of one data line, or a FitError that names the file and line."""
    if len(fields) != count:
        raise FitError(f"{shown}:{number}: garbled line, expected {count} columns "
                       f"but found {len(fields)}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise FitError(f"{shown}:{number}: garbled line, not a number in '{text}'")
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"{shown}:{number}: NaN or inf in '{text}'")
    return values
