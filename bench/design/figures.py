#!/usr/bin/env python3
# ==============================================================================
# figures.py : figures of signoff sim runs as an RST table
# ==============================================================================

import argparse
import glob
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!")


class LogError(ValueError):
    pass


class Run:
    """Figures of the runs under the folders that match, keyed bench.name.

    ngspice keeps the last value of a measure that fails, so every failed
    measure is kept in order with the figures, and a figure printed after one
    can be told apart from a good one."""

    def __init__(self, pattern):
        self.figures = {}
        self.errors = {}
        self.failed = set()
        self.failed_before = {}

        folders = sorted(folder for folder in glob.glob(pattern) if Path(folder).is_dir())
        if not folders:
            raise LogError(f"{pattern}: no run folder")
        for folder in folders:
            logs = sorted(Path(folder).glob("spec/*/*/run.log"))
            if not logs:
                raise LogError(f"{folder}: no run log under spec/")
            for log in logs:
                bench = log.parent.parent.name
                if bench in self.errors:
                    raise LogError(f"{pattern}: bench {bench} was run more than once")
                self.errors[bench] = None
                self.read(bench, log)

                # a post script prints its figures into a log of its own
                post = log.with_name("post.log")
                if post.exists():
                    self.read(bench, post)

    def read(self, bench, path):
        try:
            text = Path(path).read_text()
        except UnicodeDecodeError:
            raise LogError(f"{path}: not a text file") from None
        self.errors.setdefault(bench, None)

        for number, line in enumerate(text.splitlines(), 1):
            figure = FIGURE.match(line)
            failed = FAILED.match(line)
            if figure:
                name = f"{bench}.{figure[1]}"
                try:
                    value = float(figure[2])
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise LogError(f"{path}:{number}: {figure[1]} is '{figure[2]}', not a number")
                self.figures.setdefault(name, []).append(value)
                self.failed_before[name] = frozenset(self.failed)
            elif failed:
                self.failed.add(f"{bench}.{failed[1]}")
            elif line.startswith("error:") and not self.errors[bench]:
                self.errors[bench] = line[len("error:"):].strip()

    def value(self, names):
        """Worst (greatest) of the names given with '|', or why there is none."""
        found = [value for name in names.split("|") for value in self.figures.get(name, [])]
        if found:
            return max(found)
        bench = names.split("|")[0].split(".")[0]
        if bench not in self.errors:
            return "not run"
        return "error" if self.errors[bench] else "no figure"


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def cell(entry, digits):
    if isinstance(entry, str):
        return entry
    return f"{entry:.{digits}f}"


def table(header, rows):
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def pair(entry, what):
    label, equals, value = entry.partition("=")
    if not equals or not label.strip() or not value.strip():
        raise LogError(f"{what} '{entry}' is not LABEL=VALUE")
    return label.strip(), value.strip()


def figure_names(names):
    for name in names.split("|"):
        if not re.fullmatch(r"\w+\.\w+", name):
            raise LogError(f"figure '{name}' is not BENCH.NAME")
    return names


def report(run_entries, figure_entries, digits=3, title="Figure"):
    columns = [pair(entry, "run") for entry in run_entries]
    figures = [pair(entry, "figure") for entry in figure_entries]
    runs = [Run(pattern) for _, pattern in columns]

    rows = [[label] + [cell(run.value(figure_names(names)), digits) for run in runs]
            for label, names in figures]
    lines = [table([title] + [label for label, _ in columns], rows)]

    # errors and failed measures, named under the table
    for (label, _), run in zip(columns, runs):
        for bench, message in run.errors.items():
            if message:
                lines.append(f"\n{label}, {bench}: {message}")
        for name in sorted(run.failed):
            lines.append(f"\n{label}: measure {name} found nothing")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", action="append", required=True, metavar="LABEL=FOLDERS",
                        help="a column, with a glob of run folders")
    parser.add_argument("--figure", action="append", required=True, metavar="LABEL=NAMES",
                        help="a row, bench.name, with '|' between names for the worst")
    parser.add_argument("--digits", type=int, default=3)
    parser.add_argument("--title", default="Figure")
    args = parser.parse_args(argv)

    try:
        print(report(args.run, args.figure, args.digits, args.title))
    except (LogError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
