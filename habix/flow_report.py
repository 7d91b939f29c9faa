# ==============================================================================
# flow_report.py : encoder figures from the routed design's reports
# ==============================================================================

import json
import math
import sys

from habix import waves

CORNERS    = ("slow", "fast")
CHECKS     = ("setup", "hold")
COUNTS     = ("antenna_nets", "therm_buffers")
DRC_METRIC = "detailedroute__route__drc_errors"


def parser():
    options = waves.FigureParser(prog="python3 -m habix.flow_report",
                                 description="Violations and slack of the routed encoder.")
    options.add_argument("--route", required=True, metavar="JSON",
                         help="the flow's detailed routing metrics (5_2_route.json)")
    options.add_argument("--slow", required=True, metavar="REPORT", help="routed.tcl report, slow corner")
    options.add_argument("--fast", required=True, metavar="REPORT", help="routed.tcl report, fast corner")
    options.add_argument("--endpoints", type=int, required=True,
                         help="timed endpoints expected for each check")
    options.add_argument("--period", type=waves.number, required=True, help="clock period (ns)")
    return options


def count(text, what):
    try:
        value = int(text)
    except (TypeError, ValueError):
        raise waves.WaveError(f"{what}: '{text}' is not a whole number") from None
    if value < 0:
        raise waves.WaveError(f"{what}: {value} is negative")
    return value


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_route(path):
    try:
        with open(path) as source:
            metrics = json.load(source)
    except OSError as error:
        raise waves.WaveError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise waves.WaveError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise waves.WaveError(f"{path}: no {DRC_METRIC}")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int):
        raise waves.WaveError(f"{path}: {DRC_METRIC} is '{value}', not a count")
    return count(value, f"{path}: {DRC_METRIC}")


def read_corner(path, corner, endpoints, period):
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise waves.WaveError(f"{path}: {error.strerror}") from None

    found = {"corner": None, **{name: None for name in COUNTS}}
    slacks = {check: {} for check in CHECKS}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        where = f"{path}:{number}"
        if not fields:
            continue

        # Endpoint slack
        if fields[0] in CHECKS:
            if len(fields) != 3:
                raise waves.WaveError(f"{where}: expected '{fields[0]} ENDPOINT SLACK'")
            check, endpoint, text = fields
            if endpoint in slacks[check]:
                raise waves.WaveError(f"{where}: {check} of {endpoint} is listed twice")
            try:
                slack = float(text)
            except ValueError:
                raise waves.WaveError(f"{where}: slack '{text}' is not a number") from None
            # A slack beyond the period comes from a path with no required
            # time, which OpenSTA reports as a huge number.
            if not math.isfinite(slack) or abs(slack) > period:
                raise waves.WaveError(f"{where}: slack {text} ns is beyond the {period:g} ns "
                                      "period, so the path is not timed")
            slacks[check][endpoint] = slack
            continue

        # Corner and counts
        if fields[0] not in found or len(fields) != 2:
            raise waves.WaveError(f"{where}: unknown line '{line.strip()}'")
        if found[fields[0]] is not None:
            raise waves.WaveError(f"{where}: {fields[0]} is given twice")
        found[fields[0]] = fields[1] if fields[0] == "corner" else count(fields[1], where)

    if found["corner"] != corner:
        raise waves.WaveError(f"{path}: report is for corner '{found['corner']}', not '{corner}'")
    for name in COUNTS:
        if found[name] is None:
            raise waves.WaveError(f"{path}: no {name}")
    for check in CHECKS:
        if len(slacks[check]) != endpoints:
            raise waves.WaveError(f"{path}: {len(slacks[check])} {check} endpoints timed, "
                                  f"{endpoints} expected")

    report = {check: min(slacks[check].values()) for check in CHECKS}
    report.update({name: found[name] for name in COUNTS})
    return report


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(args):
    if args.endpoints < 1:
        raise waves.WaveError("--endpoints must be at least 1")
    if args.period <= 0:
        raise waves.WaveError("--period must be positive")

    drc = read_route(args.route)
    corners = {corner: read_corner(getattr(args, corner), corner, args.endpoints, args.period)
               for corner in CORNERS}

    # Buffers on THERM break the slices' timing budget, so the run stops here
    # rather than report slack that the macro cannot have.
    buffers = max(report["therm_buffers"] for report in corners.values())
    if buffers:
        raise waves.WaveError(f"{buffers} buffer pins on THERM nets, where the flow must add none")

    figures = {"violations": drc + max(report["antenna_nets"] for report in corners.values())}
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = corners[corner][check]
    return figures


def main(argv=None):
    return waves.run(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
