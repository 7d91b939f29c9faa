# ==============================================================================
# waves.py : ngspice wrdata tables and waveform helpers
# ==============================================================================

import argparse
import math

import numpy as np

# wrdata rounds every time to a few significant digits, so a run stopped
# exactly at a read time can end a rounding step short of it. Times within
# this relative distance of the table's ends are taken as inside it.
TIME_TOLERANCE = 1e-7


class WaveError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def find_bad_row(path, width, body):
    for number, line in body:
        fields = line.split()
        if len(fields) != width:
            raise WaveError(f"{path}:{number}: {len(fields)} values where {width} columns are named")
        for field in fields:
            if not is_number(field):
                raise WaveError(f"{path}:{number}: '{field}' is not a number")
    raise WaveError(f"{path}: a value is not a number")


def read(path, names=()):
    try:
        with open(path) as table:
            lines = table.read().splitlines()
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveError(f"{path}: cannot be read ({error.strerror})") from None

    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise WaveError(f"{path}: empty file")

    # Header
    header = [name.lower() for name in rows[0][1].split()]
    if any(is_number(name) for name in header):
        raise WaveError(f"{path}: first line is not a line of vector names")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise WaveError(f"{path}: repeated column {', '.join(repeated)}")
    if "time" not in header:
        raise WaveError(f"{path}: no time column")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)}")

    # Values
    body = rows[1:]
    if not body:
        raise WaveError(f"{path}: no data rows")
    try:
        data = np.loadtxt([line for _, line in body], dtype=float, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(header):
        find_bad_row(path, len(header), body)
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise WaveError(f"{path}:{body[bad[0]][0]}: value is not finite")

    # Time axis
    time = data[:, header.index("time")]
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if stalled.size:
        number = body[stalled[0] + 1][0]
        raise WaveError(f"{path}:{number}: time {time[stalled[0] + 1]:g} does not increase")

    return {name: np.ascontiguousarray(data[:, column]) for column, name in enumerate(header)}


def write(path, columns):
    names = ["time"] + [name for name in columns if name != "time"]
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as table:
        table.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in data:
            table.write("".join(f" {value: .8e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# Time window
# ------------------------------------------------------------------------------

def slack(moment):
    return TIME_TOLERANCE * abs(moment)


def reaches(time, moment):
    return time[-1] >= moment - slack(moment)


def check_span(time, start, stop, what="window"):
    if time[0] > start + slack(start):
        raise WaveError(f"{what} starts at {start:g} s, before the table starts at {time[0]:g} s")
    if not reaches(time, stop):
        raise WaveError(f"{what} ends at {stop:g} s, after the table ends at {time[-1]:g} s")


# ------------------------------------------------------------------------------
# Signal helpers
# ------------------------------------------------------------------------------

def value_at(time, signal, moments):
    moments = np.asarray(moments, dtype=float)
    if moments.size:
        check_span(time, np.min(moments), np.max(moments), "sample time")
    return np.interp(moments, time, signal)


def crossings(time, signal, level):
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = signal[index], signal[index + 1]
    moments = time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)
    directions = np.where(above[index + 1], 1, -1)
    return moments, directions


def average(time, signal, start, stop):
    if not stop > start:
        raise WaveError(f"window end {stop:g} s is not after its start {start:g} s")
    check_span(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((value_at(time, signal, [start]), signal[inside],
                             value_at(time, signal, [stop])))
    return np.sum(np.diff(grid) * (values[1:] + values[:-1])) / 2 / (stop - start)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class FigureParser(argparse.ArgumentParser):
    # A usage error must reach the sign-off tool as an error line on stdout,
    # so it is raised here and reported by run() like any other bad input.
    def error(self, message):
        raise WaveError(message)


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.10g}"


def run(parser, measure, argv=None):
    try:
        figures = measure(parser.parse_intermixed_args(argv))
        for name, value in figures.items():
            if not isinstance(value, (int, np.integer)) and not math.isfinite(value):
                raise WaveError(f"figure {name} is not finite")
    except ValueError as error:
        print("error: " + " ".join(str(error).split()))
        return 2

    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0
