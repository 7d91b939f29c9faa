# ==============================================================================
# pair_coupling.py : wiring of the extracted slice by net
# ==============================================================================

import argparse
import re
import sys

PAIRS = [
    ("inp", "inn"), ("ap", "an"),
    ("xcomp_fp", "xcomp_fn"), ("xcomp_rp", "xcomp_rn"), ("xcomp_rp1", "xcomp_rn1"),
    ("xcomp_fp1", "xcomp_fn1"), ("xcomp_lp", "xcomp_ln"), ("xcomp_sp", "xcomp_sn"),
    ("xcomp_jp", "xcomp_jn"), ("xcomp_fp1b", "xcomp_fn1b"), ("xcomp_lpb", "xcomp_lnb"),
    ("outp", "outn"), ("xlatch_set_x", "xlatch_reset_x"), ("q", "xlatch_qb"),
]

# Nets that do not switch with the clock, left out of the budget
STATIC = ("vdd", "vss", "inp", "inn", "bias", "ap", "an")

BUDGET_FF  = 35.0
NET_MAX_FF = 8.0

SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpna]?)f?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()] / 1e-15


def capacitors(lines):
    """{(net, net): fF} of every two-terminal capacitor, names in sorted order."""
    found = {}
    previous = ""
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0] == "+" and previous.startswith("c"):
            raise NetlistError(f"line {number}: capacitor continued on a second line: {line.strip()}")
        previous = words[0].lower() if words else ""
        if not previous.startswith("c"):
            continue
        if len(words) != 4:
            raise NetlistError(f"line {number}: capacitor not written as name, two nets and a value: {line.strip()}")
        try:
            value = femtofarads(words[3])
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from None
        key = tuple(sorted(words[1:3]))
        found[key] = found.get(key, 0.0) + value
    if not found:
        raise NetlistError("no capacitor in the netlist")
    return found


def read(path):
    try:
        with open(path) as handle:
            return capacitors(handle.readlines())
    except FileNotFoundError:
        raise NetlistError(f"no netlist at {path}; signoff extract writes it") from None
    except NetlistError as error:
        raise NetlistError(f"{path}: {error}") from None


def coupling(found, net, other):
    return found.get(tuple(sorted((net, other))), 0.0)


def totals(found):
    """fF on each net. A capacitor between two nets counts once to each."""
    total = {}
    for pair, value in found.items():
        for net in set(pair):
            total[net] = total.get(net, 0.0) + value
    return total


# ------------------------------------------------------------------------------
# Budget of the switching nets
# ------------------------------------------------------------------------------

def budget(found, static=STATIC):
    total = totals(found)
    switching = {net: value for net, value in total.items() if net not in static}
    over = sorted(((net, value) for net, value in switching.items() if value > NET_MAX_FF),
                  key=lambda item: (-item[1], item[0]))
    return {
        "all_wiring": sum(found.values()),
        "switching":  sum(switching.values()),
        "once":       sum(value for pair, value in found.items() if set(pair) - set(static)),
        "over":       over,
        "ap":         total.get("ap"),
        "an":         total.get("an"),
    }


def rst_table(total):
    rows = sorted(total.items(), key=lambda item: (-item[1], item[0]))
    width = max(len("Net"), *(len(net) for net, _ in rows))
    rule = f"{'=' * width}  {'=' * 11}"
    lines = [rule, f"{'Net':<{width}}  {'Wiring (fF)':>11}", rule]
    lines += [f"{net:<{width}}  {value:11.2f}" for net, value in rows]
    lines.append(rule)
    return "\n".join(lines)


def summary(figures):
    once = figures["once"]
    verdict = "over" if once > BUDGET_FF else "within"
    rows = [
        ("all wiring, each capacitor once", f"{figures['all_wiring']:.2f} fF"),
        ("switching nets, each capacitor once", f"{once:.2f} fF, {verdict} the {BUDGET_FF:g} fF budget"),
        ("", f"every net but {', '.join(STATIC[:-1])} and {STATIC[-1]}"),
        ("switching nets, sum of net totals", f"{figures['switching']:.2f} fF"),
        ("", "a capacitor between two switching nets counts in both totals"),
    ]

    heavy = [f"{net} {value:.2f} fF" for net, value in figures["over"]] or ["none"]
    rows.append((f"switching nets over {NET_MAX_FF:g} fF", heavy[0]))
    rows += [("", text) for text in heavy[1:]]

    ap, an = figures["ap"], figures["an"]
    if ap is None and an is None:
        rows.append(("ap beside an", "neither net is in the netlist"))
    else:
        ap, an = ap or 0.0, an or 0.0
        mean = (ap + an) / 2
        percent = 100 * (an - ap) / mean if mean > 0 else 0.0
        rows.append(("ap beside an", f"{ap:.2f} and {an:.2f} fF, an - ap {an - ap:+.2f} fF "
                                     f"({percent:+.1f} % of their mean)"))

    width = max(len(label) for label, _ in rows)
    return "\n".join(f"{label:<{width}}  {text}" for label, text in rows)


# ------------------------------------------------------------------------------
# Coupling of the differential pairs
# ------------------------------------------------------------------------------

def table(found, pairs=PAIRS):
    """Rows (P, N, third, C to P, C to N). A third net that belongs to another
    pair is compared as its mirror image: P's coupling to that pair's P side
    beside N's coupling to its N side, and likewise across."""
    total = totals(found)
    partner = {}
    for positive, negative in pairs:
        partner[positive], partner[negative] = negative, positive
    rows = []
    for positive, negative in pairs:
        if positive not in total and negative not in total:
            continue
        rows.append((positive, negative, "total", total.get(positive, 0.0), total.get(negative, 0.0)))
        rows.append((positive, negative, "partner", coupling(found, positive, negative), coupling(found, negative, positive)))
        thirds = set()
        for first, second in found:
            if {first, second} & {positive, negative}:
                thirds |= {first, second}
        for third in sorted(thirds - {positive, negative}):
            mirror = partner.get(third, third)
            if third in partner and (third, mirror) not in pairs:
                continue
            label = third if mirror == third else f"{third}|{mirror}"
            rows.append((positive, negative, label, coupling(found, positive, third), coupling(found, negative, mirror)))
            if mirror != third:
                rows.append((positive, negative, f"{mirror}|{third}", coupling(found, positive, mirror), coupling(found, negative, third)))
    return rows


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of an extracted slice, by net and by pair.")
    parser.add_argument("netlist", help="Magic's flat netlist, for example build/extracted/habix_slice.spice")
    args = parser.parse_args(argv)
    try:
        found = read(args.netlist)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"Wiring of {args.netlist} by net. A capacitor between two nets counts once to each.\n")
    print(rst_table(totals(found)))
    print()
    print(summary(budget(found)))
    print()

    print(f"{'P':<14} {'N':<16} {'third':<16} {'P fF':>7} {'N fF':>7} {'N-P %':>7}")
    for positive, negative, third, one, two in table(found):
        spread = 100 * (two - one) / max(one, two) if max(one, two) > 0 else 0.0
        print(f"{positive:<14} {negative:<16} {third:<16} {one:7.3f} {two:7.3f} {spread:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
