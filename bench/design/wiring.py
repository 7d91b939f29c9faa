#!/usr/bin/env python3
# ==============================================================================
# wiring.py : slice copy with estimated wiring on switching nets
# ==============================================================================

import argparse
import sys
from pathlib import Path

import variant

BUDGET_FF  = 35.0
NET_MAX_FF = 8.0

# ------------------------------------------------------------------------------
# Estimate of a compact drawing (fF to VSS)
# ------------------------------------------------------------------------------
# The clock nets cross the whole comparator to nine and six gates, so they take
# the largest share. Comparator outputs run to the SR latch at the row's end.
# Stage nets join two or three devices in one row, and the latch's inner nets
# are mostly abutted diffusion. Static nets (VDD, VSS, the inputs, BIAS, the
# preamplifier outputs and its tail) get none, because they cost no power.

LOADS = {
    "habix_slice": {
        "ck":    8.0,
        "ckb":   6.0,
        "outp":  2.0,
        "outn":  2.0,
        "q":     1.0,
        "out":   0.5,
    },
    "habix_comparator": {
        "fp":    1.25,
        "fn":    1.25,
        "rp":    1.25,
        "rn":    1.25,
        "rp1":   1.25,
        "rn1":   1.25,
        "fp1":   1.25,
        "fn1":   1.25,
        "lp":    1.0,
        "ln":    1.0,
        "tn":    0.5,
        "tp":    0.5,
        "sp":    0.25,
        "sn":    0.25,
        "fp1b":  0.25,
        "fn1b":  0.25,
        "lpb":   0.25,
        "lnb":   0.25,
        "jn":    0.25,
        "jp":    0.25,
    },
    "habix_srlatch": {
        "qb":    0.5,
    },
}


def check(loads):
    total = sum(sum(nets.values()) for nets in loads.values())
    if abs(total - BUDGET_FF) > 1e-9:
        raise variant.VariantError(f"the estimate holds {total:g} fF, not the budget's {BUDGET_FF:g} fF")
    heavy = sorted(net for nets in loads.values() for net, farads in nets.items() if farads > NET_MAX_FF)
    if heavy:
        raise variant.VariantError(f"{', '.join(heavy)} above {NET_MAX_FF:g} fF")
    return total


def table(loads):
    rows = [("Block", "Net", "Wiring (fF)")]
    rows += [(cell, net, f"{farads:g}") for cell, nets in loads.items() for net, farads in nets.items()]
    rows.append(("", "total", f"{check(loads):g}"))
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines)


def make(folder, loads=LOADS):
    check(loads)
    cells = list(loads)
    variant.make_copy(folder, cell=cells[0], loads=loads[cells[0]])
    for cell in cells[1:]:
        variant.edit_copy(folder, cell=cell, loads=loads[cell])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        make(args.folder)
    except (variant.VariantError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(table(LOADS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
