#!/usr/bin/env python3
# ==============================================================================
# power_split.py : power bench with one supply a block
# ==============================================================================
"""Usage: python3 bench/design/power_split.py deck OUT.sp
       python3 bench/design/power_split.py check SPLIT_LOG POWER_LOG"""

import re
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[2]
TOP       = "habix_top"
SPLIT     = "habix_top_split"
TOLERANCE = 0.03


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


# ------------------------------------------------------------------------------
# Macro with one supply pin a block
# ------------------------------------------------------------------------------

def split_top(text):
    body, inside, supplies = [], False, []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == TOP:
            inside = True
            header = words
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0].lower().startswith("x") and "vdd" in words[1:-1]:
            supply = "vdd_" + words[0][1:].lower()
            words = [supply if word == "vdd" else word for word in words]
            supplies.append(supply)
        body.append(" ".join(words))
    if not inside or not supplies:
        sys.exit(f"error: no {TOP} with supplied blocks")
    ports = header[2:] + supplies
    lines = [f".subckt {SPLIT} " + " ".join(ports)] + body + [f".ends {SPLIT}"]
    return "\n".join(lines) + "\n", supplies


def split_deck(bench, top, encoder):
    subckt, supplies = split_top(top)
    title, rest = bench.split("\n", 1)

    # Macro and its supplies
    rest = rest.replace(".include ../spice/habix_top.spice\n", subckt)
    rest = rest.replace(".include ../spice/habix_encoder.spice\n", f".include {encoder}\n")
    macro = re.search(rf"(?m)^\+.*\s{TOP}\s*$", rest)
    if macro is None or "habix_top.spice" in rest:
        sys.exit(f"error: the power bench's {TOP} instance or include was not found")
    rest = rest[:macro.start()] + macro.group(0).replace(TOP, " ".join(supplies) + f" {SPLIT}") \
        + rest[macro.end():]
    sources = "".join(f"v{name:<10s} {name:<10s} 0      {{vdd}}\n" for name in supplies)
    rest = rest.replace("vvdd   vdd    0      {vdd}\n", "vvdd   vdd    0      {vdd}\n" + sources)

    # Saved and written vectors
    probes = " ".join(f"v({name}) i(v{name})" for name in supplies)
    rest = re.sub(r"(?m)^(save|wrdata power\.txt) v\(vdd\) i\(vvdd\)", rf"\1 {probes}", rest)
    if rest.count(probes) != 2:
        sys.exit("error: the power bench's save and wrdata lines were not found")
    return title + "\n" + rest, supplies


# ------------------------------------------------------------------------------
# Check against the power bench
# ------------------------------------------------------------------------------

def figures(path):
    text = Path(path).read_text()
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(power_\w+)\s*=\s*(\S+)\s*$", text)}


def check(split_log, power_log):
    split, whole = figures(split_log), figures(power_log)
    if "power_mw" not in split or "power_mw" not in whole:
        sys.exit("error: a log holds no power_mw")
    blocks = {name[6:-3]: value for name, value in split.items() if name.endswith("_uw")}
    slices = sum(value for name, value in blocks.items() if name.startswith("vdd_slice"))
    # each slice holds its own preamplifier, so the bias block is its reference alone
    named = [("clock driver", "vdd_clk"), ("bias block", "vdd_bias"), ("encoder and CODE loads", "vdd_enc")]
    missing = [supply for _, supply in named if supply not in blocks]
    if missing:
        sys.exit(f"error: the split log has no power of {', '.join(missing)}")
    rows = [(label, blocks.pop(supply)) for label, supply in named[:2]]
    rows += [("seven slices", slices),
             (named[2][0], blocks.pop(named[2][1])),
             ("ladder, REFP and REFN", blocks.pop("refp") + blocks.pop("refn"))]
    summed = len(rows)
    for name in [name for name in blocks if name.startswith("vdd_slice")]:
        rows.append((f"  {name[4:]}", blocks.pop(name)))
    if blocks:
        sys.exit(f"error: supplies left out of the split: {', '.join(blocks)}")
    total = sum(value for name, value in rows[:summed])
    for name, value in rows:
        print(f"{name:24s} {value:9.1f} uW {100 * value / total:6.1f} %")
    print(f"{'sum':24s} {total:9.1f} uW")
    print(f"{'power bench':24s} {1000 * whole['power_mw']:9.1f} uW")
    gap = total / (1000 * whole["power_mw"]) - 1
    print(f"split_gap_pct = {100 * gap:.3f}")
    return 0 if abs(gap) <= TOLERANCE else 1


def main(argv):
    if len(argv) == 2 and argv[0] == "deck":
        deck, supplies = split_deck((ROOT / "bench" / "power.sp").read_text(),
                                    (ROOT / "spice" / f"{TOP}.spice").read_text(),
                                    ROOT / "spice" / "habix_encoder.spice")
        Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
        Path(argv[1]).write_text(deck)
        print(" ".join(supplies))
        return 0
    if len(argv) == 3 and argv[0] == "check":
        return check(argv[1], argv[2])
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
