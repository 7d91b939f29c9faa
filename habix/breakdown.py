# ==============================================================================
# breakdown.py : slice offset breakdown by device
# ==============================================================================

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# Threshold mismatch coefficients of the kit, mV um
AVT_MV_UM = {
    "sky130_fd_pr__nfet_01v8":     3.356,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456,
    "sky130_fd_pr__pfet_01v8":     5.856,
    "sky130_fd_pr__pfet_01v8_lvt": 10.89,
}

TAPS       = (1, 4, 7)
STEP_V     = 0.005
PREAMP     = "habix_preamp"
COMPARATOR = "habix_comparator"
SLICE      = "habix_slice"
TRIAL      = "_trial"

# slice instance of each block whose devices are broken down
BLOCKS = (("xpre", PREAMP), ("xcomp", COMPARATOR))
COLUMNS    = ["device", "model", "w", "l", "gate_offset_v"] + [f"trip_tap{tap}_mv" for tap in TAPS]


class BreakdownError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float

    def sigma_mv(self):
        if self.model not in AVT_MV_UM:
            raise BreakdownError(f"{self.name}: no mismatch coefficient for {self.model}")
        if self.w <= 0 or self.l <= 0:
            raise BreakdownError(f"{self.name}: w and l must be positive")
        return AVT_MV_UM[self.model] / math.sqrt(self.w * self.l)


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BreakdownError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_body(text, name):
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            body = [line]
        elif body is not None:
            body.append(line)
            if keyword == ".ends":
                return body
    raise BreakdownError(f"no complete .subckt {name}")


def parse_device(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if len(positional) != 6:
        raise BreakdownError(f"'{line}': a MOS instance needs four nodes and a model")
    try:
        width, length = float(values["w"]), float(values["l"])
    except KeyError:
        raise BreakdownError(f"'{line}': no w or l") from None
    except ValueError:
        raise BreakdownError(f"'{line}': w or l is not a number") from None
    name, drain, gate, source, bulk, model = positional
    return Device(name.lower(), drain, gate, source, bulk, model, width, length)


def devices(text, name=COMPARATOR):
    found = []
    for line in subckt_body(text, name)[1:-1]:
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and re.search(r"[np]fet", words[5]):
            found.append(parse_device(line))
    if not found:
        raise BreakdownError(f"{name} holds no MOS instance")
    return found


def input_devices(found, inputs=("inp", "inn")):
    return [device for device in found
            if device.gate in inputs and device.drain != device.source]


# ------------------------------------------------------------------------------
# Trial netlists
# ------------------------------------------------------------------------------

def trial_block(text, block, device=None, offset_v=0.0):
    # The named device's gate moves to a new node, offset_v above its own net
    body = subckt_body(text, block)
    lines = [body[0].replace(block, block + TRIAL, 1)]
    hits = 0
    for line in body[1:-1]:
        words = line.split()
        if device is not None and words[0].lower() == device:
            gate = words[2]
            words[2] = "trial_gate"
            lines.append(" ".join(words))
            lines.append(f"vtrial trial_gate {gate} dc {offset_v:.6g}")
            hits += 1
        else:
            lines.append(line)
    if device is not None and hits != 1:
        raise BreakdownError(f"{block} has no device {device}")
    return "\n".join(lines + [body[-1]]) + "\n"


def trial_slice(text):
    body = subckt_body(text, SLICE)
    lines = [body[0].replace(SLICE, SLICE + TRIAL, 1)]
    hits = {block: 0 for _, block in BLOCKS}
    for line in body[1:-1]:
        words = line.split()
        if words[-1] in hits:
            hits[words[-1]] += 1
            words[-1] += TRIAL
        lines.append(" ".join(words))
    for block, count in hits.items():
        if count != 1:
            raise BreakdownError(f"{SLICE} holds {count} instances of {block}, one is needed")
    return "\n".join(lines + [body[-1]]) + "\n"


def trial_deck(bench, blocks, slice_text, latch_path, header, netlist):
    # Title line first, then the kit, the cells and the typed-out copies
    title, rest = bench.split("\n", 1)
    rest = re.sub(rf"(?m)^(x\S+\s.*\s){SLICE}\s*$", rf"\g<1>{SLICE}{TRIAL}", rest)
    # the header sets vdd for the corner, and a later .param would win
    rest = re.sub(r"(?m)^\.param\s+vdd\s*=.*\n", "", rest)
    if f"{SLICE}{TRIAL}" not in rest:
        raise BreakdownError(f"the bench holds no {SLICE}")
    rest = rest.replace(".control\n", ".control\nset num_threads=1\n", 1)
    return "\n".join([title,
                      f".include {header}",
                      f".include {netlist}",
                      f".include {latch_path}"] + list(blocks) + [slice_text, rest])


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_trips(log):
    trips = {}
    for tap in TAPS:
        found = re.findall(rf"^offset_tap{tap}_mv\s*=\s*(\S+)\s*$", log, flags=re.M)
        if len(found) != 1:
            raise BreakdownError(f"offset_tap{tap}_mv printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise BreakdownError(f"offset_tap{tap}_mv = '{found[0]}' is not a number") from None
        if not math.isfinite(value):
            raise BreakdownError(f"offset_tap{tap}_mv is not finite")
        trips[tap] = value
    return trips


def sensitivity(base_mv, trial_mv, offset_v):
    # trip shift per volt of gate offset
    if offset_v == 0:
        raise BreakdownError("a gate offset of zero gives no sensitivity")
    return (trial_mv - base_mv) / (1000 * offset_v)


def shares(rows):
    base = [row for row in rows if row["device"] == "none"]
    if len(base) != 1:
        raise BreakdownError(f"{len(base)} runs without a gate offset, one is needed")
    base = base[0]
    table = {tap: [] for tap in TAPS}
    for row in rows:
        if row["device"] == "none" or row["gate_offset_v"] != STEP_V:
            continue
        device = Device(row["device"], "", "", "", "", row["model"], row["w"], row["l"])
        for tap in TAPS:
            key = f"trip_tap{tap}_mv"
            gain = sensitivity(base[key], row[key], STEP_V)
            table[tap].append((device.name, gain, device.sigma_mv(), abs(gain) * device.sigma_mv()))
    for tap in TAPS:
        table[tap].sort(key=lambda entry: -entry[3])
    return table


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def read_rows(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != COLUMNS:
                raise BreakdownError(f"{path}: columns are not {', '.join(COLUMNS)}")
            rows = []
            for number, record in enumerate(reader, 2):
                try:
                    row = {key: record[key] if key in ("device", "model") else float(record[key])
                           for key in COLUMNS}
                except (TypeError, ValueError):
                    raise BreakdownError(f"{path}:{number}: a value is missing or not a number") from None
                rows.append(row)
    except FileNotFoundError:
        raise BreakdownError(f"{path}: no such file") from None
    if not rows:
        raise BreakdownError(f"{path}: no runs")
    return rows


def read_sampled(path):
    # sigma of each offset row at 27 C from a 30-sample signoff sim
    sampled = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                match = re.fullmatch(r"offset_tap(\d)", record.get("row") or "")
                if match and re.search(r"\btemp=27(\.0*)?\b", record.get("where") or ""):
                    try:
                        sampled[int(match.group(1))] = float(record["value"])
                    except (TypeError, ValueError):
                        raise BreakdownError(f"{path}: {record['row']} is not a number") from None
    except FileNotFoundError:
        raise BreakdownError(f"{path}: no such file") from None
    return sampled


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / f"{name}.log").read_text()
    if status != 0:
        raise BreakdownError(f"{path}: ngspice ended with status {status}")
    return read_trips(text)


def split_name(name):
    # "xcomp.xm1" names device xm1 of the block in slice instance xcomp
    instance, _, device = name.partition(".")
    blocks = dict(BLOCKS)
    if instance not in blocks or not device:
        raise BreakdownError(f"'{name}' is not a device of {', '.join(blocks)}")
    return blocks[instance], device


def run(args):
    root = Path(args.root)
    texts = {block: (root / "spice" / f"{block}.spice").read_text() for _, block in BLOCKS}
    slice_text = trial_slice((root / "spice" / f"{SLICE}.spice").read_text())
    bench = (root / "bench" / "offset.sp").read_text()
    folder = Path(os.environ.get("SIGNOFF_DIR", args.folder)) / "trials"
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    latch = (root / "spice" / "habix_srlatch.spice").resolve()

    by_name = {}
    trials = [(None, 0.0)]
    for instance, block in BLOCKS:
        found = devices(texts[block], block)
        by_name.update({f"{instance}.{device.name}": device for device in found})
        trials += [(f"{instance}.{device.name}", STEP_V) for device in found]
        trials += [(f"{instance}.{device.name}", -STEP_V) for device in input_devices(found)]

    def one(trial):
        name, offset = trial
        target = split_name(name) if name else (None, None)
        blocks = [trial_block(texts[block], block, target[1] if block == target[0] else None, offset)
                  for _, block in BLOCKS]
        tag = "none" if name is None else f"{name.replace('.', '_')}_{'plus' if offset > 0 else 'minus'}"
        deck = trial_deck(bench, blocks, slice_text, latch, header, netlist)
        return trial, simulate(folder, tag, deck)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, trials))

    path = folder.parent / "trials.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for (name, offset), trips in results:
            device = by_name.get(name)
            writer.writerow(["none" if name is None else name,
                             "" if device is None else device.model,
                             0 if device is None else device.w,
                             0 if device is None else device.l,
                             offset] + [trips[tap] for tap in TAPS])
    return path


def report(rows, sampled):
    table = shares(rows)
    lines = []
    base = next(row for row in rows if row["device"] == "none")

    # Linearity of the input devices
    minus = {row["device"]: row for row in rows if row["gate_offset_v"] == -STEP_V}
    plus = {row["device"]: row for row in rows if row["gate_offset_v"] == STEP_V}
    for name in sorted(minus):
        gains = []
        for tap in TAPS:
            key = f"trip_tap{tap}_mv"
            gains.append(f"{sensitivity(base[key], plus[name][key], STEP_V):+.3f}"
                         f"/{sensitivity(base[key], minus[name][key], -STEP_V):+.3f}")
        lines.append(f"linearity {name:12s} +5/-5 mV at taps 1, 4, 7: {'  '.join(gains)}")

    figures = {}
    for tap in TAPS:
        total = root_sum_square(entry[3] for entry in table[tap])
        figures[f"rss_tap{tap}_mv"] = total
        lines.append("")
        lines.append(f"Tap {tap}, nominal trip {base[f'trip_tap{tap}_mv']:+.3f} mV")
        lines.append(f"{'device':12s} {'sensitivity':>11s} {'sigma mV':>9s} {'share mV':>9s} {'of var %':>9s}")
        for name, gain, sigma, share in table[tap]:
            lines.append(f"{name:12s} {gain:+11.4f} {sigma:9.3f} {share:9.3f} {100 * share ** 2 / total ** 2:9.1f}")
        sample_text = f"{sampled[tap]:.3f} mV" if tap in sampled else "not run"
        lines.append(f"{'rss':12s} {'':11s} {'':9s} {total:9.3f}    30 samples: {sample_text}")
    return lines, figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parser():
    options = argparse.ArgumentParser(prog="python3 -m habix.breakdown",
                                      description="Offset breakdown of habix_slice by preamplifier and comparator device.")
    steps = options.add_subparsers(dest="step", required=True)
    trial = steps.add_parser("run", help="simulate every trial (inside a signoff command bench)")
    trial.add_argument("--root", default=".")
    trial.add_argument("--folder", default="build/breakdown")
    trial.add_argument("--jobs", type=int, default=2)
    table = steps.add_parser("report", help="print the shares from a trials table")
    table.add_argument("trials")
    table.add_argument("--sampled", help="values.csv of a 30-sample offset run")
    return options


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.step == "run":
            if not 1 <= args.jobs <= 2:
                raise BreakdownError("--jobs must be 1 or 2")
            lines, figures = report(read_rows(run(args)), {})
        else:
            sampled = read_sampled(args.sampled) if args.sampled else {}
            lines, figures = report(read_rows(args.trials), sampled)
    except (BreakdownError, OSError, KeyError) as error:
        print("error: " + " ".join(str(error).split()))
        return 2
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
