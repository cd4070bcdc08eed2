# Running a script under test and reading its figures

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (-?\d+(\.\d*)?)$")


def run_script(name, *arguments):
    """Run scripts/NAME from the project's root, and show what it printed."""
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / name), *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def figures(result):
    """The "name = value" figures of a run that must have passed."""
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if "=" in line:
            match = FIGURE.match(line)
            assert match, f"not a figure line: {line!r}"
            found[match.group(1)] = float(match.group(2))
    return found
