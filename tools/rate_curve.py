#!/usr/bin/env python3
"""Count rate against photon rate on the transistor pixel"""

import argparse
import csv
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
from photon_train import photon_times, pwl_source  # noqa: E402
import aqc  # noqa: E402

START_S = 100e-9
STOP_S = 1100e-9
SPACING_S = 0.5e-9
DECK = "benches/rate.sp"
CURVE = "doc/data/model_curve.csv"
CORNER, TEMP_C = "tt", 27.0


class RecordError(Exception):
    pass


def read_figures(text, names=("photons", "counts", "errors")):
    """The named figures from the summary line that signoff sim prints for the rate testbench."""
    lines = [line for line in text.splitlines() if line.startswith("rate tt:")]
    if len(lines) != 1:
        raise RecordError(f"{len(lines)} summary lines for rate at tt in the run's output")
    figures = {}
    for item in lines[0].split(":", 1)[1].split(","):
        match = re.fullmatch(r"\s*(\w+)=([-+0-9.eE]+)\s*", item)
        if not match:
            raise RecordError(f"unreadable figure '{item.strip()}'")
        if match.group(1) in figures:
            raise RecordError(f"{match.group(1)} printed twice")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"no figure {', '.join(missing)} in the run's output")
    return {name: figures[name] for name in names}


def deck_vdt(text):
    """V_DT that the rate testbench sets with its own .param line."""
    found = re.findall(r"(?im)^\.param\s+vdt\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise RecordError(f"{len(found)} .param vdt lines in the rate testbench")
    try:
        value = float(found[0])
    except ValueError:
        raise RecordError(f"V_DT '{found[0]}' in the rate testbench is not a number")
    if not 0 <= value <= 1.5:
        raise RecordError(f"V_DT {value:g} V in the rate testbench is out of range")
    return value


def counting_dead_ns(text, corner, temp, vdt):
    """The model's counting dead time at one corner, temperature and V_DT, from its curve record."""
    reader = csv.DictReader(line for line in text.splitlines() if not line.startswith("#"))
    columns = ("corner", "temp_c", "vdt_v", "counting_dead_ns")
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise RecordError(f"the model's curve has no column {', '.join(missing)}")
    found = []
    for row in reader:
        try:
            if row["corner"] == corner and float(row["temp_c"]) == temp and abs(float(row["vdt_v"]) - vdt) < 1e-6:
                found.append(float(row["counting_dead_ns"]))
        except (TypeError, ValueError):
            raise RecordError(f"garbled row in the model's curve: {row}")
    if len(found) != 1:
        raise RecordError(f"{len(found)} rows for {corner} {temp:g} C at V_DT {vdt:g} V in the model's curve")
    if not 0 < found[0] < 1e4:
        raise RecordError(f"counting dead time {found[0]:g} ns in the model's curve is out of range")
    return found[0]


def record_row(times, figures, dead_ns):
    """One train's line of the record: the transistors' figures and the model's counts on its photons."""
    window_us = (STOP_S - START_S) * 1e6
    model = aqc.train_counts(times, dead_ns * 1e-9)
    return (f"{figures['photons'] / window_us:.2f},{figures['counts'] / window_us:.2f},{figures['errors']:g},"
            f"{figures['photons']:g},{figures['counts']:g},{model},{model / window_us:.2f}")


def run_point(rate_hz, seed, out):
    """Simulate one train and return its photon times and the run's photons, counts and errors."""
    os.makedirs("build/rate", exist_ok=True)
    times = photon_times(seed, rate_hz, START_S, STOP_S, SPACING_S)
    with open("build/rate/photons.sp", "w") as handle:
        handle.write(f"* photon train, {len(times)} photons at {rate_hz:g} Hz, seed {seed}\n")
        handle.write(pwl_source("VPHOTON", "photon", times) + "\n")
    command = ["signoff", "sim", "curves/curves.toml", "rate", "--corner", "tt", "--out", out]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    figures = read_figures(result.stdout)
    if figures["photons"] != len(times):
        raise RecordError(f"the run saw {figures['photons']:g} photons of {len(times)}")
    return times, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rates", default="20e6,50e6,100e6,200e6")
    parser.add_argument("--seed", type=int, default=3)
    parser.add_argument("--output", default="doc/data/count_rate.csv")
    args = parser.parse_args()

    # take V_DT from the testbench and the model's counting dead time there from its record
    try:
        with open(DECK) as handle:
            vdt = deck_vdt(handle.read())
        with open(CURVE) as handle:
            dead_ns = counting_dead_ns(handle.read(), CORNER, TEMP_C, vdt)
    except (OSError, RecordError) as error:
        print(f"rate_curve: {error}", file=sys.stderr)
        return 1
    print(f"rate_curve: V_DT {vdt:g} V, model counting dead time {dead_ns:.3f} ns", file=sys.stderr)

    # simulate each train and count the same photons in the model
    rows = []
    for rate in (float(text) for text in args.rates.split(",")):
        print(f"rate_curve: {rate / 1e6:g} Mphoton/s", file=sys.stderr)
        try:
            times, figures = run_point(rate, args.seed, f"build/rate/{rate / 1e6:g}M")
        except RecordError as error:
            print(f"rate_curve: {error}", file=sys.stderr)
            return 1
        rows.append(record_row(times, figures, dead_ns))
        print(f"rate_curve: {rows[-1]}", file=sys.stderr)

    os.makedirs(os.path.dirname(args.output), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(f"# generated by tools/rate_curve.py --rates {args.rates} --seed {args.seed} (make count-rate);\n"
                     "# extracted transistor pixel (the whole pixel, from its layout) at tt,\n"
                     f"# V_DT {vdt:g} V from {DECK}, photons from {START_S * 1e9:g} ns to {STOP_S * 1e9:g} ns.\n"
                     "# model_counts is the model's non-paralysable counter (train_counts in model/aqc.py) on the\n"
                     f"# same photon times, with its counting dead time at {CORNER}, {TEMP_C:g} C and that V_DT,\n"
                     f"# {dead_ns:.3f} ns, from {CURVE} (make model-record).\n"
                     "photon_rate_mhz,count_rate_mhz,errors,photons,counts,model_counts,model_count_rate_mhz\n")
        handle.write("\n".join(rows) + "\n")
    print(f"rate_curve: wrote {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
