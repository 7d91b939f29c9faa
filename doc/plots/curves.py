# ==============================================================================
# curves.py : typical curves of the datasheet
# ==============================================================================
import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from habix import model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
STYLE   = {"tt": "-o", "ss_cold": "-s", "ff_hot": "-^"}
COLOUR  = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C2"}
SIZE    = (5.0, 3.2)
DPI     = 110

KICK_LINE     = re.compile(r"^kick_sweep_(\d{3})_mv\s*=\s*(\S+)\s*$")
DECISION_LINE = re.compile(r"^delay_tap(\d)_(rise|fall)_(\d+)uv_ns\s*=\s*(\S+)\s*$")
HALF_PERIOD   = 2.5
DECISION_MAX  = 2.0
KICK_BUDGET   = 0.5
EXTRACTED     = "extracted by Magic"

# Kick of one slice in mV at VIN = 0.55 V to 1.05 V in 50 mV steps, from the
# Habix datasheet, revision 2, Section 5.2 (drawn slice, extracted)
REVISION_2_KICK = {
    "tt":      [7.28, 6.40, 5.45, 4.36, 3.42, 3.03, 2.99, 3.41, 3.84, 4.27, 4.70],
    "ss_cold": [3.12, 2.40, 1.65, 1.54, 2.02, 2.49, 2.94, 3.38, 3.85, 4.53, 5.21],
    "ff_hot":  [10.73, 9.85, 8.90, 7.88, 6.87, 6.07, 5.68, 4.93, 4.02, 4.48, 4.93],
}


class CurveError(Exception):
    pass


def view(run_folder):
    # signoff's tables say "schematic" for every run, so the view is read from
    # the netlist that the run simulated
    path = Path(run_folder) / "cells.spice"
    if not path.is_file():
        raise CurveError(f"no netlist of the run: {path}")
    comments = [line for line in path.read_text(errors="replace").splitlines() if line.startswith("*")]
    return "extracted" if any(EXTRACTED in line for line in comments) else "schematic"


# ------------------------------------------------------------------------------
# Kick of one slice against VIN
# ------------------------------------------------------------------------------

def read_kick(post_log):
    # VIN in V and peak kick in mV, as printed by one kick_sweep run
    path = Path(post_log)
    if not path.is_file():
        raise CurveError(f"no kick_sweep output: {path}")
    points = []
    for line in path.read_text().splitlines():
        match = KICK_LINE.match(line.strip())
        if match:
            points.append((int(match.group(1)) / 100.0, float(match.group(2))))
    if len(points) != 11:
        raise CurveError(f"{path}: {len(points)} kick_sweep figures, 11 expected")
    return sorted(points)


def revision_2_kick(corner):
    levels = REVISION_2_KICK[corner]
    return [(round(0.55 + 0.05 * index, 2), value) for index, value in enumerate(levels)]


def plot_kick(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = read_kick(Path(run) / "spec" / "kick_sweep" / corner / "post.log")
        axes.plot([p[0] for p in points], [p[1] for p in points], STYLE[corner],
                  color=COLOUR[corner], markersize=3, label=corner)
        previous = revision_2_kick(corner)
        axes.plot([p[0] for p in previous], [p[1] for p in previous], "--",
                  color=COLOUR[corner], linewidth=1)
    axes.axhline(KICK_BUDGET, color="grey", linestyle=":", label=f"{KICK_BUDGET:g} mV budget")

    # line styles of the two revisions, in grey beside the corner colours
    axes.plot([], [], "-", color="grey", label="revision 3")
    axes.plot([], [], "--", color="grey", linewidth=1, label="revision 2, extracted")

    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("peak kick on VIN (mV)")
    axes.set_title(f"One slice, {view(Path(run) / 'spec' / 'kick_sweep' / 'tt')}, 1 kOhm into 1 pF")
    axes.set_yscale("log")
    axes.set_ylim(top=8 * axes.get_ylim()[1])
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


# ------------------------------------------------------------------------------
# Decision time against overdrive
# ------------------------------------------------------------------------------

def read_decision(run_log):
    # Worst delay over taps and polarities at each overdrive in mV. A trial
    # whose output did not flip prints -1 and counts as no decision.
    path = Path(run_log)
    if not path.is_file():
        raise CurveError(f"no decision_sweep output: {path}")
    delays = {}
    for line in path.read_text().splitlines():
        match = DECISION_LINE.match(line.strip())
        if match:
            tap, edge, microvolts, value = match.groups()
            delays[(int(microvolts), int(tap), edge)] = float(value)
    overdrives = sorted({key[0] for key in delays})
    if len(delays) != 6 * len(overdrives) or len(overdrives) < 2:
        raise CurveError(f"{path}: {len(delays)} decision_sweep delays, not six an overdrive")
    points = []
    for microvolts in overdrives:
        values = [value for key, value in delays.items() if key[0] == microvolts]
        worst = None if min(values) < 0 else max(values)
        points.append((microvolts / 1000.0, worst))
    return points


def plot_decision(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = read_decision(Path(run) / "spec" / "decision_sweep" / corner / "run.log")
        decided = [p for p in points if p[1] is not None]
        label = corner
        if len(decided) < len(points):
            label += f" (no decision below {decided[0][0]:g} mV)" if decided else " (no decision)"
        if decided:
            axes.plot([p[0] for p in decided], [p[1] for p in decided], STYLE[corner],
                      markersize=3, label=label)
    axes.axhline(DECISION_MAX, color="grey", linestyle=":", label="2 ns limit at 1 mV")
    axes.axhline(HALF_PERIOD, color="grey", linestyle="--", label="half cycle")
    axes.set_xscale("log")
    axes.set_xlabel("overdrive past the trip point (mV)")
    axes.set_ylabel("CK to slice output (ns)")
    axes.set_title(f"Worst of taps 1, 4, 7 and both polarities, {view(Path(run) / 'spec' / 'decision_sweep' / 'tt')}")
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


# ------------------------------------------------------------------------------
# Transfer curve and code density of the model
# ------------------------------------------------------------------------------

def model_file(run, name):
    path = Path(run) / "spec" / "model" / "tt" / name
    if not path.is_file():
        raise CurveError(f"no model bench output: {path}")
    return path


def read_density(run):
    path = model_file(run, "histograms.json")
    try:
        content = json.loads(path.read_text())
        counts = {name: np.asarray(content[name], dtype=int)
                  for name in ("ramp_model", "ramp_transistors")}
        steps = int(content["ramp_steps"])
    except (KeyError, TypeError, ValueError) as error:
        raise CurveError(f"{path}: not a model histogram file ({error})") from None
    for name, values in counts.items():
        if values.shape != (model.CODES,) or values.sum() != steps:
            raise CurveError(f"{path}: {name} is not {model.CODES} counts adding up to {steps}")
    return counts, steps


def plot_transfer(run, out):
    quantizer = model.from_params(model.load_params(model_file(run, "params.json")))
    vin = np.linspace(0.50, 1.10, 1201)
    ideal = np.clip(np.floor((vin - model.REFN) / model.LSB), 0, model.CODES - 1)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.step(vin, ideal, where="post", color="grey", linestyle=":", label="ideal")
    axes.step(vin, quantizer.codes(vin), where="post", label="model, tt")
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("CODE")
    axes.set_title(f"Transfer curve, model from the {view(model_file(run, 'cells.spice').parent)} slice")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def plot_density(run, out):
    counts, steps = read_density(run)
    codes = np.arange(model.CODES)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(codes - 0.2, counts["ramp_model"], width=0.4, label="model")
    axes.bar(codes + 0.2, counts["ramp_transistors"], width=0.4, label="whole circuit, transistors")
    axes.axhline(steps / model.CODES, color="grey", linestyle=":", label="ideal")
    axes.set_xlabel("CODE")
    axes.set_ylabel(f"samples of a {steps}-step ramp")
    axes.set_title("Code density at tt")
    axes.set_xticks(codes)
    axes.set_ylim(0, 1.45 * steps / model.CODES)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7, loc="upper center", ncol=3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    options = argparse.ArgumentParser(description="Typical curves of the datasheet.")
    curves = options.add_subparsers(dest="curve", required=True)
    for name, text in (("kick", "kick of one slice against VIN at the three corners"),
                       ("decision", "decision time against overdrive at the three corners"),
                       ("transfer", "transfer curve of the model at tt"),
                       ("density", "code density of the model and the transistors at tt")):
        curve = curves.add_parser(name, help=text)
        curve.add_argument("run", metavar="RUN", help="signoff sim --out folder of the bench")
        curve.add_argument("out", metavar="OUT.png")
    args = options.parse_args(argv)

    plot = {"kick": plot_kick, "decision": plot_decision,
            "transfer": plot_transfer, "density": plot_density}[args.curve]
    try:
        plot(args.run, args.out)
    except (CurveError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
