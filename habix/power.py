# ==============================================================================
# power.py : average power from VDD, REFP and REFN
# ==============================================================================

import sys

import numpy as np

from habix import waves

SUPPLIES = [("v(vdd)", "i(vvdd)"), ("v(refp)", "i(vrefp)"), ("v(refn)", "i(vrefn)")]
BITS     = [f"therm{k}" for k in range(7)] + [f"code{k}" for k in range(3)]


def parser():
    options = waves.FigureParser(prog="python3 -m habix.power",
                                 description="Average power delivered into the macro.")
    options.add_argument("file", metavar="FILE")
    options.add_argument("--from", dest="start", type=waves.number, required=True,
                         help="window start (s)")
    options.add_argument("--to", dest="stop", type=waves.number, required=True,
                         help="window end (s)")
    options.add_argument("--vdd", type=waves.number, required=True, help="supply (V)")
    options.add_argument("--supply", action="append", metavar="NAME",
                         help="source vNAME on node NAME, in place of vdd, refp and refn; "
                              "each one's power is printed too")
    return options


def idle_bits(time, table, start, stop, vdd):
    idle = []
    for bit in BITS:
        moments, directions = waves.crossings(time, table[f"v({bit})"], vdd / 2)
        inside = (moments >= start) & (moments <= stop)
        if not (np.any(directions[inside] > 0) and np.any(directions[inside] < 0)):
            idle.append(bit)
    return idle


def measure(args):
    if args.vdd <= 0:
        raise waves.WaveError("--vdd must be positive")
    if args.stop <= args.start:
        raise waves.WaveError("--to must be later than --from")

    supplies = SUPPLIES
    if args.supply:
        if len(set(args.supply)) != len(args.supply):
            raise waves.WaveError("a --supply is named twice")
        supplies = [(f"v({name})", f"i(v{name})") for name in args.supply]
    names = ["time"] + [name for pair in supplies for name in pair] + [f"v({bit})" for bit in BITS]
    table = waves.read(args.file, names)
    time = table["time"]
    waves.check_span(time, args.start, args.stop, f"{args.file}: window")

    # Activity
    # A bit that never toggles means the bench did not exercise the macro,
    # and the power of an idle macro must not pass as a result.
    idle = idle_bits(time, table, args.start, args.stop, args.vdd)
    if idle:
        raise waves.WaveError(f"{args.file}: {', '.join(idle)} did not both rise and fall "
                              f"between {args.start:g} s and {args.stop:g} s")

    # Delivered power
    # Each source current is positive into its plus terminal, so a source that
    # feeds the macro reads negative and the sum is negated.
    delivered = {voltage: -table[voltage] * table[current] for voltage, current in supplies}
    power = waves.average(time, sum(delivered.values()), args.start, args.stop)
    figures = {"power_mw": 1e3 * float(power)}
    if args.supply:
        for name, (voltage, _) in zip(args.supply, supplies):
            share = waves.average(time, delivered[voltage], args.start, args.stop)
            figures[f"power_{name}_uw"] = 1e6 * float(share)
    return figures


def main(argv=None):
    return waves.run(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
