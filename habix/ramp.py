# ==============================================================================
# ramp.py : code errors and transitions from a ramp transient
# ==============================================================================

import sys

import numpy as np

from habix import waves

CODE_BITS   = ["v(code0)", "v(code1)", "v(code2)"]
CODES       = 8
TRANSITIONS = np.arange(1, CODES)


def parser():
    options = waves.FigureParser(prog="python3 -m habix.ramp",
                                 description="Code errors and transition levels of a ramp transient.")
    options.add_argument("file", metavar="FILE")
    options.add_argument("--period", type=waves.number, required=True, help="clock period (s)")
    options.add_argument("--first-edge", type=waves.number, required=True,
                         help="rising clock edge that compares sample 0 (s)")
    options.add_argument("--steps", type=int, default=128, help="ramp samples (default 128)")
    options.add_argument("--start", type=waves.number, required=True, help="ramp start (V)")
    options.add_argument("--stop", type=waves.number, required=True, help="ramp stop (V)")
    options.add_argument("--refn", type=waves.number, required=True, help="REFN (V)")
    options.add_argument("--refp", type=waves.number, required=True, help="REFP (V)")
    options.add_argument("--vdd", type=waves.number, required=True, help="supply (V)")
    return options


def read_codes(time, table, read_times, vdd):
    codes = np.zeros(read_times.size, dtype=int)
    for weight, name in enumerate(CODE_BITS):
        codes += (waves.value_at(time, table[name], read_times) > vdd / 2).astype(int) << weight
    return codes


def transition_levels(codes, start, step):
    # Code-density estimate, defined with bubbles too
    codes = np.asarray(codes)
    below = np.array([np.count_nonzero(codes < k) for k in TRANSITIONS])
    return start + below * step


def measure(args):
    if args.period <= 0:
        raise waves.WaveError("--period must be positive")
    if args.steps < 1:
        raise waves.WaveError("--steps must be at least 1")
    if args.stop <= args.start:
        raise waves.WaveError("--stop must lie above --start")
    if args.refp <= args.refn:
        raise waves.WaveError("--refp must lie above --refn")
    if args.vdd <= 0:
        raise waves.WaveError("--vdd must be positive")

    # Ramp and ideal codes
    step         = (args.stop - args.start) / args.steps
    lsb          = (args.refp - args.refn) / CODES
    samples      = np.arange(args.steps)
    vin          = args.start + (samples + 0.5) * step
    ideal_levels = args.refn + TRANSITIONS * lsb
    ideal_codes  = np.searchsorted(ideal_levels, vin, side="left")

    # Registered codes
    # A sample is compared at its own edge and registered at the next one,
    # so it is read half a period after that.
    table = waves.read(args.file, ["time"] + CODE_BITS)
    time = table["time"]
    read_times = args.first_edge + (samples + 1.5) * args.period
    if not waves.reaches(time, read_times[-1]):
        raise waves.WaveError(f"{args.file}: ends at {time[-1]:g} s, before the last sample "
                              f"is read at {read_times[-1]:g} s")
    codes = read_codes(time, table, read_times, args.vdd)

    # Code errors
    wrong   = np.abs(codes - ideal_codes) >= 2
    falling = np.zeros(codes.size, dtype=bool)
    falling[1:] = codes[1:] < codes[:-1]
    missing = CODES - np.unique(codes).size
    code_errors = int(np.count_nonzero(wrong | falling)) + missing

    # Code-density transitions
    transitions = transition_levels(codes, args.start, step)
    transition_error = np.max(np.abs(transitions - ideal_levels)) / lsb

    figures = {"code_errors": code_errors, "transition_error_lsb": float(transition_error)}
    for k, level in zip(TRANSITIONS, transitions):
        figures[f"transition{k}_v"] = float(level)
    return figures


def main(argv=None):
    return waves.run(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())
