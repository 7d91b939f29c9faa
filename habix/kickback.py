# ==============================================================================
# kickback.py : clock kickback on the comparator input node
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np

from habix import waves

# The level before CK is taken this long ahead of the edge, so the reset
# transient has settled and the edge itself has not yet begun.
LEVEL_LEAD = 20e-12


def parser():
    options = waves.FigureParser(prog="python3 -m habix.kickback",
                                 description="Worst kickback on a node over judged clock cycles.")
    options.add_argument("files", nargs="+", metavar="FILE")
    options.add_argument("--ratio", action="store_true",
                         help="report the reference kick over the node kick")
    options.add_argument("--node", required=True, help="node vector, for example 'v(vin)'")
    options.add_argument("--reference", help="reference node vector (with --ratio)")
    options.add_argument("--also", action="append", default=[], metavar="NODE",
                         help="another node vector whose kick is printed, for example 'v(xhabix.ap)'")
    options.add_argument("--period", type=waves.number, required=True, help="clock period (s)")
    options.add_argument("--first-edge", type=waves.number, required=True,
                         help="rising clock edge that starts cycle 1 (s)")
    options.add_argument("--cycles", type=int, nargs=2, required=True, metavar=("FIRST", "LAST"),
                         help="judged cycles, 1-based and inclusive")
    return options


def stem_name(path):
    name = re.sub(r"[^A-Za-z0-9_]", "_", Path(path).stem)
    if not re.match(r"[A-Za-z_]", name):
        name = "file_" + name
    return name


def worst_kick(time, signal, first_edge, period, cycles):
    first, last = cycles
    kicks = []
    for cycle in range(first, last + 1):
        edge = first_edge + (cycle - 1) * period
        level = waves.value_at(time, signal, [edge - LEVEL_LEAD])[0]
        inside = (time >= edge) & (time < edge + period)
        values = np.concatenate((waves.value_at(time, signal, [edge]), signal[inside]))
        kicks.append(np.max(np.abs(values - level)))
    return max(kicks)


def node_name(node):
    # v(xhabix.ap) becomes xhabix_ap
    inner = re.fullmatch(r"\s*v\((.+)\)\s*", node, flags=re.IGNORECASE)
    name = re.sub(r"[^A-Za-z0-9_]", "_", (inner.group(1) if inner else node).strip()).lower()
    if not name.strip("_"):
        raise waves.WaveError(f"'{node}' names no node")
    return name


def file_kicks(path, nodes, args):
    nodes = [node.lower() for node in nodes]
    table = waves.read(path, ["time"] + nodes)
    time = table["time"]
    end = args.first_edge + args.cycles[1] * args.period
    if not waves.reaches(time, end):
        raise waves.WaveError(f"{path}: ends at {time[-1]:g} s, before cycle {args.cycles[1]} "
                              f"ends at {end:g} s")
    return [worst_kick(time, table[node], args.first_edge, args.period, args.cycles)
            for node in nodes]


def measure(args):
    if args.period <= 0:
        raise waves.WaveError("--period must be positive")
    first, last = args.cycles
    if first < 1 or last < first:
        raise waves.WaveError("--cycles needs 1 <= FIRST <= LAST")
    if args.ratio and not args.reference:
        raise waves.WaveError("--ratio needs --reference")
    if args.reference and not args.ratio:
        raise waves.WaveError("--reference is used only with --ratio")

    names = [stem_name(path) for path in args.files]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise waves.WaveError(f"files share the name {', '.join(repeated)}")

    also = [node_name(node) for node in args.also]
    if len(set(also)) != len(also):
        raise waves.WaveError("an --also node is named twice")
    watched = [args.node] + ([args.reference] if args.ratio else []) + args.also
    kicks = {name: file_kicks(path, watched, args) for name, path in zip(names, args.files)}

    # Node kick alone
    if not args.ratio:
        figures = {"kickback_mv": 1e3 * max(kick[0] for kick in kicks.values())}
        for name, kick in kicks.items():
            figures[f"kick_{name}_mv"] = 1e3 * kick[0]

    # Reference kick over node kick
    else:
        ratios = {}
        for (name, (node_kick, reference_kick, *_)), path in zip(kicks.items(), args.files):
            if node_kick == 0:
                raise waves.WaveError(f"{path}: {args.node} has no kick, so the ratio is undefined")
            ratios[name] = reference_kick / node_kick
        figures = {"ratio": min(ratios.values())}
        for name, ratio in ratios.items():
            figures[f"ratio_{name}"] = ratio

    # Other nodes, worst and by file
    offset = len(watched) - len(also)
    for index, node in enumerate(also, offset):
        extra = {f"kick_{node}_mv": 1e3 * max(kick[index] for kick in kicks.values())}
        extra.update({f"kick_{node}_{name}_mv": 1e3 * kick[index] for name, kick in kicks.items()})
        clash = sorted(set(extra) & set(figures))
        if clash:
            raise waves.WaveError(f"figure {clash[0]} would be printed twice")
        figures.update(extra)
    return figures


def main(argv=None):
    return waves.run(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
