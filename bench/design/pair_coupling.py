# ==============================================================================
# pair_coupling.py : wiring capacitance of the differential nets, side by side
# ==============================================================================
"""Design aid, not a sign-off figure.

Usage: python3 bench/design/pair_coupling.py build/signoff/habix_slice/netlists/habix_slice.spice
"""

import re
import sys

PAIRS = [
    ("xcomp_fp", "xcomp_fn"), ("xcomp_rp", "xcomp_rn"), ("xcomp_rp1", "xcomp_rn1"),
    ("xcomp_fp1", "xcomp_fn1"), ("inp", "inn"), ("xcomp_lp", "xcomp_ln"),
    ("xcomp_sp", "xcomp_sn"), ("xcomp_jp", "xcomp_jn"), ("xcomp_fp1b", "xcomp_fn1b"),
    ("xcomp_lpb", "xcomp_lnb"), ("outp", "outn"), ("xlatch_set_x", "xlatch_reset_x"),
    ("q", "xlatch_qb"),
]

SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpna]?)f?$", re.IGNORECASE)


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()] / 1e-15


def capacitors(lines):
    """{(net, net): fF} of every two-terminal capacitor, names in sorted order."""
    found = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"line {number}: capacitor without two nets and a value")
        key = tuple(sorted(words[1:3]))
        found[key] = found.get(key, 0.0) + femtofarads(words[3])
    if not found:
        raise ValueError("no capacitor in the netlist")
    return found


def coupling(found, net, other):
    return found.get(tuple(sorted((net, other))), 0.0)


def totals(found):
    total = {}
    for (first, second), value in found.items():
        total[first] = total.get(first, 0.0) + value
        total[second] = total.get(second, 0.0) + value
    return total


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


def main(path):
    with open(path) as handle:
        found = capacitors(handle.readlines())
    total = totals(found)
    print(f"{'net':<16} {'fF':>7}")
    for net, value in sorted(total.items(), key=lambda item: -item[1]):
        print(f"{net:<16} {value:7.2f}")
    print(f"{'all wiring':<16} {sum(found.values()):7.2f}\n")
    print(f"{'P':<14} {'N':<16} {'third':<16} {'P fF':>7} {'N fF':>7} {'N-P %':>7}")
    for positive, negative, third, one, two in table(found):
        spread = 100 * (two - one) / max(one, two) if max(one, two) > 0 else 0.0
        print(f"{positive:<14} {negative:<16} {third:<16} {one:7.3f} {two:7.3f} {spread:7.1f}")


if __name__ == "__main__":
    main(sys.argv[1])
