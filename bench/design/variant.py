#!/usr/bin/env python3
# ==============================================================================
# variant.py : project copy with comparator instances edited
# ==============================================================================

import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FOLDERS = ["spice", "bench", "signoff", "habix"]
NETLIST = "spice/habix_comparator.spice"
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


def edit(text, remove=(), widths=None):
    widths = widths or {}
    both = sorted(set(remove) & set(widths))
    if both:
        raise VariantError(f"{', '.join(both)} both removed and resized")
    narrow = sorted(name for name, width in widths.items() if not width >= LEAST_WIDTH)
    if narrow:
        raise VariantError(f"{', '.join(narrow)} below the least width of {LEAST_WIDTH} um")

    wanted = set(remove) | set(widths)
    found = set()
    inside = False
    name = ""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", SUBCIRCUIT]:
            inside = True
        elif words[:1] and words[0].lower() == ".ends":
            inside = False

        # continuation lines belong to the instance above
        if words and not words[0].startswith("+"):
            name = words[0].lower()
        if inside and words and name in wanted:
            found.add(name)
            if name in remove:
                continue
            line = set_width(line, widths[name])
        lines.append(line)

    # a renamed or missing instance must stop the run, not give the product back
    missing = sorted(wanted - found)
    if missing:
        raise VariantError(f"{', '.join(missing)} not found in {SUBCIRCUIT}")
    return "\n".join(lines) + "\n"


def make_copy(folder, remove=(), widths=None):
    remove = [name.lower() for name in remove]
    widths = {name.lower(): width for name, width in (widths or {}).items()}
    netlist = edit((ROOT / NETLIST).read_text(), remove, widths)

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
    (folder / NETLIST).write_text(netlist)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--remove", nargs="+", default=[], metavar="INSTANCE")
    parser.add_argument("--width", type=float)
    parser.add_argument("--instances", nargs="+", default=[], metavar="INSTANCE")
    args = parser.parse_args(argv)
    if (args.width is None) != (not args.instances):
        parser.error("--width and --instances go together")

    widths = {name: args.width for name in args.instances}
    try:
        make_copy(args.folder, args.remove, widths)
    except (VariantError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
