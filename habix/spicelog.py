# ==============================================================================
# spicelog.py : named figures from an ngspice log
# ==============================================================================

import math
import re

from habix import waves

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")

# ngspice prints these when a run went wrong but it still exits with status 0
FAILURE_LINES = re.compile(r"^\s*(error\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small"
                           r"|.*singular matrix|.*no such vector|.*could not find)", re.IGNORECASE)


def failure(text):
    for line in text.splitlines():
        if FAILURE_LINES.match(line):
            return line.strip()
    return None


def figures(text, names, source="log", optional=()):
    # Each wanted name must appear once, with one finite number after it. An
    # optional name may be absent, but is held to the same rules when present.
    wanted = set(names) | set(optional)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise waves.WaveError(f"{source}:{number}: {name} is '{match.group(2)}', not a number") from None
        if not math.isfinite(value):
            raise waves.WaveError(f"{source}:{number}: {name} is not finite")
        if name in found:
            raise waves.WaveError(f"{source}:{number}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise waves.WaveError(f"{source}: no {', '.join(missing)}")
    return found


def read_figures(path, names, optional=()):
    try:
        with open(path) as log:
            text = log.read()
    except FileNotFoundError:
        raise waves.WaveError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise waves.WaveError(f"{path}: not a text file") from None
    problem = failure(text)
    if problem:
        raise waves.WaveError(f"{path}: {problem}")
    return figures(text, names, str(path), optional)
