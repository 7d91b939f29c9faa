#!/usr/bin/env python3
# ==============================================================================
# variant.py : project copy with one block's netlist edited
# ==============================================================================

import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FOLDERS = ["spice", "bench", "signoff", "habix"]
NETLIST = "spice/{cell}.spice"
SUBCIRCUIT = "habix_comparator"

# drain and source diffusion beside a gate, as drawn in the netlist
DIFFUSION = 0.29

# least drawn width of the kit's 1.8 V devices (um)
LEAST_WIDTH = 0.42


class VariantError(ValueError):
    pass


def format_number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def set_width(line, width):
    line = re.sub(r"\bw=\S+", f"w={format_number(width)}", line)
    area = format_number(DIFFUSION * width)
    perimeter = format_number(2 * width + 2 * DIFFUSION)
    for key, value in (("ad", area), ("as", area), ("pd", perimeter), ("ps", perimeter)):
        line = re.sub(rf"\b{key}=\S+", f"{key}={value}", line)
    return line


def node_names(words):
    # an instance's nodes run from its name to its model, before any key=value
    plain = [word for word in words[1:] if "=" not in word and not word.startswith("+")]
    if words[0][:1].lower() == "x":
        return plain[:-1]
    return plain[:2]


def format_load(net, farads):
    return f"{'cwire_' + net:<14} {net:<8} vss    {format_number(farads)}f"


def edit(text, remove=(), widths=None, cell=SUBCIRCUIT, loads=None):
    widths = widths or {}
    loads = loads or {}
    both = sorted(set(remove) & set(widths))
    if both:
        raise VariantError(f"{', '.join(both)} both removed and resized")
    narrow = sorted(name for name, width in widths.items() if not width >= LEAST_WIDTH)
    if narrow:
        raise VariantError(f"{', '.join(narrow)} below the least width of {LEAST_WIDTH} um")
    empty = sorted(net for net, farads in loads.items() if not farads > 0)
    if empty:
        raise VariantError(f"{', '.join(empty)} given no positive load")

    wanted = set(remove) | set(widths)
    found = set()
    nets = set()
    inside = False
    seen = False
    name = ""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", cell]:
            inside = seen = True
            nets.update(word.lower() for word in words[2:] if "=" not in word)
        elif inside and words[:1] and words[0].lower() == ".ends":
            # wire loads go last, so they never split an instance from its continuation
            for net, farads in loads.items():
                lines.append(format_load(net, farads))
            inside = False

        # continuation lines belong to the instance above
        if words and not words[0].startswith("+"):
            name = words[0].lower()
            if inside and name[:1] in ("x", "c", "r", "m", "d"):
                nets.update(node.lower() for node in node_names(words))
        if inside and words and name in wanted:
            found.add(name)
            if name in remove:
                continue
            line = set_width(line, widths[name])
        lines.append(line)

    # a renamed or missing instance or net must stop the run, not give the product back
    if not seen:
        raise VariantError(f"no subcircuit {cell}")
    missing = sorted(wanted - found)
    if missing:
        raise VariantError(f"{', '.join(missing)} not found in {cell}")
    absent = sorted(set(loads) - nets)
    if absent:
        raise VariantError(f"net {', '.join(absent)} not found in {cell}")
    return "\n".join(lines) + "\n"


def netlist(cell):
    return NETLIST.format(cell=cell)


def edit_copy(folder, remove=(), widths=None, cell=SUBCIRCUIT, loads=None):
    remove = [name.lower() for name in remove]
    widths = {name.lower(): width for name, width in (widths or {}).items()}
    loads = {net.lower(): farads for net, farads in (loads or {}).items()}
    path = Path(folder) / netlist(cell)
    path.write_text(edit(path.read_text(), remove, widths, cell, loads))


def make_copy(folder, remove=(), widths=None, cell=SUBCIRCUIT, loads=None):
    # the edit is tried on the project's own netlist first, so a bad edit leaves no copy
    edit((ROOT / netlist(cell)).read_text(), [name.lower() for name in remove],
         {name.lower(): width for name, width in (widths or {}).items()}, cell,
         {net.lower(): farads for net, farads in (loads or {}).items()})

    # fresh copy of the working tree, never of a commit
    folder = Path(folder).resolve()
    if folder == ROOT or ROOT / "build" not in folder.parents:
        raise VariantError(f"{folder}: a copy must be a folder under build/")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in FOLDERS:
        shutil.copytree(ROOT / name, folder / name,
                        ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    edit_copy(folder, remove, widths, cell, loads)


def load(text):
    net, _, value = text.partition("=")
    try:
        farads = float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not NET=FEMTOFARADS") from None
    if not net:
        raise argparse.ArgumentTypeError(f"'{text}' names no net")
    return net, farads


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--cell", default=SUBCIRCUIT, help="block whose netlist is edited")
    parser.add_argument("--remove", nargs="+", default=[], metavar="INSTANCE")
    parser.add_argument("--width", type=float)
    parser.add_argument("--instances", nargs="+", default=[], metavar="INSTANCE")
    parser.add_argument("--load", nargs="+", type=load, default=[], metavar="NET=FF",
                        help="wire load from NET to vss, in fF")
    args = parser.parse_args(argv)
    if (args.width is None) != (not args.instances):
        parser.error("--width and --instances go together")

    widths = {name: args.width for name in args.instances}
    try:
        make_copy(args.folder, args.remove, widths, args.cell.lower(), dict(args.load))
    except (VariantError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
