#!/usr/bin/env python3
# ==============================================================================
# injection.py : decision bench with the injection paths varied
# ==============================================================================

import argparse
import os
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import figures
import variant

ROOT = variant.ROOT
FOLDER = ROOT / "build" / "injection"
PATHS = ["xm29", "xm30", "xm31", "xm32"]
CONFIG = "signoff/habix.toml"
TAPS = ["1", "4", "7"]
EDGES = ["rise", "fall"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(project, corner, out):
    """Decision bench on one project folder at one corner, into the folder out."""
    command = ["signoff", "sim", CONFIG, "decision", "--corner", corner, "--out", str(out)]
    print(f"== (cd {os.path.relpath(project, ROOT)} && {shlex.join(command)})", flush=True)

    # a decision that does not flip ends the run non-zero; the table shows it
    subprocess.run(command, cwd=project, stdout=subprocess.DEVNULL)
    return str(out)


def simulate_all(jobs, runs):
    """Runs of (project, corner, name), at most jobs at once, folders in order."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda run: simulate(*run), runs))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def failures(run, tap, edge):
    """Measures of the tap that failed in the edge's own decision.

    The deck searches the rising trip point first, so a failure before the
    rising delay belongs to it and one after it to the falling one."""
    rise = run.failed_before.get(f"decision.delay_tap{tap}_rise_ns", frozenset())
    if edge == "rise":
        found = rise
    else:
        found = run.failed_before.get(f"decision.delay_tap{tap}_fall_ns", frozenset()) - rise
    return {name for name in found if name == f"decision.tout{tap}"}


def delay(run, tap, edges=EDGES):
    """Worst decision time at a tap, or "no flip" where a decision failed."""
    values = []
    for edge in edges:
        value = run.value(f"decision.delay_tap{tap}_{edge}_ns")
        if isinstance(value, str):
            return value

        # no crossing at all, or only the history decision's crossing
        if failures(run, tap, edge) or value <= 0:
            return "no flip"
        values.append(value)
    return max(values)


def worst_delay(run, taps):
    values = [delay(run, tap) for tap in taps]
    if any(isinstance(value, str) for value in values):
        return None
    return max(values)


def best_width(results, taps=("1", "7")):
    """Width with the least worst decision time at the taps; the narrower on a tie."""
    scored = [(worst_delay(run, taps), width) for width, run in results]
    scored = [entry for entry in scored if entry[0] is not None]
    if not scored:
        raise ValueError(f"no width decided at taps {' and '.join(taps)}")
    return min(scored)[1]


def width_name(width):
    return "width_" + f"{width:g}".replace(".", "p")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def decision_rows(runs):
    rows = [[f"tap {tap} {edge} (ns)"] + [figures.cell(delay(run, tap, [edge]), 3) for run in runs]
            for tap in TAPS for edge in EDGES]
    rows += [[f"trip {tap} {edge} (mV)"] + [
        figures.cell(run.value(f"decision.trip_tap{tap}_{edge}_mv"), 2) for run in runs]
        for tap in TAPS for edge in EDGES]
    return rows


def sweep_rows(results):
    rows = []
    for width, run in results:
        row = [f"{width:g}"]
        row += [figures.cell(delay(run, tap), 3) for tap in TAPS]
        row += [figures.cell(run.value(f"decision.trip_tap{tap}_{edge}_mv"), 2)
                for tap in ("1", "7") for edge in EDGES]
        rows.append(row)
    return rows


SWEEP_HEADER = ["W (um)", "tap 1 (ns)", "tap 4 (ns)", "tap 7 (ns)",
                "trip 1 rise (mV)", "trip 1 fall (mV)", "trip 7 rise (mV)", "trip 7 fall (mV)"]


def write(path, text):
    path.write_text(text + "\n")
    print(f"\n{path.relative_to(ROOT)}\n\n{text}", flush=True)


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def compare(args):
    base = args.folder / "compare"
    copy = base / "no_paths"
    variant.make_copy(copy, remove=PATHS)

    columns, runs = [], []
    for corner in args.corners:
        columns += [f"{corner} with", f"{corner} without"]
        runs += [(ROOT, corner, base / f"product_{corner}"),
                 (copy, corner, copy / "build" / f"no_paths_{corner}")]
    folders = simulate_all(args.jobs, runs)

    results = [figures.Run(folder) for folder in folders]
    write(base / "table.rst", figures.table(["Decision"] + columns, decision_rows(results)))


def sweep(args):
    base = args.folder / "sweep"
    runs = []
    for width in args.widths:
        copy = base / width_name(width)
        variant.make_copy(copy, widths={name: width for name in PATHS})
        runs.append((copy, args.corner, copy / "build" / args.corner))
    folders = simulate_all(args.jobs, runs)

    results = [(width, figures.Run(folder)) for width, folder in zip(args.widths, folders)]
    write(base / f"table_{args.corner}.rst", figures.table(SWEEP_HEADER, sweep_rows(results)))
    best = best_width(results)

    # the chosen width at the other corners, beside the product
    copy = base / width_name(best)
    columns = [f"{args.corner} W={best:g}"]
    runs = []
    for corner in args.others:
        columns += [f"{corner} W={best:g}", f"{corner} product"]
        runs += [(copy, corner, copy / "build" / corner), (ROOT, corner, base / f"product_{corner}")]
    folders = [folders[args.widths.index(best)]] + simulate_all(args.jobs, runs)

    results = [figures.Run(folder) for folder in folders]
    write(base / "table_best.rst", figures.table(["Decision"] + columns, decision_rows(results)))


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive number")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, choices=[1, 2], default=1,
                        help="simulations at once")
    parser.add_argument("--folder", type=Path, default=FOLDER,
                        help="folder under build/ for the copies and runs")
    commands = parser.add_subparsers(dest="command", required=True)

    parser_compare = commands.add_parser("compare")
    parser_compare.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    parser_compare.set_defaults(run=compare)

    parser_sweep = commands.add_parser("sweep")
    parser_sweep.add_argument("--widths", nargs="+", type=positive,
                              default=[0.42, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0])
    parser_sweep.add_argument("--corner", default="ss_cold")
    parser_sweep.add_argument("--others", nargs="+", default=["tt", "ff_hot"])
    parser_sweep.set_defaults(run=sweep)

    args = parser.parse_args(argv)
    if args.command == "sweep" and len(set(args.widths)) < len(args.widths):
        parser.error("a width is given twice")
    args.folder = args.folder.resolve()
    if ROOT / "build" not in args.folder.parents:
        parser.error(f"{args.folder} is not a folder under build/")
    args.folder.mkdir(parents=True, exist_ok=True)
    try:
        args.run(args)
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
