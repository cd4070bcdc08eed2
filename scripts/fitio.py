# Input and output of the fit scripts

import numpy as np


class FitError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {np.format_float_positional(value, precision=6, trim='-')}")


def data_lines(path):
    """Read a text record and return (line number, text, fields) for each data line."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise FitError(f"{path}: no such file")
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    if not lines:
        raise FitError(f"{path}: file is empty")

    # skip blank lines and comments
    result = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text and not text.startswith("#"):
            result.append((number, text, text.split()))
    return result
